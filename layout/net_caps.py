# ---------------------------------------------------------------------------
# net_caps.py  extracted wiring capacitance of each net
# ---------------------------------------------------------------------------
"""Usage: python3 layout/net_caps.py NETLIST [NET ...]

Sums the capacitors of an extracted netlist (C elements, Magic's wiring and
coupling) on each net, every coupling counted on both of its nets, and
prints `NET = fF` for the nets named, or for all nets, largest first. Device
capacitors (cap_cmim instances) are not wiring and are left out.
"""

import re
import sys
from collections import defaultdict

from join_fingers import logical_lines

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise ValueError(f"net_caps: cannot read the capacitance {text}")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def net_caps(text):
    totals = defaultdict(float)
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Cc":
            continue
        if len(tokens) < 4:
            raise ValueError(f"net_caps: a capacitor without a value: {line}")
        for net in tokens[1:3]:
            totals[net] += farads(tokens[3])
    return dict(totals)


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    try:
        with open(argv[1]) as handle:
            totals = net_caps(handle.read())
    except (OSError, ValueError) as error:
        raise SystemExit(f"net_caps: {error}")
    names = argv[2:] or sorted(totals, key=lambda net: -totals[net])
    for name in names:
        if name not in totals:
            raise SystemExit(f"net_caps: no capacitor on net {name}")
        print(f"{name} = {totals[name] * 1e15:.2f}")


if __name__ == "__main__":
    main(sys.argv)
