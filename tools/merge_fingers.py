# ============================================================================
# merge_fingers.py  --  join parallel MOS fingers of an extracted netlist
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# Magic writes every finger of a drawn MOS as a device of its own. The kit's
# model then gives each finger the outer fringe that a multi-finger device has
# once, and a transient of the whole macro runs twenty times slower. Fingers
# that share all four nets, width and length are joined into one device with
# ng fingers and summed junction areas, as the kit's model expects when as and
# ad are given.

MODELS   = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED   = ("w", "ad", "as", "pd", "ps")
SWAPPED  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$",
                      re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_mos(number, fields):
    where = f"line {number}"
    nodes, model = fields[1:5], fields[5]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: '{field}' is not a parameter")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {fields[0]} has no {key}")
    return {"name": fields[0], "nodes": nodes, "model": model,
            "params": params, "line": number}


# ----------------------------------------------------------------------------
# Joining
# ----------------------------------------------------------------------------

# Areas follow their terminal when a finger is drawn the other way round.
def oriented(device, drain):
    params = dict(device["params"])
    if device["nodes"][0] != drain:
        params = {SWAPPED.get(key, key): text for key, text in params.items()}
    return params


def join(devices):
    first = devices[0]
    nodes, params = first["nodes"], first["params"]
    where = f"line {first['line']}"
    total = {key: 0.0 for key in SUMMED}
    fingers = 0
    for device in devices:
        own = oriented(device, nodes[0])
        for key in SUMMED:
            if key in own:
                total[key] += value(own[key], f"line {device['line']}")
        fingers += int(round(value(own.get("ng", "1"), f"line {device['line']}")))

    kept = {key: text for key, text in params.items()
            if key not in SUMMED and key != "ng"}
    fields = [first["name"], *nodes, first["model"]]
    fields.append(f"w={total['w']:.6g}")
    fields += [f"{key}={text}" for key, text in kept.items()]
    fields.append(f"ng={fingers}")
    for key in ("ad", "as", "pd", "ps"):
        if key in params:
            fields.append(f"{key}={total[key]:.6g}")
    if fingers < 1:
        raise NetlistError(f"{where}: no fingers")
    return " ".join(fields)


# the key takes drain and source in either order, since fingers alternate
def group_key(device):
    drain, gate, source, bulk = device["nodes"]
    nodes = (min(drain, source), gate, max(drain, source), bulk)
    params = device["params"]
    where = f"line {device['line']}"
    finger_width = value(params["w"], where) / value(params.get("ng", "1"), where)
    rest = tuple(sorted((key, text) for key, text in params.items()
                        if key not in SUMMED and key not in ("ng", "w", "l")))
    return (device["model"], nodes, round(finger_width * 1e9),
            round(value(params["l"], where) * 1e9), rest)


def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise NetlistError("no .ends line")

    groups, order, others = {}, [], []
    for number, line in lines:
        fields = line.split()
        is_mos = (len(fields) >= 6 and fields[0][:1].lower() == "x"
                  and fields[5].lower() in MODELS)
        if not is_mos:
            if fields and fields[0][:1].lower() == "x" and any(
                    field.lower() in MODELS for field in fields[1:5]):
                raise NetlistError(f"line {number}: MOS with fewer than four nodes")
            others.append(line)
            continue
        device = parse_mos(number, fields)
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    if not order:
        raise NetlistError("no MOS device")
    joined = [join(groups[key]) for key in order]
    count = sum(len(devices) for devices in groups.values())

    out = []
    for line in others:
        out.append(line)
        if line.lower().startswith(".subckt"):
            out += joined
    return "\n".join(out) + "\n", count, len(joined)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_fingers")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)

    try:
        text = arguments.source.read_text()
    except OSError as error:
        print(f"merge_fingers: cannot read {arguments.source}: {error.strerror}",
              file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge(text)
    except NetlistError as error:
        print(f"merge_fingers: {arguments.source}: {error}", file=sys.stderr)
        return 1

    header = (f"* Generated by tools/merge_fingers.py from {arguments.source}: "
              f"{fingers} MOS fingers joined into {devices} devices\n")
    arguments.target.write_text(header + merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
