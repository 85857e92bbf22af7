# ---------------------------------------------------------------------------
# regroup_rf.py  extracted RF fingers back into their PCell instances
# ---------------------------------------------------------------------------
"""Usage: python3 layout/regroup_rf.py EXTRACTED SCHEMATIC OUT

Magic extracts each rfnmos PCell of ng fingers as ng one-finger devices. The
kit's RF model gives every instance a fixed gate resistance and a
per-instance charge model, so the split netlist carries about a seventh of
the gate resistance and 20-30% more gate capacitance than the PCell that the
model describes. This script joins the fingers that share their gate, drain,
source and bulk nets into instances of the finger count and width that the
schematic's rfmode=1 devices have, junction areas left to the kit as in the
schematic. Every other line, Magic's capacitances among them, is kept as it
is, but for the rows' end dummies: a device whose four terminals are one net
carries no current and no charge, so it is left out, which shortens every
simulation (the trim bench's peaks and the ac bench's gains read the same to
0.001 MHz and 0.001 dB without them). Parallel plain fingers are not joined:
the kit's model gives a device of ng fingers other edge capacitances than ng
devices of one, and the tank's peak moved by 16 MHz at tt when they were.
Exits non-zero when the fingers do not divide into whole instances.
"""

import re
import sys
from pathlib import Path

DEVICE = "sg13_lv_nmos"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"regroup_rf: cannot read the value {text}")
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


def rf_device(line):
    """(name, d, g, s, b, params) of an rfmode=1 device line, else None."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "Xx" or tokens[5] != DEVICE:
        return None
    params = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
    if params.get("rfmode") != "1":
        return None
    return tokens[0], *tokens[1:5], params


def schematic_instance(text):
    """Fingers and finger width of the schematic's rfmode=1 devices (one size)."""
    sizes = set()
    for line in logical_lines(text):
        device = rf_device(line)
        if device:
            params = device[5]
            fingers = int(params.get("ng", "1"))
            sizes.add((fingers, value(params["w"]) / fingers, value(params["l"])))
    if len(sizes) != 1:
        raise ValueError(f"regroup_rf: the schematic has {len(sizes)} RF device sizes, not one")
    return sizes.pop()


def dummy(line):
    """True for a device line whose drain, gate, source and bulk are one net."""
    tokens = line.split()
    return (len(tokens) >= 6 and tokens[0][0] in "Xx" and tokens[5].startswith("sg13_")
            and len(set(tokens[1:5])) == 1)


def regroup(extracted, fingers, finger_width, length):
    lines = [line for line in logical_lines(extracted) if not dummy(line)]
    ports = set()
    groups, kept = {}, []
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports = set(line.split()[2:])
        device = rf_device(line)
        if device is None:
            kept.append(line)
            continue
        _, drain, gate, source, bulk, params = device
        if int(params.get("ng", "1")) != 1 or abs(value(params["w"]) - finger_width) > 1e-12 \
                or abs(value(params["l"]) - length) > 1e-12:
            raise ValueError(f"regroup_rf: an RF finger of another size: {line}")
        key = (gate, frozenset((drain, source)), bulk)
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append((drain, source))
    out = []
    for entry in kept:
        if not isinstance(entry, tuple):
            out.append(entry)
            continue
        gate, pair, bulk = entry
        members = groups[entry]
        if len(members) % fingers:
            raise ValueError(f"regroup_rf: {len(members)} fingers on gate {gate} "
                             f"do not make instances of {fingers}")
        drain, source = orientation(pair, members, ports)
        index = list(groups).index(entry)
        for k in range(len(members) // fingers):
            out.append(f"Xrf{index}_{k} {drain} {gate} {source} {bulk} {DEVICE} "
                       f"w={microns(fingers * finger_width)} l={microns(length)} "
                       f"ng={fingers} rfmode=1")
    return "\n".join(out) + "\n"


def orientation(pair, members, ports):
    """Source on the port net where one of the two is a port, else as most fingers have it."""
    nets = sorted(pair)
    if len(nets) == 2 and (nets[0] in ports) != (nets[1] in ports):
        source = nets[0] if nets[0] in ports else nets[1]
        return (nets[1] if source == nets[0] else nets[0]), source
    return max(sorted(set(members)), key=members.count)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    extracted, schematic, out = (Path(arg) for arg in argv[1:])
    try:
        fingers, finger_width, length = schematic_instance(schematic.read_text())
        text = regroup(extracted.read_text(), fingers, finger_width, length)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"regroup_rf: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
