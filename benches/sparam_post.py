# ---------------------------------------------------------------------------
# sparam_post.py  mixed-mode match and stability from sparam.dat
# ---------------------------------------------------------------------------
"""Figures of the sparam bench, from $SIGNOFF_DIR/sparam.dat and sparam_k03.dat.

The deck writes the 16 single-ended S vectors row by row
(wrdata sparam.dat S_1_1 S_1_2 ... S_4_4); ports 1 in_p, 2 in_n, 3 out_p,
4 out_n, all 50 ohm.  The second file holds the same sweep with the load's
coupling at 0.3; its figures carry the suffix _k03.  Prints each figure once;
exits 1 on any failure.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 10e9)
NAMES = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
FILES = (("sparam.dat", ""), ("sparam_k03.dat", "_k03"))


def figures(path):
    freq, values = rf.read_wrdata(path, len(NAMES), names=NAMES)
    s = values.reshape(len(freq), 4, 4)
    sdd, scc = rf.mixed_mode(s)
    s11 = abs(sdd[:, 0, 0])
    if np.any(s11 <= 0.0):
        raise rf.MeasurementError("differential S11 is exactly zero")
    k_dm, delta_dm = rf.rollett(sdd)
    k_cm, delta_cm = rf.rollett(scc)
    result = {
        "s11_max_db": rf.band_max(freq, 20.0 * np.log10(s11), *BAND),
        "k_min_dm": rf.band_min(freq, k_dm, *STABILITY_BAND),
        "delta_max_dm": rf.band_max(freq, delta_dm, *STABILITY_BAND),
        "k_min_cm": rf.band_min(freq, k_cm, *STABILITY_BAND),
        "delta_max_cm": rf.band_max(freq, delta_cm, *STABILITY_BAND),
    }
    for name, value in result.items():
        if not np.isfinite(value):
            raise rf.MeasurementError(f"{name} is not finite")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    result = {}
    try:
        for file_name, suffix in FILES:
            for name, value in figures(os.path.join(folder, file_name)).items():
                result[name + suffix] = value
    except (rf.MeasurementError, OSError) as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
