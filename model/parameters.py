# ---------------------------------------------------------------------------
# parameters.py  the model's parameters file, written and read
# ---------------------------------------------------------------------------
"""The file that model/bench.py writes per corner and duclna_model.sv reads:
lines "name = value", '#' comments, each name exactly once. The reader here
takes what the model takes and refuses what the model refuses."""

import math
from pathlib import Path

CODES = range(8)
NAMES = (("a1", "a3", "b1", "b3", "nf_est_db")
         + tuple(f"centre_hz_code{k}" for k in CODES)
         + tuple(f"q_code{k}" for k in CODES)
         + tuple(f"peak_code{k}" for k in CODES))


def check(values, where="parameters"):
    """Raises ValueError unless every name is present and in range."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    if values["a1"] <= 0 or values["b1"] <= 0:
        raise ValueError(f"{where}: a1 and b1 must be positive")
    if values["a3"] >= 0 or values["b3"] >= 0:
        raise ValueError(f"{where}: a3 and b3 must be negative (compressive)")
    if not 0 <= values["nf_est_db"] <= 20:
        raise ValueError(f"{where}: nf_est_db outside 0-20 dB")
    for k in CODES:
        if not (1e9 <= values[f"centre_hz_code{k}"] <= 5e9 and 0.5 <= values[f"q_code{k}"] <= 100
                and values[f"peak_code{k}"] > 0):
            raise ValueError(f"{where}: code {k}: centre, q or peak out of range")


def read(path):
    """The parameters in path, as a dict; raises ValueError on a missing,
    garbled, repeated or unknown entry, OSError on a missing file."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[1] != "=":
            raise ValueError(f"{path}:{number}: garbled line: {line}")
        name, _, text = words
        if name not in NAMES:
            raise ValueError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite: {text}")
        values[name] = value
    check(values, str(path))
    return values


def write(path, values, comments=()):
    """Writes values (every name of NAMES) with comment lines above them."""
    check(values, str(path))
    lines = [f"# {text}" for text in comments]
    lines += [f"{name:<18} = {values[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
