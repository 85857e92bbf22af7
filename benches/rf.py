# ---------------------------------------------------------------------------
# rf.py  mixed-mode S, stability, noise figure, wrdata reader
# ---------------------------------------------------------------------------
"""Measurements shared by the RF benches' scripts (numpy only).

Port order of a single-ended 4-port: 1 in_p, 2 in_n, 3 out_p, 4 out_n, all
referred to the same real impedance (50 ohm in the sparam bench).
"""

import math
import os
import re

import numpy as np

BOLTZMANN = 1.380649e-23
_FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)\s*$")

# Bockelman and Eisenstadt, "Combined differential and common-mode
# scattering parameters: theory and simulation" (1995): rows are
# differential port 1, differential port 2, common port 1, common port 2
_MIXED = np.array([[1.0, -1.0, 0.0, 0.0],
                   [0.0, 0.0, 1.0, -1.0],
                   [1.0, 1.0, 0.0, 0.0],
                   [0.0, 0.0, 1.0, 1.0]]) / math.sqrt(2.0)


class MeasurementError(ValueError):
    """Bad or missing simulator data, or a band the data does not cover."""


def _mixed(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise MeasurementError(f"need S of shape [nf, 4, 4], got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S holds a non-finite value")
    # M is orthogonal: its inverse is its transpose
    return _MIXED @ s @ _MIXED.T


def mixed_mode(s):
    """Sdd (100 ohm differential) and Scc (25 ohm common), each [nf, 2, 2]."""
    smm = _mixed(s)
    return smm[:, :2, :2], smm[:, 2:, 2:]


def mode_conversion(s):
    """Sdc (common in, differential out) and Scd, each [nf, 2, 2]."""
    smm = _mixed(s)
    return smm[:, :2, 2:], smm[:, 2:, :2]


def rollett(s2):
    """Rollett K and |Delta| of a 2-port, per frequency."""
    s2 = np.asarray(s2, dtype=complex)
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise MeasurementError(f"need S of shape [nf, 2, 2], got {s2.shape}")
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2.0 * abs(s12 * s21))
    return k, abs(delta)


def noise_figure_db(inoise_v, r_source=100.0, t0=290.0):
    """Noise figure from input-referred noise in V/sqrt(Hz).

    inoise is referred to Vs, the differential open-circuit source voltage
    behind r_source (not to the incident voltage Vs/2); the source's own
    noise at t0 is the reference term.
    """
    inoise = np.asarray(inoise_v, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise < 0.0):
        raise MeasurementError("input noise must be finite and not negative")
    if not (r_source > 0.0 and t0 > 0.0):
        raise MeasurementError("source resistance and temperature must be positive")
    factor = 1.0 + inoise ** 2 / (4.0 * BOLTZMANN * t0 * r_source)
    return 10.0 * np.log10(factor)


def _band_values(freq, values, low, high):
    """Values inside [low, high], the two ends interpolated."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or values.shape != freq.shape or freq.size < 2:
        raise MeasurementError("need matching 1-D frequency and value arrays, 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("frequency or value array holds a non-finite value")
    if np.any(np.diff(freq) <= 0.0):
        raise MeasurementError("frequencies must rise strictly")
    if not 0.0 < low < high:
        raise MeasurementError(f"bad band {low} to {high}")
    # written frequencies carry 9 significant digits
    slack = 1e-8 * high
    if freq[0] > low + slack or freq[-1] < high - slack:
        raise MeasurementError(
            f"band {low:.6g} to {high:.6g} Hz not covered by {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    ends = np.interp([low, high], freq, values)
    inside = values[(freq > low) & (freq < high)]
    return np.concatenate([ends, inside])


def band_max(freq, values, low, high):
    """Largest value over the band, ends included."""
    return float(np.max(_band_values(freq, values, low, high)))


def band_min(freq, values, low, high):
    """Smallest value over the band, ends included."""
    return float(np.min(_band_values(freq, values, low, high)))


def nf_max_db(freq, inoise_v, low=2.40e9, high=2.48e9, r_source=100.0, t0=290.0):
    """Most noise figure over the band."""
    return band_max(freq, noise_figure_db(inoise_v, r_source, t0), low, high)


def figures(log, names, where):
    """The named figures that a deck echoed as "name = number", each exactly
    once and finite; raises MeasurementError on anything else."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasurementError(f"{where}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{where}: {name} is not a number: {text}") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{where}: {name} is not finite: {text}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{where}: no figure {', '.join(missing)}")
    return found


def read_wrdata(path, count, complex_values=True, names=None):
    """Read an ngspice 45 wrdata file of count vectors.

    Each line holds, for every vector in turn, its scale column and then its
    real and imaginary columns (real vectors: the value column alone), as
    written without wr_singlescale.  A header line (wr_vecnames) is taken
    only if names are given and it names them in order.
    Returns (scale [n], values [n, count]).
    """
    width = 3 if complex_values else 2
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and names is not None and not _is_number(lines[0].split()[0]):
        header = [word.lower() for word in lines[0].split()]
        expected = []
        for name in names:
            expected += [None] + [name.lower()] * (width - 1)
        if len(header) != len(expected) or any(
                want is not None and word != want for word, want in zip(header, expected)):
            raise MeasurementError(f"{path}: header {lines[0].strip()!r} does not name {names}")
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: no data")
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != width * count:
            raise MeasurementError(
                f"{path}:{number}: {len(words)} columns, expected {width * count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        if any(row[index] != row[0] for index in range(0, len(row), width)):
            raise MeasurementError(f"{path}:{number}: scale columns disagree")
        rows.append(row)
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0.0):
        raise MeasurementError(f"{path}: scale does not rise strictly")
    if complex_values:
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        values = data[:, 1::2]
    return scale, values


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
