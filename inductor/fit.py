#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit.py  Yue pi model fit of the measured load inductor
# ---------------------------------------------------------------------------
"""Fit Ls, Rs, Cp, Cox, Rsi, Csi to the typed figures and write the SPICE load.

The table is CSV with the columns quantity, frequency_hz, value, unit and section (a
note column is free); lines starting with # are comments. Port 2 is grounded
throughout. Quantities, each with its unit and the frequency_hz it is typed at:

  inductance          H    where read         Im(1/Y11)/w, at any number of frequencies
  q                   1    where read         -Im(Y11)/Re(Y11), at any number of frequencies
  q_peak              1    of the peak        largest Q below self-resonance
  self_resonance      Hz   the resonance      first zero of Im(Y11)
  series_inductance   H    where read         Im(-1/Y12)/w
  series_resistance   ohm  where read         Re(-1/Y12), a floor for Rs
  series_resonance    Hz   the resonance      zero of Im(-Y12)
  series_capacitance  F    series_resonance   1/(w0^2 series_inductance)
  shunt_capacitance   F    where read         -1/(w Im(1/(Y11+Y12)))
  shunt_resistance    ohm  where read         Re(1/(Y11+Y12))

Any of them may be left out, but the table needs one inductance row and a Q (q_peak
or q). The lowest-frequency inductance row is the low-frequency L of l_lf_err_pct.
Where the table leaves directions of the six parameters free, the defaults in
DEFAULTS hold them, and the fit names the parameters they hold.

usage: fit.py TABLE.csv OUTPUT.spice
"""

import csv
import math
import os
import sys
import tempfile

import numpy as np
from scipy.linalg import qr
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
    "q": "1",
}

RESONANCES = ("self_resonance", "series_resonance")
BELOW_RESONANCE = ("inductance", "q", "q_peak")
BRANCH = ("series_inductance", "series_resistance", "series_capacitance",
          "shunt_capacitance", "shunt_resistance")

# Quantities typed at several frequencies. table["inductance"] holds the lowest-
# frequency inductance row; these keys hold the other rows, as (frequency, value).
ROWS = {"inductance": "inductance_rows", "q": "q_rows"}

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
    """Return {quantity: (frequency_hz, value)}, with further L and Q rows under ROWS."""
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
    repeated = {name: {} for name in ROWS}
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
        if quantity not in ROWS:
            table[quantity] = (frequency, value)
        elif frequency in repeated[quantity]:
            raise TableError(f"{where}: '{quantity}' appears twice at {frequency:.4g} Hz")
        else:
            repeated[quantity][frequency] = value

    # L and Q rows
    inductances = sorted(repeated["inductance"].items())
    if inductances:
        table["inductance"] = inductances[0]
    if len(inductances) > 1:
        table["inductance_rows"] = tuple(inductances[1:])
    if repeated["q"]:
        table["q_rows"] = tuple(sorted(repeated["q"].items()))

    if "inductance" not in table:
        raise TableError(f"{path}: no inductance row; the fit needs Im(1/Y11)/w at one frequency at least")
    if "q_peak" not in table and "q_rows" not in table:
        raise TableError(f"{path}: no Q; the fit needs a q_peak row or a q row")
    if "self_resonance" in table:
        resonance = table["self_resonance"][1]
        for quantity, frequency in typed_frequencies(table):
            if quantity in BELOW_RESONANCE and frequency >= resonance:
                raise TableError(f"{path}: {quantity} at {frequency:.4g} Hz lies at or above "
                                 f"the self-resonance, {resonance:.4g} Hz")
    return table


def typed_frequencies(table):
    """(quantity, frequency) of every typed row."""
    found = [(name, table[name][0]) for name in UNITS if name in table]
    for quantity, key in ROWS.items():
        found += [(quantity, frequency) for frequency, _ in table.get(key, ())]
    return found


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
    """Every figure of the table, computed from a model at the table's frequencies,
    with the Q peak, its frequency and the two resonances always."""
    params = np.asarray(params, dtype=float)
    top = self_resonance(params)
    peak, peak_frequency = q_peak(params, top)
    resonance = series_resonance(params)
    figures = {
        "inductance": float(equivalent_inductance(table["inductance"][0], params)),
        "q_peak": peak,
        "q_peak_frequency": peak_frequency,
        "self_resonance": top,
        "series_resonance": resonance,
    }

    # branches at the table's frequencies
    series_inductance = params[0]
    if "series_inductance" in table:
        frequency = table["series_inductance"][0]
        series = 1.0 / series_admittance(frequency, params)
        series_inductance = float(series.imag / (2.0 * np.pi * frequency))
        figures["series_inductance"] = series_inductance
    if "series_resistance" in table:
        frequency = table["series_resistance"][0]
        figures["series_resistance"] = float((1.0 / series_admittance(frequency, params)).real)
    if "shunt_capacitance" in table:
        frequency = table["shunt_capacitance"][0]
        shunt = 1.0 / shunt_admittance(frequency, params)
        figures["shunt_capacitance"] = float(-1.0 / (2.0 * np.pi * frequency * shunt.imag))
    if "shunt_resistance" in table:
        frequency = table["shunt_resistance"][0]
        figures["shunt_resistance"] = float((1.0 / shunt_admittance(frequency, params)).real)
    figures["series_capacitance"] = 1.0 / ((2.0 * np.pi * resonance) ** 2 * float(series_inductance))

    # L and Q rows
    if "inductance_rows" in table:
        frequencies = np.array([frequency for frequency, _ in table["inductance_rows"]])
        figures["inductance_rows"] = tuple(float(value) for value in equivalent_inductance(frequencies, params))
    if "q_rows" in table:
        frequencies = np.array([frequency for frequency, _ in table["q_rows"]])
        figures["q_rows"] = tuple(float(value) for value in quality_factor(frequencies, params))
    return figures


def figures_to_table(figures, table):
    """A table of a model's own figures, at the frequencies of a given table."""
    made = {name: (table[name][0], figures[name]) for name in UNITS if name in table}
    for name in RESONANCES:
        if name in table:
            made[name] = (figures[name], figures[name])
    if "q_peak" in table:
        made["q_peak"] = (figures["q_peak_frequency"], figures["q_peak"])
    if "series_capacitance" in table:
        made["series_capacitance"] = (figures["series_resonance"], figures["series_capacitance"])
    for key in ROWS.values():
        if key in table:
            made[key] = tuple((frequency, value) for (frequency, _), value in zip(table[key], figures[key]))
    return made


# ------------------------------------------------------------------------------
# Defaults for free directions
# ------------------------------------------------------------------------------
# Each default fixes one product of powers of the parameters. The values are those
# of the full Ind2xM1 fit (models/load_inductor.spice). They are taken in this
# order, most transferable first: Rsi*Csi is the substrate's relaxation time
# (rho * eps_si, 52 ps for 50 ohm cm silicon) whatever the winding; Csi/Cox
# follows the stack's heights; Cp/Cox and Cp/Ls follow the winding's turns and
# size; the loss split Rs/Rsi follows both metal and size.
DEFAULTS = (
    # name      powers of Ls, Rs, Cp, Cox, Rsi, Csi   value    unit   meaning
    ("Rsi*Csi", ( 0,  0,  0,  0,  1,  1),              52e-12,  "s",   "substrate relaxation time"),
    ("Csi/Cox", ( 0,  0,  0, -1,  0,  1),              1.33,    "1",   "substrate over oxide capacitance"),
    ("Cp/Cox",  ( 0,  0,  1, -1,  0,  0),              0.74,    "1",   "turn-to-turn over oxide capacitance"),
    ("Cp/Ls",   (-1,  0,  1,  0,  0,  0),              12e-6,   "F/H", "turn-to-turn capacitance, 12 fF per nH"),
    ("Rs/Rsi",  ( 0,  1,  0,  0, -1,  0),              0.0091,  "1",   "winding over substrate loss"),
)

# A direction of the log parameters is free when an e-fold step along it moves
# the weighted figures by less than SINGULAR_FLOOR, a numerical zero. Y11 alone,
# for one, never splits the capacitance between Cp and the substrate path. A
# direction the table holds only loosely stays with the table: the substrate in
# the full Ind2xM1 table moves them by 0.002 to 0.05 over the starts tried.
SINGULAR_FLOOR = 1e-6
# A default holds a free direction when at least this share of it lies there.
PROJECTION_FLOOR = 0.3
JACOBIAN_STEP = 1e-4


def default_value(default, log_params):
    _, powers, value, _, _ = default
    return float(np.dot(powers, log_params) - np.log(value))


def free_directions(table, start):
    """Orthonormal rows spanning the directions of the log parameters that the
    table's figures do not move at a start."""
    log_start = np.log(np.asarray(start, dtype=float))
    columns = []
    for index in range(len(PARAMETERS)):
        step = np.zeros(len(PARAMETERS))
        step[index] = JACOBIAN_STEP
        columns.append((residuals(log_start + step, table) - residuals(log_start - step, table))
                       / (2.0 * JACOBIAN_STEP))
    _, singular, rows = np.linalg.svd(np.array(columns).T)
    return rows[int(np.sum(singular > SINGULAR_FLOOR)):]


def free_parameters(free):
    """As many parameters as free directions, chosen so that the table determines
    the others once these are fixed (pivots of a QR of the free rows)."""
    if free.shape[0] == 0:
        return []
    _, _, pivots = qr(free, pivoting=True)
    return [PARAMETERS[index] for index in sorted(pivots[:free.shape[0]])]


def held_defaults(free):
    """The defaults, in order, that together span the free directions."""
    held = []
    for default in DEFAULTS:
        if free.shape[0] == 0:
            break
        powers = np.array(default[1], dtype=float)
        part = free @ (powers / np.linalg.norm(powers))
        if np.linalg.norm(part) < PROJECTION_FLOOR:
            continue
        held.append(default)
        # the rest of the free space, normal to this default
        _, _, basis = np.linalg.svd(part[np.newaxis, :])
        free = basis[1:] @ free
    if free.shape[0]:
        raise FitError(f"the table leaves {free.shape[0]} direction(s) free that no default holds")
    return held


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
# The specification's three figures, and L and Q rows, carry twice the weight of
# the branch figures. The peak's frequency gets little weight because the measured
# Q is flat near its peak and a constant Rs cannot follow the skin effect that
# moves it. A held default is met as closely as a branch figure.
WEIGHT_ROW = 2.0
WEIGHT_BRANCH = 1.0
WEIGHT_PEAK_FREQUENCY = 0.3
WEIGHT_DEFAULT = 1.0
MAX_EVALUATIONS = 600


def first_guess(table):
    """Parameters from the table's own figures where it has them, else from the
    defaults; Rsi and Csi come from the substrate defaults."""
    defaults = {default[0]: default[2] for default in DEFAULTS}
    frequency, inductance = table["inductance"]
    resonance = table["self_resonance"][1] if "self_resonance" in table else None
    if resonance is None and "inductance_rows" in table:
        # L = Ls / (1 - (f/f0)^2) through the lowest and highest rows
        high, rising = table["inductance_rows"][-1]
        inverse_square = (rising - inductance) / (rising * high ** 2 - inductance * frequency ** 2)
        if inverse_square > 0.0:
            resonance = inverse_square ** -0.5
    share = 1.0 - (frequency / resonance) ** 2 if resonance else 1.0
    ls = table["series_inductance"][1] if "series_inductance" in table else inductance * max(share, 0.3)

    # capacitances: Cp plus Cox in series with Csi load the port
    load = 1.0 + defaults["Csi/Cox"] / (1.0 + defaults["Csi/Cox"]) / defaults["Cp/Cox"]
    if "series_capacitance" in table:
        cp = table["series_capacitance"][1]
    elif "series_resonance" in table:
        cp = 1.0 / ((2.0 * np.pi * table["series_resonance"][1]) ** 2 * ls)
    elif resonance:
        cp = 1.0 / ((2.0 * np.pi * resonance) ** 2 * ls * load)
    else:
        cp = defaults["Cp/Ls"] * ls
    cox = 1.2 * table["shunt_capacitance"][1] if "shunt_capacitance" in table else cp / defaults["Cp/Cox"]
    csi = defaults["Csi/Cox"] * cox
    rsi = defaults["Rsi*Csi"] / csi

    # winding loss: Q = w Ls / Rs well below the Q peak
    if "series_resistance" in table:
        rs = 1.1 * table["series_resistance"][1]
    elif "q_rows" in table:
        frequency, quality = table["q_rows"][0]
        rs = 2.0 * np.pi * frequency * ls / quality
    else:
        # Q at its peak reaches about 0.6 w Ls / Rs, after the capacitance and substrate
        frequency, quality = table["q_peak"]
        rs = 0.6 * 2.0 * np.pi * frequency * ls / quality
    return np.array([ls, rs, cp, cox, rsi, csi])


def bounds_from(table):
    """Box bounds. In the Yue shunt, Re(Zsh) never exceeds Rsi or 1/(2 w Csi), and
    the shunt's capacitance never exceeds Cox, so the shunt figures bound Rsi,
    Csi and Cox from one side; the others get wide physical ranges around the
    branch figures or, without them, around the first guess."""
    guess = first_guess(table)
    low = guess * np.array([0.3, 0.01, 0.01, 0.01, 1e-3, 1e-3])
    high = guess * np.array([3.0, 100.0, 100.0, 100.0, 1e3, 1e3])
    if "series_inductance" in table:
        low[0], high[0] = 0.5 * table["series_inductance"][1], 2.0 * table["series_inductance"][1]
    if "series_resistance" in table:
        low[1], high[1] = 0.1 * table["series_resistance"][1], 10.0 * table["series_resistance"][1]
    if "series_capacitance" in table:
        low[2], high[2] = 0.1 * table["series_capacitance"][1], 10.0 * table["series_capacitance"][1]
    if "shunt_capacitance" in table:
        low[3], high[3] = table["shunt_capacitance"][1], 10.0 * table["shunt_capacitance"][1]
    if "shunt_resistance" in table:
        frequency, shunt_resistance = table["shunt_resistance"]
        csi_max = 1.0 / (2.0 * 2.0 * np.pi * frequency * shunt_resistance)
        low[4], high[4] = shunt_resistance, 1e3 * shunt_resistance
        low[5], high[5] = 1e-3 * csi_max, csi_max
    return low, high


def default_starts(table):
    """Fixed starting points from the table, with Rsi near each root of Re(Zsh)
    where the table has the shunt branch, else on either side of the guess."""
    low, high = bounds_from(table)
    if all(name in table for name in BRANCH):
        base = [table["series_inductance"][1], 1.1 * table["series_resistance"][1],
                table["series_capacitance"][1], 1.2 * table["shunt_capacitance"][1]]
        starts = []
        for rsi_factor in (1.5, 20.0):
            for csi_factor in (0.3, 0.7):
                starts.append(base + [rsi_factor * low[4], csi_factor * high[5]])
        return starts
    guess = first_guess(table)
    starts = []
    for rsi_factor in (1.0, 0.2, 5.0):
        for rs_factor in (1.0, 0.5):
            starts.append(guess * np.array([1.0, rs_factor, 1.0, 1.0, rsi_factor, 1.0]))
    return starts


def residuals(log_params, table, held=()):
    figures = model_figures(np.exp(log_params), table)
    relative = lambda name: figures[name] / table[name][1] - 1.0
    terms = [WEIGHT_ROW * relative("inductance")]
    if "q_peak" in table:
        terms.append(WEIGHT_ROW * relative("q_peak"))
    if "self_resonance" in table:
        terms.append(WEIGHT_ROW * relative("self_resonance"))
    if "q_peak" in table:
        terms.append(WEIGHT_PEAK_FREQUENCY * (figures["q_peak_frequency"] / table["q_peak"][0] - 1.0))
    if "series_inductance" in table:
        terms.append(WEIGHT_BRANCH * relative("series_inductance"))
    if "series_resistance" in table:
        # The winding's resistance rises with frequency (skin effect) and one
        # constant Rs must carry the loss at the Q peak, so the low-frequency
        # reading is a floor for the model, not a target.
        terms.append(WEIGHT_BRANCH * max(0.0, 1.0 - figures["series_resistance"] / table["series_resistance"][1]))
    if "series_resonance" in table:
        terms.append(WEIGHT_BRANCH * relative("series_resonance"))
    elif "series_capacitance" in table:
        terms.append(WEIGHT_BRANCH * relative("series_capacitance"))
    if "shunt_capacitance" in table:
        terms.append(WEIGHT_BRANCH * relative("shunt_capacitance"))
    if "shunt_resistance" in table:
        terms.append(WEIGHT_BRANCH * relative("shunt_resistance"))
    for key in ROWS.values():
        for (_, typed), value in zip(table.get(key, ()), figures.get(key, ())):
            terms.append(WEIGHT_ROW * (value / typed - 1.0))
    for default in held:
        terms.append(WEIGHT_DEFAULT * default_value(default, log_params))
    return np.array(terms)


def fit_model(table, starts=None, held=None):
    """Least squares in log parameters from each start; the lowest cost wins. The
    free directions are found at the first start unless given."""
    if starts is None:
        starts = default_starts(table)
    low, high = bounds_from(table)
    starts = [np.clip(np.asarray(start, dtype=float), low * (1 + 1e-9), high * (1 - 1e-9)) for start in starts]
    if held is None:
        held = held_defaults(free_directions(table, starts[0]))
    best = None
    for start in starts:
        result = least_squares(
            residuals, np.log(start), args=(table, held),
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
    errors = {"l_lf_err_pct": percent("inductance")}
    if "q_peak" in table:
        errors["q_peak_err_pct"] = percent("q_peak")
    if "self_resonance" in table:
        errors["srf_err_pct"] = percent("self_resonance")

    # worst row of each kind, the lowest inductance row included
    worst = lambda pairs: max(100.0 * abs(value / typed - 1.0) for (_, typed), value in pairs)
    if "inductance_rows" in table:
        errors["l_rows_err_pct"] = worst([(table["inductance"], figures["inductance"])]
                                         + list(zip(table["inductance_rows"], figures["inductance_rows"])))
    if "q_rows" in table:
        errors["q_rows_err_pct"] = worst(zip(table["q_rows"], figures["q_rows"]))
    return figures, errors


# ------------------------------------------------------------------------------
# SPICE model
# ------------------------------------------------------------------------------
def spice_model(params, errors, table_name, held=(), undetermined=()):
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
    if held:
        lines += ["*", f"* not determined by the table: {', '.join(undetermined)}; held by defaults"]
        for name, _, value, unit, meaning in held:
            lines.append(f"*   {name:<8} {value:<8.3g} {unit:<4} {meaning}")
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
        free = free_directions(table, default_starts(table)[0])
        held = held_defaults(free)
        undetermined = free_parameters(free)
        params, cost = fit_model(table, held=held)
        figures, errors = error_figures(params, table)
    except (FitError, ValueError, FloatingPointError) as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1

    try:
        write_atomic(output_path, spice_model(params, errors, table_path, held, undetermined))
    except OSError as error:
        print(f"fit.py: error: cannot write {output_path} ({error.strerror})", file=sys.stderr)
        return 1

    print("fitted Yue pi model, port 2 grounded")
    for name, value in zip(PARAMETERS, params):
        print(f"  {name:<5} {value:.4e} {UNIT_OF[name]}")
    print(f"  cost  {cost:.3e}")
    if held:
        print(f"not determined by the table: {', '.join(undetermined)}; held by defaults")
        for name, _, value, unit, meaning in held:
            print(f"  {name:<8} {value:<8.3g} {unit:<4} {meaning}")
    else:
        print("the table determines all six parameters")

    print("model against the table")
    for name in UNITS:
        if name in table:
            frequency, value = table[name]
            print(f"  {name:<20} {figures[name]:.4e}  table {value:.4e}  at {frequency:.3e} Hz")
    if "q_peak" in table:
        print(f"  {'q_peak_frequency':<20} {figures['q_peak_frequency']:.4e}  table {table['q_peak'][0]:.4e}")
    for quantity, key in ROWS.items():
        for (frequency, value), model in zip(table.get(key, ()), figures.get(key, ())):
            print(f"  {quantity:<20} {model:.4e}  table {value:.4e}  at {frequency:.3e} Hz")

    # figures the table leaves out
    untyped = [] if "q_peak" in table else ["q_peak", "q_peak_frequency"]
    untyped += [] if "self_resonance" in table else ["self_resonance"]
    for name in untyped:
        print(f"  {name:<20} {figures[name]:.4e}  not typed")
    for name, value in errors.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
