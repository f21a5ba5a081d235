# ============================================================================
# net_resistance.py  --  wire resistance of RF paths in the extraction
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rsil", "rppd", "rhigh", "cap_cmim")


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def net_of(node):
    # Magic names a net's pieces NET__suffix
    return node.split("__")[0]


def parse(text):
    """Wire resistors and devices of a flat extracted netlist."""
    wires, devices = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        head = words[0].lower()
        if head.startswith("r"):
            if len(words) < 4:
                raise NetlistError("line %d: resistor without a value" % number)
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError("line %d: resistor value %r" % (number, words[3])) from None
            if value <= 0:
                raise NetlistError("line %d: resistor of %g ohm" % (number, value))
            wires.append((words[1], words[2], value))
        elif head.startswith("x"):
            models = [w for w in words[1:] if w in MOS + PASSIVES]
            if not models:
                continue
            model = models[0]
            devices.append((words[0], model, words[1:words.index(model)]))
        elif head.startswith("c"):
            continue
        else:
            raise NetlistError("line %d: unknown element %s" % (number, words[0]))
    if not devices:
        raise NetlistError("no devices")
    return wires, devices


# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

def mos_terminals(devices, model, gate, channel, side):
    """Nodes of one terminal of every MOS finger of a device.

    The device is told by its gate net and the nets of its channel ends, in
    either order, since the extraction swaps drain and source finger by
    finger. side is "gate" or the channel end's net.
    """
    found = []
    for name, kind, nodes in devices:
        if kind != model or len(nodes) != 4:
            continue
        d, g, s = (net_of(n) for n in nodes[:3])
        if g != gate or sorted((d, s)) != sorted(channel):
            continue
        if side == "gate":
            found.append(nodes[1])
        elif side == d:
            found.append(nodes[0])
        elif side == s:
            found.append(nodes[2])
    if not found:
        raise NetlistError("no %s with gate %s and channel %s" % (model, gate, "/".join(channel)))
    return found


def passive_terminals(devices, model, net):
    found = [n for name, kind, nodes in devices if kind == model for n in nodes[:2] if net_of(n) == net]
    if not found:
        raise NetlistError("no %s on net %s" % (model, net))
    return found


# ----------------------------------------------------------------------------
# Effective resistance
# ----------------------------------------------------------------------------

def resistance(wires, net, start, end):
    """Resistance between two sets of nodes of one net, each set shorted.

    Only the net's own wire resistors count. A node of either set that no
    wire reaches is an error, since it would read as an open.
    """
    # the part of the net that wire joins to the start
    links = {}
    for a, b, _ in wires:
        if net_of(a) == net_of(b) == net:
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
    reached, stack = set(start), list(start)
    while stack:
        for other in links.get(stack.pop(), []):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    if not set(end) <= reached:
        raise NetlistError("net %s: %d of %d ends are not joined by wire to the start"
                           % (net, len(set(end) - reached), len(set(end))))
    nodes = sorted(reached)
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, value in wires:
        if a in index and b in index:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / value
            conductance[j, j] += 1 / value
            conductance[i, j] -= 1 / value
            conductance[j, i] -= 1 / value
    start_set = {index[n] for n in start}
    end_set = {index[n] for n in end}
    if start_set & end_set:
        return 0.0

    # start set grounded, end set tied to one node, 1 A into it
    order = {}
    for i in range(size):
        if i not in start_set and i not in end_set:
            order[i] = len(order)
    tie = len(order)
    for i in end_set:
        order[i] = tie
    reduced = np.zeros((tie + 1, tie + 1))
    for i in range(size):
        if i in start_set:
            continue
        for j in range(size):
            if j in start_set or conductance[i, j] == 0:
                continue
            reduced[order[i], order[j]] += conductance[i, j]
    current = np.zeros(tie + 1)
    current[tie] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise NetlistError("net %s: the two ends are not joined by wire" % net) from None
    if not np.isfinite(voltage[tie]):
        raise NetlistError("net %s: no finite resistance" % net)
    return float(voltage[tie])


# ----------------------------------------------------------------------------
# Paths of the macro
# ----------------------------------------------------------------------------

def paths(devices):
    """Each RF path: its name, its net, both ends and its bound in ohm."""
    def m1(side):
        return mos_terminals(devices, "sg13_lv_nmos", "rfin", ("xcore_y", "vss"), side)

    def m2a(side):
        return mos_terminals(devices, "sg13_lv_nmos", "xcore_xcancel_g2", ("xcore_xcancel_z2", "vss"), side)

    def caps(net):
        return passive_terminals(devices, "cap_cmim", net)

    return [
        ("rfin pin to M1's gates", "rfin", ["rfin"], m1("gate"), 1.0),
        ("M1's sources to the vss pin", "vss", m1("vss"), ["vss"], 1.0),
        ("M2A's sources to the vss pin", "vss", m2a("vss"), ["vss"], None),
        ("rfin pin to C2's plates", "rfin", ["rfin"], caps("rfin"), None),
        ("vbp2 capacitors to M5's gates", "vbp2", caps("vbp2"),
         mos_terminals(devices, "sg13_lv_pmos", "vbp2", ("rfout", "xcore_xcancel_s5"), "gate"), None),
        ("vbp capacitor to M4's gates", "vbp", caps("vbp"),
         mos_terminals(devices, "sg13_lv_pmos", "vbp", ("xcore_y", "xcore_xmatch_s4"), "gate"), None),
        ("vcas capacitor to M2B's gates", "vcas", caps("vcas"),
         mos_terminals(devices, "sg13_lv_nmos", "vcas", ("rfout", "xcore_xcancel_z2"), "gate"), None),
        ("C3 to M3's gates", "xcore_xcancel_g3", caps("xcore_xcancel_g3"),
         mos_terminals(devices, "sg13_lv_nmos", "xcore_xcancel_g3", ("vdd", "rfout"), "gate"), None),
        ("C2 to M2A's gates", "xcore_xcancel_g2", caps("xcore_xcancel_g2"), m2a("gate"), None),
    ]


def report(text):
    wires, devices = parse(text)
    rows = []
    for name, net, start, end, bound in paths(devices):
        rows.append((name, resistance(wires, net, start, end), bound))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire resistance of the macro's RF paths")
    parser.add_argument("netlist", help="signoff's extraction of the macro with wire resistance")
    args = parser.parse_args(argv)
    try:
        rows = report(Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print("net_resistance: %s" % error, file=sys.stderr)
        return 1
    print("%-34s %10s  %s" % ("Path", "ohm", "bound"))
    for name, value, bound in rows:
        print("%-34s %10.3f  %s" % (name, value, "%.1f" % bound if bound else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
