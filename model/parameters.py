# ---------------------------------------------------------------------------
# parameters.py  the model's parameters file, written and read
# ---------------------------------------------------------------------------
"""The file that model/bench.py writes per corner and duclna_model.sv reads:
lines "name = value", '#' comments, each name exactly once. The reader here
takes what the model takes and refuses what the model refuses.

Each gain mode has its own input stage (a1, a3), tank (centre, Q and peak of
every code) and noise estimate: high gain's names carry no suffix, low
gain's carry _low (a1_low, centre_hz_low_code3). The buffer's b1 and b3 serve
both modes: lg does not reach the buffer."""

import math
from pathlib import Path

CODES = range(8)
MODES = ("", "_low")


def mode_names(mode):
    """The names of one gain mode, in the file's order."""
    return ((f"a1{mode}", f"a3{mode}", f"nf_est{mode}_db")
            + tuple(f"centre_hz{mode}_code{k}" for k in CODES)
            + tuple(f"q{mode}_code{k}" for k in CODES)
            + tuple(f"peak{mode}_code{k}" for k in CODES))


NAMES = ("b1", "b3") + mode_names("") + mode_names("_low")


def check(values, where="parameters"):
    """Raises ValueError unless every name is present and in range."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    if values["b1"] <= 0:
        raise ValueError(f"{where}: b1 must be positive")
    if values["b3"] >= 0:
        raise ValueError(f"{where}: b3 must be negative (compressive)")
    for mode in MODES:
        if values[f"a1{mode}"] <= 0:
            raise ValueError(f"{where}: a1{mode} must be positive")
        if values[f"a3{mode}"] >= 0:
            raise ValueError(f"{where}: a3{mode} must be negative (compressive)")
        if not 0 <= values[f"nf_est{mode}_db"] <= 20:
            raise ValueError(f"{where}: nf_est{mode}_db outside 0-20 dB")
        for k in CODES:
            if not (1e9 <= values[f"centre_hz{mode}_code{k}"] <= 5e9
                    and 0.5 <= values[f"q{mode}_code{k}"] <= 100
                    and values[f"peak{mode}_code{k}"] > 0):
                raise ValueError(f"{where}: code {k}{mode}: centre, q or peak out of range")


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
    lines += [f"{name:<22} = {values[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
