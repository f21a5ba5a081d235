# ============================================================================
# netlist.py  --  SPICE netlists read, flattened and matched by net
# ============================================================================

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from tools.merge_fingers import NetlistError, logical_lines

ROOT      = Path(__file__).resolve().parents[1]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# nodes of each element kind; X and M are read by their own rules
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2}

INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    line: int = 0

    @property
    def kind(self):
        return self.name[0].lower()

    def is_mos(self):
        return "mos" in self.model.lower()


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list


@dataclass
class Device:
    path: tuple
    model: str
    nodes: list
    params: dict = field(default_factory=dict)
    nets: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def element(fields, number, where):
    kind = fields[0][0].lower()
    at = f"{where} line {number}"
    if kind in ("x", "m"):
        cut = next((index for index, text in enumerate(fields) if "=" in text), len(fields))
        if cut < 3:
            raise NetlistError(f"{at}: {fields[0]} has no nodes or no model")
        params = {}
        for text in fields[cut:]:
            if "=" not in text:
                raise NetlistError(f"{at}: '{text}' is not a parameter")
            key, setting = text.split("=", 1)
            params[key.lower()] = setting
        return Element(fields[0], [node.lower() for node in fields[1:cut - 1]], fields[cut - 1].lower(),
                       params, number)
    if kind not in NODE_COUNTS:
        raise NetlistError(f"{at}: element kind of {fields[0]} is not read")
    count = NODE_COUNTS[kind]
    if len(fields) < count + 1:
        raise NetlistError(f"{at}: {fields[0]} has fewer than {count} nodes")
    return Element(fields[0], [node.lower() for node in fields[1:count + 1]], "", {}, number)


def read(text, where="netlist"):
    """Subcircuits by lower-case name, and the elements outside any."""
    subckts, top, current = {}, [], None
    for number, line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        fields = stripped.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where} line {number}: .subckt inside {current.name}")
            if len(fields) < 2:
                raise NetlistError(f"{where} line {number}: .subckt without a name")
            ports = [text.lower() for text in fields[2:] if "=" not in text]
            current = Subckt(fields[1].lower(), ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where} line {number}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif word.startswith("."):
            continue
        else:
            (current.elements if current is not None else top).append(element(fields, number, where))
    if current is not None:
        raise NetlistError(f"{where}: {current.name} has no .ends")
    return subckts, top


def read_file(path, root=ROOT, seen=None):
    """A netlist and the files that it includes, paths taken from the project's root."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines.append(read_file(root / match.group(1), root, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def kit_cells():
    path = Path(os.path.expandvars(KIT_CELLS))
    if "$" in str(path) or not path.is_file():
        raise NetlistError(f"the kit's standard cells are not at {path} (PDK_ROOT)")
    subckts, _ = read(path.read_text(), str(path))
    return subckts


# ----------------------------------------------------------------------------
# Flattening and net names
# ----------------------------------------------------------------------------

def base_net(node):
    """The net of an extracted node, whose pieces are NET__suffix."""
    return node.split("__", 1)[0].lower()


def flatten(subckts, top, ports=None, joiner="_", prefix=()):
    """Leaf devices of a subcircuit.

    Inner nets are named as the extraction names them (x1/n is x1_n), or with
    joiner "." and the instance as prefix as ngspice names them (xdut.x1.n);
    ports take the nets given, or their own names."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(subckt, path, nets):
        for item in subckt.elements:
            nodes = [nets.get(node, node if node == "0" else joiner.join(prefix + path + (node,)).lower())
                     for node in item.nodes]
            child = subckts.get(item.model) if item.kind == "x" else None
            if child is None:
                devices.append(Device(path + (item.name,), item.model, nodes, item.params))
                continue
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{item.name}: {len(nodes)} nodes against {len(child.ports)} "
                                   f"ports of {child.name}")
            walk(child, path + (item.name,), dict(zip(child.ports, nodes)))

    own = subckts[top].ports
    walk(subckts[top], (), ports if ports is not None else dict(zip(own, own)))
    return devices


def schematic(path, top, root=ROOT):
    """Leaf devices of a schematic, with the kit's standard cells opened."""
    subckts, _ = read(read_file(path, root), str(path))
    wanted = {item.model for cell in subckts.values() for item in cell.elements
              if item.kind == "x" and item.model.startswith("sg13g2_")}
    if wanted - set(subckts):
        kit = kit_cells()
        missing = wanted - set(subckts) - set(kit)
        if missing:
            raise NetlistError(f"{', '.join(sorted(missing))} neither in {path} nor in the kit")
        subckts = {**kit, **subckts}
    return flatten(subckts, top)


# ----------------------------------------------------------------------------
# Devices matched by their nets
# ----------------------------------------------------------------------------

def signature(model, nets):
    """A device's key: MOS by gate and channel ends, a two-terminal by its ends."""
    if "mos" in model:
        drain, gate, source = nets[:3]
        return (model, gate, tuple(sorted((drain, source))))
    return (model, tuple(sorted(nets[:2])))


def describe(key):
    if len(key) == 3:
        model, gate, (one, two) = key
        if gate == one == two:
            return f"dummy {model} on {gate}"
        return f"{model} g={gate} d,s={one},{two}"
    model, (one, two) = key
    return f"{model} {one},{two}"


def label(paths):
    """Schematic paths as one name, the common parent written once."""
    paths = sorted(paths)
    parent = paths[0][:-1]
    if all(path[:-1] == parent for path in paths):
        return ".".join(parent + ("/".join(path[-1] for path in paths),))
    return ", ".join(".".join(path) for path in paths)


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, one, two):
        self.parent[self.find(one)] = self.find(two)


def device_names(elements, reference):
    """Name of the schematic device that each extracted device belongs to.

    Fingers share their schematic device's nets. A resistor drawn in segments
    is followed through the nets that the schematic does not have, and named
    by the ends of its chain."""
    known = {net for device in reference for net in device.nodes} | {"0"}
    keys = {}
    for device in reference:
        keys.setdefault(signature(device.model, device.nodes), []).append(device.path)

    devices = [item for item in elements if item.kind == "x"]
    nets = {item.name: [base_net(node) for node in item.nodes] for item in devices}

    # segments of one resistor, joined through their inner nets
    chains = Union()
    for item in devices:
        if not item.is_mos():
            for net in nets[item.name][:2]:
                if net not in known:
                    chains.join(item.name, ("net", net))
    members = {}
    for item in devices:
        if not item.is_mos():
            members.setdefault(chains.find(item.name), []).append(item)

    names = {}
    for item in devices:
        if item.is_mos():
            key = signature(item.model, nets[item.name])
        else:
            chain = members[chains.find(item.name)]
            ends = [net for part in chain for net in nets[part.name][:2] if net in known]
            if len(ends) != 2:
                first = min(part.name for part in chain)
                names[item.name] = f"unmatched {item.model} chain from {first}"
                continue
            key = ("+".join(sorted({part.model for part in chain})), tuple(sorted(ends)))
        names[item.name] = label(keys[key]) if key in keys else f"unmatched {describe(key)}"
    return names


def device_parts(text, cell, reference, path, ports, instance="xdut"):
    """Parts of one schematic device, with nodes as ngspice names them, in either view.

    The schematic view is flattened here, and its part keeps the schematic
    path. In an extraction the parts (fingers or segments) are found by
    device_names, and each keeps its own element name as its path. The nets
    of each part are the schematic's."""
    subckts, _ = read(text)
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    top = subckts[cell]
    if any(item.kind == "x" and item.model in subckts for item in top.elements):
        found = [(device, named) for device, named in zip(flatten(subckts, cell, ports, ".", (instance,)),
                                                          flatten(subckts, cell))
                 if device.path == path]
        if len(found) != 1:
            raise NetlistError(f"{'.'.join(path)} is not one device of {cell}")
        device, named = found[0]
        device.nets = named.nodes
        return [device]
    names = device_names(top.elements, reference)
    parts = [Device((item.name,), item.model, [ports.get(node, f"{instance}.{node}") for node in item.nodes],
                    item.params, [base_net(node) for node in item.nodes])
             for item in top.elements if names.get(item.name) == label([path])]
    if not parts:
        raise NetlistError(f"no part of {'.'.join(path)} in {cell}")
    return parts


def device_ends(text, cell, reference, path, ports, instance="xdut"):
    """ngspice node at each end of one schematic device, and its parts; each end must be one node."""
    wanted = [device for device in reference if device.path == path]
    if len(wanted) != 1:
        raise NetlistError(f"{'.'.join(path)} is not one device of the schematic")
    parts = device_parts(text, cell, reference, path, ports, instance)
    ends = {net: set() for net in wanted[0].nodes[:2]}
    for part in parts:
        for net, node in zip(part.nets[:2], part.nodes[:2]):
            if net in ends:
                ends[net].add(node)
    for net, nodes in ends.items():
        if len(nodes) != 1:
            raise NetlistError(f"{'.'.join(path)} meets {net} at {len(nodes)} nodes, not one")
    return {net: nodes.pop() for net, nodes in ends.items()}, parts
