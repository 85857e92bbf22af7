# ---------------------------------------------------------------------------
# pad_post.py  the pad sweep's figures and the largest pad each bench allows
# ---------------------------------------------------------------------------
"""Figures of the pad sweep (benches/pad_sparam.sp, benches/pad_noise.sp).

    pad_post.py s11   reads sparam_cN.dat and sparam_low_cN.dat
    pad_post.py nf    reads noise_cN.dat

in $SIGNOFF_DIR, N being the pad capacitance in fF a side.  For s11 it prints
each step's s11_max_db_cN and s11_max_db_low_cN (differential, most over
2.40-2.48 GHz) and k_min_dm_cN (0.1-10 GHz), then cpad_max_s11_ff: the
largest step up to which S11 stays at S11_MAX or less in both gain modes at
every step.  For nf it prints nf_max_db_cN (most over the band, 290 K source
on 100 ohm) and nf_rise_db_cN over the step at 0 fF, then cpad_max_nf_ff: the
largest step up to which the rise stays within NF_RISE_MAX.  The steps are the
fixed list CAPS_FF; a missing file fails.  Exits 1 on any failure.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402
import sparam_post  # noqa: E402

CAPS_FF = tuple(range(0, 301, 25))
S11_MAX = -8.0
NF_RISE_MAX = 0.3
BAND = (2.40e9, 2.48e9)


def largest(caps, holds):
    """Largest step of caps such that it and every step below it hold; None if 0 fails."""
    allowed = None
    for cap, ok in zip(caps, holds):
        if not ok:
            break
        allowed = cap
    return allowed


def s11_figures(folder, caps=CAPS_FF):
    result, holds = {}, []
    for cap in caps:
        high = sparam_post.figures(os.path.join(folder, f"sparam_c{cap}.dat"))
        low = sparam_post.figures(os.path.join(folder, f"sparam_low_c{cap}.dat"))
        result[f"s11_max_db_c{cap}"] = high["s11_max_db"]
        result[f"s11_max_db_low_c{cap}"] = low["s11_max_db"]
        result[f"k_min_dm_c{cap}"] = min(high["k_min_dm"], low["k_min_dm"])
        holds.append(max(high["s11_max_db"], low["s11_max_db"]) <= S11_MAX)
    result["cpad_max_s11_ff"] = largest(caps, holds)
    return result


def nf_figures(folder, caps=CAPS_FF):
    result, nf = {}, []
    for cap in caps:
        freq, values = rf.read_wrdata(os.path.join(folder, f"noise_c{cap}.dat"), 1,
                                      complex_values=False)
        nf.append(rf.nf_max_db(freq, values[:, 0], *BAND))
        result[f"nf_max_db_c{cap}"] = nf[-1]
    for cap, value in zip(caps, nf):
        result[f"nf_rise_db_c{cap}"] = value - nf[0]
    result["cpad_max_nf_ff"] = largest(caps, [value - nf[0] <= NF_RISE_MAX for value in nf])
    return result


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pad_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if arguments not in (["s11"], ["nf"]):
        print("usage: pad_post.py s11|nf", file=sys.stderr)
        return 1
    try:
        result = (s11_figures if arguments[0] == "s11" else nf_figures)(folder)
    except (rf.MeasurementError, OSError) as error:
        print(f"pad_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if value is None:
            print(f"pad_post: {name}: the step at 0 fF already fails", file=sys.stderr)
            return 1
        if not np.isfinite(value):
            print(f"pad_post: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
