# ---------------------------------------------------------------------------
# join_fingers.py  extracted fingers joined into the devices that sign off
# ---------------------------------------------------------------------------
"""Usage: python3 layout/join_fingers.py EXTRACTED OUT SCHEMATIC [--plain] [--split NET ...]
       [--copies NET ...]

Magic extracts every finger of a PCell as a device of its own. This script
writes the netlist that signs off from Magic's:

- RF fingers (rfmode=1) that share their gate, drain, source and bulk nets
  are joined into instances of the finger count and width that the
  schematic's rfmode=1 devices have, junction areas left to the kit as in the
  schematic, and the fingers' own pre_layout (Magic writes 0: the extraction
  supplies the layout's parasitics, so the model must not add its estimate
  of them, its default, on top). The kit's RF model gives every instance a
  fixed gate resistance and a per-instance charge model, so the split netlist
  would carry about a seventh of the gate resistance of the PCell that the
  model describes.
- With --plain, plain fingers of one model and length that share all four
  nets are joined into one device: w summed, ng the finger count, and the
  junction areas and perimeters summed on the net each belongs to (the kit
  takes given areas as the device's total). A joined DC device carries its
  fingers' current; it shortens every run (Magic writes a 48-finger device as
  48). Without --plain, or for a device with a terminal on a net named after
  --split, plain fingers stay as Magic wrote them: the kit's model gives a
  device of ng fingers other edge capacitances than ng devices of one, and
  the core's tank peak moved by 16 MHz at tt when its cascodes were joined.
- With --copies, the fingers on a net named after --copies that are alike
  (model, length, width, nets and junction areas, once turned the same way
  round) are written as one instance with m, the count: the kit's model then
  sees each finger as Magic wrote it, as the split form does, in one device
  (its threshold mismatch scales with the copies' whole area, as the split
  fingers' does on average).
- A device whose four terminals are one net (a row's end dummy) carries no
  current and no charge and is left out.
Every other line, Magic's capacitances among them, is kept as it is.
Exits non-zero when RF fingers do not divide into whole instances, the
fingers of one instance differ in pre_layout, or a value cannot be read.
"""

import re
import sys
from pathlib import Path

DEVICE = "sg13_lv_nmos"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = ("ad", "pd", "as", "ps")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"join_fingers: cannot read the value {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def microns(metres):
    return f"{metres * 1e6:.6g}u"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_device(line):
    """(name, d, g, s, b, model, params) of a kit MOS line, else None."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "Xx" or not tokens[5].startswith("sg13_"):
        return None
    if not tokens[5].endswith(("_nmos", "_pmos")):
        return None
    params = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
    return tokens[0], *tokens[1:6], params


def rf_device(line):
    """(name, d, g, s, b, params) of an rfmode=1 device line, else None."""
    device = mos_device(line)
    if device is None or device[5] != DEVICE or device[6].get("rfmode") != "1":
        return None
    return (*device[:5], device[6])


def schematic_instance(text):
    """Fingers and finger width of the schematic's rfmode=1 devices (one size), or None."""
    sizes = set()
    for line in logical_lines(text):
        device = rf_device(line)
        if device:
            params = device[5]
            fingers = int(params.get("ng", "1"))
            sizes.add((fingers, value(params["w"]) / fingers, value(params["l"])))
    if len(sizes) > 1:
        raise ValueError(f"join_fingers: the schematic has {len(sizes)} RF device sizes, not one")
    return sizes.pop() if sizes else None


def dummy(line):
    """True for a device line whose drain, gate, source and bulk are one net."""
    tokens = line.split()
    return (len(tokens) >= 6 and tokens[0][0] in "Xx" and tokens[5].startswith("sg13_")
            and len(set(tokens[1:5])) == 1)


def orientation(pair, members, ports):
    """Source on the port net where one of the two is a port, else as most fingers have it."""
    nets = sorted(pair)
    if len(nets) == 2 and (nets[0] in ports) != (nets[1] in ports):
        source = nets[0] if nets[0] in ports else nets[1]
        return (nets[1] if source == nets[0] else nets[0]), source
    return max(sorted(set(members)), key=members.count)


def turned(params):
    """A finger's parameters with its drain and source sides swapped."""
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    return {swap.get(name, name): text for name, text in params.items()}


def join(extracted, rf_size, plain=False, split=(), copies=()):
    """The netlist that signs off, from Magic's text; rf_size is (fingers, width, length) or None."""
    lines = [line for line in logical_lines(extracted) if not dummy(line)]
    ports = set()
    groups, kept = {}, []
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports = set(line.split()[2:])
        device = mos_device(line)
        if device is None:
            kept.append(line)
            continue
        _, drain, gate, source, bulk, model, params = device
        if params.get("rfmode") == "1" and model == DEVICE:
            if rf_size is None:
                raise ValueError(f"join_fingers: an RF finger with no RF device in the schematic: {line}")
            fingers, finger_width, length = rf_size
            if int(params.get("ng", "1")) != 1 or abs(value(params["w"]) - finger_width) > 1e-12 \
                    or abs(value(params["l"]) - length) > 1e-12:
                raise ValueError(f"join_fingers: an RF finger of another size: {line}")
            key = ("rf", gate, frozenset((drain, source)), bulk)
        elif {drain, gate, source, bulk} & set(copies):
            # one way round for every finger of the pair of nets: the lower-named net as drain
            if drain > source:
                drain, source, params = source, drain, turned(params)
            key = ("copies", model, gate, drain, source, bulk, tuple(sorted(params.items())))
        elif plain and not {drain, gate, source, bulk} & set(split):
            key = ("plain", model, value(params["l"]), gate, frozenset((drain, source)), bulk)
        else:
            kept.append(line)
            continue
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append((drain, source, params))
    out = []
    for entry in kept:
        if not isinstance(entry, tuple):
            out.append(entry)
            continue
        members = groups[entry]
        index = list(groups).index(entry)
        if entry[0] == "copies":
            _, model, gate, drain, source, bulk, params = entry
            sizes = " ".join(f"{name}={text}" for name, text in params)
            out.append(f"Xc{index} {drain} {gate} {source} {bulk} {model} {sizes} m={len(members)}")
            continue
        ends = [(drain, source) for drain, source, _ in members]
        drain, source = orientation(entry[-2], ends, ports)
        if entry[0] == "rf":
            out += rf_instances(index, entry[1], drain, source, entry[-1], members, rf_size)
        else:
            out.append(plain_instance(index, entry, drain, source, members))
    return "\n".join(out) + "\n"


def rf_instances(index, gate, drain, source, bulk, members, rf_size):
    fingers, finger_width, length = rf_size
    if len(members) % fingers:
        raise ValueError(f"join_fingers: {len(members)} fingers on gate {gate} "
                         f"do not make instances of {fingers}")
    layout = {params.get("pre_layout") for _, _, params in members}
    if len(layout) > 1:
        raise ValueError(f"join_fingers: the RF fingers on gate {gate} differ in pre_layout")
    written = "" if layout == {None} else f" pre_layout={layout.pop()}"
    return [f"Xrf{index}_{k} {drain} {gate} {source} {bulk} {DEVICE} "
            f"w={microns(fingers * finger_width)} l={microns(length)} ng={fingers} rfmode=1{written}"
            for k in range(len(members) // fingers)]


def plain_instance(index, entry, drain, source, members):
    _, model, length, gate, _, bulk = entry
    width = sum(value(params["w"]) for _, _, params in members)
    fingers = sum(int(params.get("ng", "1")) for _, _, params in members)
    area = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
    for finger_drain, _, params in members:
        same = finger_drain == drain
        for name in AREAS:
            # a finger written the other way round has its drain's area on the joined source
            target = name if same or drain == source else {"ad": "as", "pd": "ps", "as": "ad",
                                                           "ps": "pd"}[name]
            area[target] += value(params.get(name, "0"))
    # The areas print in the units Magic writes: p (um2) and u (um).
    sizes = " ".join(f"{name}={area[name] * (1e12 if name[0] == 'a' else 1e6):.6g}"
                     f"{'p' if name[0] == 'a' else 'u'}" for name in AREAS)
    return (f"Xj{index} {drain} {gate} {source} {bulk} {model} {sizes} "
            f"w={microns(width)} l={microns(length)} ng={fingers} pre_layout=0")


def nets_after(args, flag):
    """The arguments before FLAG and the nets after it (none without FLAG); FLAG with no net
    after it is a usage error."""
    if flag not in args:
        return args, []
    at = args.index(flag)
    if at + 1 == len(args):
        raise SystemExit(__doc__)
    return args[:at], args[at + 1:]


def main(argv):
    args = argv[1:]
    plain = "--plain" in args
    args = [arg for arg in args if arg != "--plain"]
    args, copies = nets_after(args, "--copies")
    args, split = nets_after(args, "--split")
    if len(args) != 3:
        raise SystemExit(__doc__)
    extracted, out, schematic = (Path(arg) for arg in args)
    try:
        rf_size = schematic_instance(schematic.read_text())
        text = join(extracted.read_text(), rf_size, plain, split, copies)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"join_fingers: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
