# ---------------------------------------------------------------------------
# sparam_post.py  mixed-mode match and stability from the s-parameter files
# ---------------------------------------------------------------------------
"""Figures of an s-parameter bench, from wrdata files in $SIGNOFF_DIR.

The arguments name the files, sparam.dat and sparam_k03.dat if none are given.
The deck writes the 16 single-ended S vectors row by row
(wrdata sparam.dat S_1_1 S_1_2 ... S_4_4); ports 1 in_p, 2 in_n, 3 out_p,
4 out_n, all 50 ohm.  A file's figures carry the rest of its name after
"sparam" as a suffix: sparam_k03.dat (the load's coupling at 0.3) gives
k_min_dm_k03, sparam_pkg.dat gives k_min_dm_pkg.  Prints each figure once;
exits 1 on any failure.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 10e9)
NAMES = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
FILES = ("sparam.dat", "sparam_k03.dat")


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


def suffix(file_name):
    """sparam_pkg_k03.dat -> _pkg_k03; sparam.dat -> no suffix."""
    match = re.fullmatch(r"sparam((?:_[a-z0-9]+)*)\.dat", file_name)
    if not match:
        raise rf.MeasurementError(f"{file_name}: not a file name sparam[_SUFFIX].dat")
    return match.group(1)


def main(file_names):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    result = {}
    try:
        for file_name in file_names or FILES:
            ending = suffix(file_name)
            for name, value in figures(os.path.join(folder, file_name)).items():
                if name + ending in result:
                    raise rf.MeasurementError(f"{name + ending} read twice")
                result[name + ending] = value
    except (rf.MeasurementError, OSError) as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
