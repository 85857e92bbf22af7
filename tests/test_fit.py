# ---------------------------------------------------------------------------
# test_fit.py  inductor fitter and inductor SPICE models
# ---------------------------------------------------------------------------
import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FITTER = ROOT / "inductor" / "fit.py"
TABLE = ROOT / "inductor" / "ind2xm1.csv"
LOAD_MODEL = ROOT / "models" / "load_inductor.spice"
SERIES_MODELS = ROOT / "models" / "series_inductors.spice"
NO_FREQUENCY = ROOT / "tests" / "cases" / "ind2xm1_no_frequency.csv"
NOTABLE = ROOT / "tests" / "cases" / "ind_notable.csv"
ROWS = ROOT / "tests" / "cases" / "ind_rows.csv"
NO_INDUCTANCE = ROOT / "tests" / "cases" / "ind_no_inductance.csv"
NO_Q = ROOT / "tests" / "cases" / "ind_no_q.csv"
Q_SIGN_FAULT = ROOT / "tests" / "faults" / "fit_q_sign.patch"

spec = importlib.util.spec_from_file_location("fit", FITTER)
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

TWO_PI = 2.0 * math.pi


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def run_fitter(script, table, output):
    return subprocess.run(
        [sys.executable, str(script), str(table), str(output)],
        cwd=ROOT, capture_output=True, text=True,
    )


def printed_figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def model_parameters(path):
    text = Path(path).read_text()
    return np.array([float(re.search(rf"^\*\s+{name}\s+(\S+)", text, re.M).group(1))
                     for name in fit.PARAMETERS])


def run_ngspice(folder, deck):
    path = Path(folder) / "check.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def existing_output(folder):
    output = Path(folder) / "load_inductor.spice"
    output.write_text("* previous model\n")
    return output, output.read_bytes(), output.stat().st_mtime_ns


def assert_untouched(output, content, mtime):
    assert output.read_bytes() == content
    assert output.stat().st_mtime_ns == mtime
    assert sorted(p.name for p in output.parent.iterdir() if p.name.startswith(".load_inductor")) == []


def differential(frequency, params):
    """Impedance between p and n: Cp whole, each end's shunt in series."""
    return 1.0 / (fit.series_admittance(frequency, params) + fit.shunt_admittance(frequency, params) / 2)


# ------------------------------------------------------------------------------
# Figures of a model with known answers
# ------------------------------------------------------------------------------
def test_series_rl_has_q_of_omega_l_over_r():
    params = [5e-9, 5.0, 1e-21, 1e-21, 1.0, 1e-21]
    assert fit.quality_factor(1e9, params) == pytest.approx(TWO_PI * 1e9 * 5e-9 / 5.0, rel=1e-6)
    assert fit.equivalent_inductance(1e9, params) == pytest.approx(5e-9, rel=1e-6)


def test_lc_resonates_at_one_over_root_lc():
    params = [5e-9, 1.0, 100e-15, 1e-21, 1.0, 1e-21]
    expected = 1.0 / (TWO_PI * math.sqrt(5e-9 * 100e-15))
    assert fit.self_resonance(params) == pytest.approx(expected, rel=1e-4)
    assert fit.series_resonance(params) == pytest.approx(expected, rel=1e-4)


def test_q_peak_of_series_rl_with_shunt_capacitance():
    # For R + jwL in parallel with C, Q = (wL/R)(1 - w^2 LC) - wRC, whose peak
    # lies at w^2 = (1 - R^2 C/L) / (3 LC).
    inductance, resistance, capacitance = 5e-9, 5.0, 100e-15
    params = [inductance, resistance, capacitance, 1e-21, 1.0, 1e-21]
    omega = math.sqrt((1.0 - resistance ** 2 * capacitance / inductance) / (3.0 * inductance * capacitance))
    expected = (omega * inductance / resistance) * (1.0 - omega ** 2 * inductance * capacitance) \
        - omega * resistance * capacitance
    peak, peak_frequency = fit.q_peak(params)
    assert peak_frequency == pytest.approx(omega / TWO_PI, rel=1e-5)
    assert peak == pytest.approx(expected, rel=1e-6)


# ------------------------------------------------------------------------------
# Recovery of known models from the same sparse points
# ------------------------------------------------------------------------------
KNOWN_MODELS = {
    "near_measured": [4.97e-9, 4.4, 60e-15, 81e-15, 480.0, 108e-15],
    "lossier_substrate": [4.8e-9, 4.0, 52e-15, 95e-15, 600.0, 110e-15],
    "low_substrate_resistance": [5.2e-9, 3.5, 45e-15, 70e-15, 120.0, 150e-15],
    "lowest_substrate_resistance": [5.0e-9, 5.0, 60e-15, 120e-15, 60.0, 60e-15],
}

START_SCALES = {
    "fixed": [1.0] * 6,
    "all_low": [0.7] * 6,
    "all_high": [1.4] * 6,
    "mixed": [1.3, 0.8, 1.5, 0.9, 1.0, 1.0],
    "mixed_reverse": [0.8, 1.5, 0.7, 1.4, 1.0, 1.0],
}


def known_table(known):
    measured = fit.read_table(TABLE)
    return fit.figures_to_table(fit.model_figures(known, measured), measured)


@pytest.mark.parametrize("name", sorted(KNOWN_MODELS))
def test_fit_recovers_known_model_from_several_starts(name):
    known = np.array(KNOWN_MODELS[name])
    table = known_table(known)
    for scale_name, scale in START_SCALES.items():
        starts = [np.array(start) * scale for start in fit.default_starts(table)]
        params, _ = fit.fit_model(table, starts)
        assert np.allclose(params / known, 1.0, atol=0.02), (scale_name, params / known)


@pytest.mark.parametrize("name", sorted(KNOWN_MODELS))
def test_single_start_that_misses_costs_more(name):
    # A lone start can settle in a second minimum; its cost must stand far above
    # the exact fit's, so that the lowest cost over the fixed starts is the model.
    known = np.array(KNOWN_MODELS[name])
    table = known_table(known)
    starts = fit.default_starts(table) + [
        [6e-9, 8.0, 100e-15, 150e-15, 100.0, 50e-15],
        [4e-9, 3.0, 30e-15, 100e-15, 3000.0, 150e-15],
    ]
    for start in starts:
        params, cost = fit.fit_model(table, [start])
        if not np.allclose(params / known, 1.0, atol=0.02):
            assert cost > 1e-6, (start, params / known, cost)


def test_high_substrate_resistance_is_bounded_not_pinned():
    # With Rsi at 2 kohm the substrate barely shows in the figures: the fit keeps
    # the series branch and what the tank sees, but Cox, Rsi, Csi move by tens of percent.
    known = np.array([5e-9, 4.0, 55e-15, 78e-15, 2000.0, 90e-15])
    table = known_table(known)
    params, cost = fit.fit_model(table)
    assert cost < 1e-6
    assert np.allclose(params[:3] / known[:3], 1.0, atol=0.01)
    for frequency in (2.40e9, 2.44e9, 2.48e9):
        assert differential(frequency, params) == pytest.approx(differential(frequency, known), rel=1e-3)


# ------------------------------------------------------------------------------
# Short tables
# ------------------------------------------------------------------------------
BAND_HZ = (2.40e9, 2.44e9, 2.48e9)
L_ROWS_HZ = (0.5e9, 1.0e9, 2.0e9, 3.0e9)
Q_ROWS_HZ = (1.0e9, 2.0e9, 2.4e9, 3.0e9)


def notable_table(known):
    """A known model's own L at 1 GHz, peak Q with its frequency, and self-resonance."""
    figures = fit.model_figures(known, {"inductance": (1.0e9, None)})
    return {
        "inductance": (1.0e9, figures["inductance"]),
        "q_peak": (figures["q_peak_frequency"], figures["q_peak"]),
        "self_resonance": (figures["self_resonance"], figures["self_resonance"]),
    }


def rows_table(known):
    """A known model's own L and Q at a few frequencies."""
    inductance = [(frequency, float(fit.equivalent_inductance(frequency, known))) for frequency in L_ROWS_HZ]
    return {
        "inductance": inductance[0],
        "inductance_rows": tuple(inductance[1:]),
        "q_rows": tuple((frequency, float(fit.quality_factor(frequency, known))) for frequency in Q_ROWS_HZ),
    }


@pytest.mark.parametrize("name", sorted(KNOWN_MODELS))
def test_notable_values_alone_give_those_values_within_5_percent(name):
    known = np.array(KNOWN_MODELS[name])
    table = notable_table(known)
    # four figures for six parameters
    held = fit.held_defaults(fit.free_directions(table, fit.default_starts(table)[0]))
    assert len(held) == 2
    params, _ = fit.fit_model(table, held=held)
    _, errors = fit.error_figures(params, table)
    assert set(errors) == {"l_lf_err_pct", "q_peak_err_pct", "srf_err_pct"}
    assert max(errors.values()) < 5.0, errors


@pytest.mark.parametrize("name", sorted(KNOWN_MODELS))
def test_l_and_q_rows_give_that_l_and_q_within_2_percent(name):
    known = np.array(KNOWN_MODELS[name])
    params, _ = fit.fit_model(rows_table(known))
    for frequency in L_ROWS_HZ + BAND_HZ:
        assert fit.equivalent_inductance(frequency, params) == \
            pytest.approx(fit.equivalent_inductance(frequency, known), rel=0.02)
    for frequency in Q_ROWS_HZ + BAND_HZ:
        assert fit.quality_factor(frequency, params) == pytest.approx(fit.quality_factor(frequency, known), rel=0.02)


SPLIT_MISS = pytest.mark.xfail(strict=True, reason=(
    "Y11 with port 2 grounded never splits the capacitance between Cp and the substrate path, "
    "and the Csi/Cox default stands far from this model's; the differential load sees Cp whole "
    "and each shunt halved, so it misses by 1.4% (low) and 4% (lowest substrate resistance)"))


@pytest.mark.parametrize("name", [
    "near_measured",
    "lossier_substrate",
    pytest.param("low_substrate_resistance", marks=SPLIT_MISS),
    pytest.param("lowest_substrate_resistance", marks=SPLIT_MISS),
])
def test_notable_values_place_the_differential_load_within_1_percent(name):
    # 1% of the load's impedance moves the tank by about 0.5%, 12 MHz, a
    # seventh of the band.
    known = np.array(KNOWN_MODELS[name])
    params, _ = fit.fit_model(notable_table(known))
    for frequency in BAND_HZ:
        assert differential(frequency, params) == pytest.approx(differential(frequency, known), rel=0.01)


def fit_table(table, output, names):
    """Runs the fitter on table, which must pass and print exactly the figures names."""
    result = run_fitter(FITTER, table, output)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert set(figures) == names
    return result, figures


def test_notable_table_through_the_fitter(tmp_path):
    output = tmp_path / "load_inductor.spice"
    result, figures = fit_table(NOTABLE, output, {"l_lf_err_pct", "q_peak_err_pct", "srf_err_pct"})
    assert max(figures.values()) < 5.0, figures
    assert "not determined by the table: Rsi, Csi; held by defaults" in result.stdout
    assert "* not determined by the table: Rsi, Csi; held by defaults" in output.read_text()

    # against the known model the table was written from
    known = np.array(KNOWN_MODELS["lossier_substrate"])
    fitted = model_parameters(output)
    assert fit.equivalent_inductance(1.0e9, fitted) == pytest.approx(fit.equivalent_inductance(1.0e9, known), rel=0.05)
    assert fit.q_peak(fitted)[0] == pytest.approx(fit.q_peak(known)[0], rel=0.05)
    assert fit.self_resonance(fitted) == pytest.approx(fit.self_resonance(known), rel=0.05)


def test_rows_table_through_the_fitter(tmp_path):
    output = tmp_path / "load_inductor.spice"
    result, figures = fit_table(ROWS, output, {"l_lf_err_pct", "l_rows_err_pct", "q_rows_err_pct"})
    assert max(figures.values()) < 2.0, figures

    # every row listed against the model
    listed = re.findall(r"^\s+(inductance|q)\s+(\S+)\s+table\s+(\S+)\s+at\s+(\S+) Hz$", result.stdout, re.M)
    assert [quantity for quantity, *_ in listed] == ["inductance"] * 4 + ["q"] * 5
    for _, model, typed, _ in listed:
        assert float(model) == pytest.approx(float(typed), rel=0.02)


def test_full_table_leaves_no_direction_free(tmp_path):
    table = fit.read_table(TABLE)
    for start in fit.default_starts(table):
        assert fit.free_directions(table, start).shape[0] == 0
    result = run_fitter(FITTER, TABLE, tmp_path / "load_inductor.spice")
    assert result.returncode == 0, result.stderr
    assert "the table determines all six parameters" in result.stdout
    assert "not determined" not in (tmp_path / "load_inductor.spice").read_text()


# ------------------------------------------------------------------------------
# Committed model
# ------------------------------------------------------------------------------
def test_committed_model_is_what_the_fitter_writes(tmp_path):
    result = run_fitter(FITTER, TABLE, tmp_path / "load_inductor.spice")
    assert result.returncode == 0, result.stderr
    assert set(printed_figures(result.stdout)) == {"l_lf_err_pct", "q_peak_err_pct", "srf_err_pct"}
    fresh = model_parameters(tmp_path / "load_inductor.spice")
    committed = model_parameters(LOAD_MODEL)
    assert np.allclose(committed / fresh, 1.0, atol=1e-4)
    head = LOAD_MODEL.read_text().splitlines()[:4]
    assert any("generated by inductor/fit.py" in line and "never edit by hand" in line for line in head)


@pytest.mark.parametrize("coupling", [0.6, 0.3])
def test_load_between_p_and_n_is_the_fitted_pi_model(tmp_path, coupling):
    params = model_parameters(LOAD_MODEL)
    deck = f"""load inductor against the pi model
.include {LOAD_MODEL}
xload p 0 ct load_inductor k={coupling}
iin 0 p dc 0 ac 1
.control
set num_threads=1
ac lin 3 1e9 5e9
wrdata {tmp_path / 'z11.txt'} v(p)
.endc
.end
"""
    run_ngspice(tmp_path, deck)
    rows = np.loadtxt(tmp_path / "z11.txt")
    for frequency, real, imaginary in rows:
        expected = 1.0 / fit.y11(frequency, params)
        assert complex(real, imaginary) == pytest.approx(expected, rel=1e-4)


# ------------------------------------------------------------------------------
# Planted fault: swapped sign in Q
# ------------------------------------------------------------------------------
def test_swapped_q_sign_makes_the_fit_fail(tmp_path):
    # The patched copy computes Q = +Im(Y11)/Re(Y11), negative below self-resonance
    # for any passive model, so the fitter must exit non-zero and write nothing.
    copy = tmp_path / "copy"
    (copy / "inductor").mkdir(parents=True)
    shutil.copy(FITTER, copy / "inductor" / "fit.py")

    output, content, mtime = existing_output(tmp_path)
    clean = run_fitter(copy / "inductor" / "fit.py", TABLE, tmp_path / "clean.spice")
    assert clean.returncode == 0, clean.stderr

    patched = subprocess.run(["patch", "-p1", "-i", str(Q_SIGN_FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "return y.imag / y.real" in (copy / "inductor" / "fit.py").read_text()

    result = run_fitter(copy / "inductor" / "fit.py", TABLE, output)
    assert result.returncode != 0
    assert "no positive Q peak" in result.stderr
    assert printed_figures(result.stdout) == {}
    assert_untouched(output, content, mtime)


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------
def test_missing_frequency_column_fails_and_keeps_the_old_model(tmp_path):
    output, content, mtime = existing_output(tmp_path)
    result = run_fitter(FITTER, NO_FREQUENCY, output)
    assert result.returncode != 0
    assert "frequency_hz" in result.stderr
    assert_untouched(output, content, mtime)


GARBLES = {
    "value_not_a_number": (TABLE, "inductance,1.0e9,5.1e-9,", "inductance,1.0e9,5.1 nH,", "not a number"),
    "negative_frequency": (TABLE, "q_peak,2.80e9,", "q_peak,-2.80e9,", "positive"),
    "wrong_unit": (TABLE, "41.21,ohm,", "41.21,kohm,", "unit of shunt_resistance"),
    "resonance_off_its_frequency": (TABLE, "self_resonance,6.84e9,6.84e9", "self_resonance,6.84e9,6.48e9", "differ"),
    "row_missing": (TABLE, "q_peak,2.80e9,11.2,1,4.3.1.2,peak of -Im(Y11)/Re(Y11) and its frequency\n", "", "q_peak"),
    "row_twice": (TABLE, "series_resonance,", "series_resistance,", "twice"),
    "extra_field": (TABLE, "inductance,1.0e9,5.1e-9,H,", "inductance,1.0e9,5.1e-9,H,nH,", "wrong number of fields"),
    "short_row": (TABLE, "shunt_resistance,10.0e9,41.21,ohm,4.2.1 Parallel Branch,Re(1/(Y11+Y12)) at high frequency",
                  "shunt_resistance,10.0e9,41.21", "wrong number of fields"),
}


@pytest.mark.parametrize("table, message", [
    (NO_INDUCTANCE, "no inductance row"),
    (NO_Q, "no Q; the fit needs a q_peak row or a q row"),
], ids=["no_inductance", "no_q"])
def test_table_without_inductance_or_q_fails_and_writes_nothing(tmp_path, table, message):
    output, content, mtime = existing_output(tmp_path)
    result = run_fitter(FITTER, table, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert printed_figures(result.stdout) == {}
    assert_untouched(output, content, mtime)

    fresh = tmp_path / "fresh.spice"
    result = run_fitter(FITTER, table, fresh)
    assert result.returncode != 0
    assert sorted(p.name for p in tmp_path.iterdir()) == ["load_inductor.spice"]


SHORT_GARBLES = {
    "q_not_a_number": (ROWS, "q,2.4e9,13.47,", "q,2.4e9,13.4.7,", "not a number"),
    "q_negative": (ROWS, "q,1.0e9,6.204,", "q,1.0e9,-6.204,", "positive"),
    "q_in_ohm": (ROWS, "q,3.0e9,15.65,1,", "q,3.0e9,15.65,ohm,", "unit of q"),
    "inductance_twice_at_one_frequency": (ROWS, "inductance,3.0e9,", "inductance,2.0e9,", "appears twice at"),
    "q_peak_above_self_resonance": (NOTABLE, "self_resonance,7.109e9,7.109e9", "self_resonance,2.109e9,2.109e9",
                                    "above the self-resonance"),
}


@pytest.mark.parametrize("name", sorted(GARBLES) + sorted(SHORT_GARBLES))
def test_garbled_table_fails_and_keeps_the_old_model(tmp_path, name):
    source, old, new, message = {**GARBLES, **SHORT_GARBLES}[name]
    text = source.read_text()
    assert old in text
    table = tmp_path / "garbled.csv"
    table.write_text(text.replace(old, new, 1))
    output, content, mtime = existing_output(tmp_path)
    result = run_fitter(FITTER, table, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert_untouched(output, content, mtime)


# ------------------------------------------------------------------------------
# Temperature coefficient of the series resistances
# ------------------------------------------------------------------------------
def test_series_resistances_rise_by_1_30_from_27_to_105_c(tmp_path):
    deck = f"""inductor resistance at 27 and 105 C
.include {LOAD_MODEL}
.include {SERIES_MODELS}
xload p 0 ct load_inductor
xgate g 0 gate_inductor
xsource s 0 source_inductor
xsource_tuned t 0 source_inductor l=1.2n
ip 0 p 1
ig 0 g 1
is 0 s 1
it 0 t 1
.control
set num_threads=1
option temp=27
op
print v(p) v(g) v(s) v(t)
option temp=105
op
print v(p) v(g) v(s) v(t)
.endc
.end
"""
    stdout = run_ngspice(tmp_path, deck)
    values = {}
    for node, value in re.findall(r"^v\((\w)\) = (\S+)$", stdout, re.M):
        values.setdefault(node, []).append(float(value))
    assert all(len(pair) == 2 for pair in values.values()) and len(values) == 4, stdout

    rs = model_parameters(LOAD_MODEL)[1]
    expected_27 = {"p": rs, "g": TWO_PI * 2.44e9 * 6.8e-9 / 10,
                   "s": TWO_PI * 2.44e9 * 0.75e-9 / 10, "t": TWO_PI * 2.44e9 * 1.2e-9 / 10}
    ratio_expected = 1.0 + 3.8e-3 * (105 - 27)
    for node, (cold, hot) in values.items():
        assert cold == pytest.approx(expected_27[node], rel=1e-5)
        assert hot / cold == pytest.approx(ratio_expected, rel=1e-5)
        assert round(hot / cold, 2) == 1.30
