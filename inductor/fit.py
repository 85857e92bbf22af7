#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit.py  Yue pi model fit of the measured load inductor
# ---------------------------------------------------------------------------
"""Fit Ls, Rs, Cp, Cox, Rsi, Csi to the typed figures and write the SPICE load.

usage: fit.py TABLE.csv OUTPUT.spice
"""

import csv
import math
import os
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq, least_squares

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
COLUMNS = ("quantity", "frequency_hz", "value", "unit", "section")

UNITS = {
    "inductance": "H",
    "q_peak": "1",
    "self_resonance": "Hz",
    "series_inductance": "H",
    "series_resistance": "ohm",
    "series_resonance": "Hz",
    "series_capacitance": "F",
    "shunt_capacitance": "F",
    "shunt_resistance": "ohm",
}

RESONANCES = ("self_resonance", "series_resonance")

PARAMETERS = ("Ls", "Rs", "Cp", "Cox", "Rsi", "Csi")
UNIT_OF = {"Ls": "H", "Rs": "ohm", "Cp": "F", "Cox": "F", "Rsi": "ohm", "Csi": "F"}

TEMPERATURE_COEFFICIENT = 3.8e-3
DEFAULT_COUPLING = 0.6


class TableError(Exception):
    pass


class FitError(Exception):
    pass


def parse_number(text, where):
    try:
        number = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(number) or number <= 0.0:
        raise TableError(f"{where}: '{text}' must be a positive finite number")
    return number


def read_table(path):
    """Return {quantity: (frequency_hz, value)} from a typed CSV table."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TableError(f"{path}: not UTF-8 text") from None
    if not lines:
        raise TableError(f"{path}: no header row")

    reader = csv.DictReader(lines, strict=True)
    try:
        rows = list(reader)
    except csv.Error as error:
        raise TableError(f"{path}: {error}") from None
    header = [name.strip() for name in (reader.fieldnames or [])]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: missing column(s): {', '.join(missing)}")

    table = {}
    for number, fields in enumerate(rows, start=1):
        where = f"{path}: data row {number}"
        row = {key.strip() if key else key: value for key, value in fields.items()}
        if None in row or any(row.get(name) is None for name in COLUMNS):
            raise TableError(f"{where}: wrong number of fields")
        quantity = row["quantity"].strip()
        if quantity not in UNITS:
            raise TableError(f"{where}: unknown quantity '{quantity}'")
        if quantity in table:
            raise TableError(f"{where}: '{quantity}' appears twice")
        unit = row["unit"].strip()
        if unit != UNITS[quantity]:
            raise TableError(f"{where}: unit of {quantity} is '{unit}', expected '{UNITS[quantity]}'")
        if not row["section"].strip():
            raise TableError(f"{where}: {quantity} cites no section")
        frequency = parse_number(row["frequency_hz"].strip(), f"{where} frequency_hz")
        value = parse_number(row["value"].strip(), f"{where} value")
        if quantity in RESONANCES and abs(frequency - value) > 1e-9 * value:
            raise TableError(f"{where}: {quantity} value and frequency_hz differ")
        table[quantity] = (frequency, value)

    absent = [name for name in UNITS if name not in table]
    if absent:
        raise TableError(f"{path}: missing quantity row(s): {', '.join(absent)}")
    return table


# ------------------------------------------------------------------------------
# Yue pi model, port 2 grounded
# ------------------------------------------------------------------------------
def series_admittance(frequency, params):
    ls, rs, cp = params[0], params[1], params[2]
    omega = 2.0 * np.pi * frequency
    return 1.0 / (rs + 1j * omega * ls) + 1j * omega * cp


def shunt_admittance(frequency, params):
    cox, rsi, csi = params[3], params[4], params[5]
    omega = 2.0 * np.pi * frequency
    return 1.0 / (1.0 / (1j * omega * cox) + rsi / (1.0 + 1j * omega * rsi * csi))


def y11(frequency, params):
    return series_admittance(frequency, params) + shunt_admittance(frequency, params)


def quality_factor(frequency, params):
    y = y11(frequency, params)
    return -y.imag / y.real


def equivalent_inductance(frequency, params):
    return (1.0 / y11(frequency, params)).imag / (2.0 * np.pi * frequency)


# ------------------------------------------------------------------------------
# Figures of a model
# ------------------------------------------------------------------------------
SEARCH_LOW_HZ = 0.1e9
SEARCH_HIGH_HZ = 100e9
SEARCH_POINTS = 400
PEAK_STEP = 1e-4


def first_zero(function, low, high):
    """First sign change of function on a log grid, refined by brentq."""
    grid = np.geomspace(low, high, SEARCH_POINTS)
    values = function(grid)
    changes = np.nonzero(np.signbit(values[:-1]) != np.signbit(values[1:]))[0]
    if changes.size == 0:
        return high
    index = changes[0]
    return brentq(function, grid[index], grid[index + 1], xtol=1e-3, rtol=1e-14, maxiter=200)


def self_resonance(params):
    return first_zero(lambda f: y11(f, params).imag, SEARCH_LOW_HZ, SEARCH_HIGH_HZ)


def series_resonance(params):
    return first_zero(lambda f: series_admittance(f, params).imag, SEARCH_LOW_HZ, SEARCH_HIGH_HZ)


def q_peak(params, top=None):
    """Largest Q below self-resonance, and its frequency."""
    if top is None:
        top = self_resonance(params)
    grid = np.geomspace(SEARCH_LOW_HZ, top, SEARCH_POINTS)
    values = quality_factor(grid, params)
    index = int(np.argmax(values))
    if 0 < index < grid.size - 1:
        # Zero of a central difference in frequency; a scalar maximiser would
        # place the flat peak only to sqrt(eps), too coarse for the Jacobian.
        slope = lambda f: (quality_factor(f * (1.0 + PEAK_STEP), params)
                           - quality_factor(f * (1.0 - PEAK_STEP), params))
        low, high = grid[index - 1], grid[index + 1]
        if slope(low) > 0.0 > slope(high):
            frequency = brentq(slope, low, high, xtol=1e-3, rtol=1e-14, maxiter=200)
            return float(quality_factor(frequency, params)), float(frequency)
    return float(values[index]), float(grid[index])


def model_figures(params, table):
    """Every figure of the table, computed from a model at the table's frequencies."""
    params = np.asarray(params, dtype=float)
    top = self_resonance(params)
    peak, peak_frequency = q_peak(params, top)

    resonance = series_resonance(params)
    frequency = table["series_inductance"][0]
    series = 1.0 / series_admittance(frequency, params)
    series_inductance = series.imag / (2.0 * np.pi * frequency)
    frequency = table["series_resistance"][0]
    series_resistance = (1.0 / series_admittance(frequency, params)).real
    frequency = table["shunt_capacitance"][0]
    shunt = 1.0 / shunt_admittance(frequency, params)
    shunt_capacitance = -1.0 / (2.0 * np.pi * frequency * shunt.imag)
    frequency = table["shunt_resistance"][0]
    shunt_resistance = (1.0 / shunt_admittance(frequency, params)).real

    return {
        "inductance": float(equivalent_inductance(table["inductance"][0], params)),
        "q_peak": peak,
        "q_peak_frequency": peak_frequency,
        "self_resonance": top,
        "series_inductance": float(series_inductance),
        "series_resistance": float(series_resistance),
        "series_resonance": resonance,
        "shunt_capacitance": float(shunt_capacitance),
        "shunt_resistance": float(shunt_resistance),
        "series_capacitance": 1.0 / ((2.0 * np.pi * resonance) ** 2 * float(series_inductance)),
    }


def figures_to_table(figures, table):
    """A table of a model's own figures, at the frequencies of a given table."""
    made = {name: (table[name][0], figures[name]) for name in table if name in figures}
    made["q_peak"] = (figures["q_peak_frequency"], figures["q_peak"])
    made["self_resonance"] = (figures["self_resonance"], figures["self_resonance"])
    made["series_resonance"] = (figures["series_resonance"], figures["series_resonance"])
    made["series_capacitance"] = (figures["series_resonance"], figures["series_capacitance"])
    return made


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
# The specification's three figures carry twice the weight of the branch figures.
# The peak's frequency gets little weight because the measured Q is flat near its
# peak and a constant Rs cannot follow the skin effect that moves it.
WEIGHT_ROW = 2.0
WEIGHT_BRANCH = 1.0
WEIGHT_PEAK_FREQUENCY = 0.3
MAX_EVALUATIONS = 600


def bounds_from(table):
    """Box bounds. In the Yue shunt, Re(Zsh) never exceeds Rsi or 1/(2 w Csi), and
    the shunt's capacitance never exceeds Cox, so the shunt figures bound Rsi,
    Csi and Cox from one side; the others get wide physical ranges."""
    series_inductance = table["series_inductance"][1]
    series_resistance = table["series_resistance"][1]
    series_capacitance = table["series_capacitance"][1]
    shunt_capacitance = table["shunt_capacitance"][1]
    frequency, shunt_resistance = table["shunt_resistance"]
    csi_max = 1.0 / (2.0 * 2.0 * np.pi * frequency * shunt_resistance)
    low = [0.5 * series_inductance, 0.1 * series_resistance, 0.1 * series_capacitance,
           shunt_capacitance, shunt_resistance, 1e-3 * csi_max]
    high = [2.0 * series_inductance, 10.0 * series_resistance, 10.0 * series_capacitance,
            10.0 * shunt_capacitance, 1e3 * shunt_resistance, csi_max]
    return np.array(low), np.array(high)


def default_starts(table):
    """Fixed starting points from the table, with Rsi near each root of Re(Zsh)."""
    low, high = bounds_from(table)
    base = [table["series_inductance"][1], 1.1 * table["series_resistance"][1],
            table["series_capacitance"][1], 1.2 * table["shunt_capacitance"][1]]
    starts = []
    for rsi_factor in (1.5, 20.0):
        for csi_factor in (0.3, 0.7):
            starts.append(base + [rsi_factor * low[4], csi_factor * high[5]])
    return starts


def residuals(log_params, table):
    figures = model_figures(np.exp(log_params), table)
    relative = lambda name: figures[name] / table[name][1] - 1.0
    resistance_shortfall = max(0.0, 1.0 - figures["series_resistance"] / table["series_resistance"][1])
    return np.array([
        WEIGHT_ROW * relative("inductance"),
        WEIGHT_ROW * relative("q_peak"),
        WEIGHT_ROW * relative("self_resonance"),
        WEIGHT_PEAK_FREQUENCY * (figures["q_peak_frequency"] / table["q_peak"][0] - 1.0),
        WEIGHT_BRANCH * relative("series_inductance"),
        # The winding's resistance rises with frequency (skin effect) and one
        # constant Rs must carry the loss at the Q peak, so the 1 GHz reading
        # is a floor for the model, not a target.
        WEIGHT_BRANCH * resistance_shortfall,
        WEIGHT_BRANCH * relative("series_resonance"),
        WEIGHT_BRANCH * relative("shunt_capacitance"),
        WEIGHT_BRANCH * relative("shunt_resistance"),
    ])


def fit_model(table, starts=None):
    """Least squares in log parameters from each start; the lowest cost wins."""
    if starts is None:
        starts = default_starts(table)
    low, high = bounds_from(table)
    best = None
    for start in starts:
        start = np.clip(np.asarray(start, dtype=float), low * (1 + 1e-9), high * (1 - 1e-9))
        result = least_squares(
            residuals, np.log(start), args=(table,),
            bounds=(np.log(low), np.log(high)),
            method="trf", x_scale=1.0, diff_step=1e-6,
            ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=MAX_EVALUATIONS,
        )
        if best is None or result.cost < best.cost:
            best = result
    if best is None or not np.all(np.isfinite(best.x)):
        raise FitError("no start converged")
    return np.exp(best.x), float(best.cost)


def error_figures(params, table):
    figures = model_figures(params, table)
    peak_frequency = figures["q_peak_frequency"]
    inside = SEARCH_LOW_HZ * (1.0 + 1e-6) < peak_frequency < figures["self_resonance"] * (1.0 - 1e-6)
    if figures["q_peak"] <= 0.0 or not inside:
        raise FitError(f"fitted model has no positive Q peak below its self-resonance "
                       f"(largest Q {figures['q_peak']:.3g} at {peak_frequency:.4g} Hz)")
    percent = lambda name: 100.0 * abs(figures[name] / table[name][1] - 1.0)
    return figures, {
        "l_lf_err_pct": percent("inductance"),
        "q_peak_err_pct": percent("q_peak"),
        "srf_err_pct": percent("self_resonance"),
    }


# ------------------------------------------------------------------------------
# SPICE model
# ------------------------------------------------------------------------------
def spice_model(params, errors, table_name):
    ls, rs, cp, cox, rsi, csi = (float(value) for value in params)
    lines = [
        "* " + "-" * 75,
        "* load_inductor.spice  generated by inductor/fit.py, never edit by hand",
        "* " + "-" * 75,
        f"* Fitted to {table_name} by make fit-inductor; the values hold at 27 C.",
        "*",
        "* Yue pi model, port 2 grounded",
    ]
    for name, value in zip(PARAMETERS, params):
        lines.append(f"*   {name:<5} {value:.6e} {UNIT_OF[name]}")
    lines += ["*", "* fit against the table"]
    for name, value in errors.items():
        lines.append(f"*   {name:<16} {value:.3f}")
    lines += [
        "*",
        "* The centre tap splits the winding into two halves of Ls/(2(1+k)) coupled by k,",
        "* so the inductance between p and n is the fitted Ls for any k. k is assumed,",
        "* 0.6 by default; the datasheet also gives k = 0.3. The substrate node of each",
        "* end is ground. Winding resistance follows the top metal, 3800 ppm/K referred",
        "* to 27 C (SG13G2 Process Specification, section 2.13); the substrate does not.",
        f".subckt load_inductor p n ct k={DEFAULT_COUPLING:g}",
        f".model winding_r r tc1={TEMPERATURE_COEFFICIENT:g} tnom=27",
        "",
        "* winding halves",
        f"l_p     p        mid_p    {{{ls:.6e}/(2*(1+k))}}",
        f"r_p     mid_p    ct       winding_r r={rs / 2:.6e}",
        f"r_n     ct       mid_n    winding_r r={rs / 2:.6e}",
        f"l_n     mid_n    n        {{{ls:.6e}/(2*(1+k))}}",
        "k_pn    l_p      l_n      {k}",
        "",
        "* turn to turn",
        f"c_pn    p        n        {cp:.6e}",
        "",
        "* oxide and substrate, p end",
        f"cox_p   p        shunt_p  {cox:.6e}",
        f"rsub_p  shunt_p  0        {rsi:.6e}",
        f"csub_p  shunt_p  0        {csi:.6e}",
        "",
        "* oxide and substrate, n end",
        f"cox_n   n        shunt_n  {cox:.6e}",
        f"rsub_n  shunt_n  0        {rsi:.6e}",
        f"csub_n  shunt_n  0        {csi:.6e}",
        ".ends load_inductor",
        "",
    ]
    return "\n".join(lines)


def write_atomic(path, text):
    """Write beside the target and rename, so a failed run leaves the old file."""
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(prefix=".load_inductor.", suffix=".tmp", dir=folder)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as output:
            output.write(text)
        # mkstemp creates a private file; it gets the mode of a plain write
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    table_path, output_path = argv[1], argv[2]

    try:
        table = read_table(table_path)
    except TableError as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 2

    try:
        params, cost = fit_model(table)
        figures, errors = error_figures(params, table)
    except (FitError, ValueError, FloatingPointError) as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1

    try:
        write_atomic(output_path, spice_model(params, errors, table_path))
    except OSError as error:
        print(f"fit.py: error: cannot write {output_path} ({error.strerror})", file=sys.stderr)
        return 1

    print("fitted Yue pi model, port 2 grounded")
    for name, value in zip(PARAMETERS, params):
        print(f"  {name:<5} {value:.4e} {UNIT_OF[name]}")
    print(f"  cost  {cost:.3e}")
    print("model against the table")
    for name in UNITS:
        if name in figures:
            frequency, value = table[name]
            print(f"  {name:<20} {figures[name]:.4e}  table {value:.4e}  at {frequency:.3e} Hz")
    print(f"  {'q_peak_frequency':<20} {figures['q_peak_frequency']:.4e}  table {table['q_peak'][0]:.4e}")
    for name, value in errors.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
