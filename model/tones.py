# ---------------------------------------------------------------------------
# tones.py  tone phasors, port power and intercept arithmetic
# ---------------------------------------------------------------------------
import math

import numpy as np

R_PORT = 100.0


def phasor(times, values, frequency):
    """Complex amplitude, A exp(j phi), of the tone A cos(2 pi f t + phi) in
    samples on a uniform grid. The span must hold whole half periods of the
    tone, and every other tone present must lie a whole number of 1/span away
    (two tones 20 MHz apart and their odd-order products over 50 ns). Raises
    ValueError otherwise."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 2 or len(times) != len(values):
        raise ValueError("phasor: need two or more samples, as many times as values")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if not np.allclose(np.diff(times), step, rtol=1e-4, atol=0):
        raise ValueError("phasor: samples not on a uniform grid")
    span = step * len(times)
    half_periods = 2 * frequency * span
    if abs(half_periods - round(half_periods)) > 1e-6 * max(1.0, half_periods):
        raise ValueError(f"phasor: {span:.6g} s is {half_periods / 2:.6g} periods of {frequency:.6g} Hz")
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * times))


def dbm(peak):
    """Power in dBm of a tone of incident peak voltage from 100 ohm."""
    return 10.0 * math.log10(peak * peak / (2.0 * R_PORT) / 1e-3)


def peak_of_dbm(power):
    """Incident peak voltage of a tone of power dBm from 100 ohm."""
    return math.sqrt(2.0 * R_PORT * 1e-3 * 10.0 ** (power / 10.0))


def iip3_dbm(tone_dbm, fundamental, product):
    """Input third-order intercept: the tone's power plus half the ratio, in dB,
    of the fundamental to the third-order product at the output."""
    return tone_dbm + 10.0 * math.log10(abs(fundamental) / abs(product))


def cubic_iip3_dbm(linear, third):
    """Intercept of y = linear x + third x^3 with x the incident voltage:
    peak^2 = 4/3 |linear / third|."""
    return dbm(math.sqrt(4.0 / 3.0 * abs(linear / third)))


def compression_point(levels_dbm, gains_db, drop=1.0):
    """Input level at which the gain has fallen by drop dB below the gain at the
    lowest level, interpolated linearly between the levels that straddle it.
    Raises ValueError when the gain never falls that far."""
    reference = gains_db[0]
    for k in range(1, len(levels_dbm)):
        if reference - gains_db[k] >= drop:
            before = reference - gains_db[k - 1]
            after = reference - gains_db[k]
            share = (drop - before) / (after - before)
            return levels_dbm[k - 1] + share * (levels_dbm[k] - levels_dbm[k - 1])
    raise ValueError(f"compression_point: gain falls {reference - min(gains_db):.3g} dB, under {drop} dB")
