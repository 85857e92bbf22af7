# ---------------------------------------------------------------------------
# test_model.py  tone arithmetic, parameters file and model on known cases
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import parameters  # noqa: E402
import tones  # noqa: E402

KNOWN = ROOT / "tests/cases/model_parameters.par"
STEP = 5e-12
SPAN = 50e-9


def two_tones(first, second, amplitude, phases=(0.0, 0.0)):
    times = np.arange(round(SPAN / STEP)) * STEP
    signal = (amplitude * np.cos(2 * np.pi * first * times + phases[0])
              + amplitude * np.cos(2 * np.pi * second * times + phases[1]))
    return times, signal


# ---------------------------------------------------------------------------
# tone phasor
# ---------------------------------------------------------------------------
def test_phasor_reads_amplitude_and_phase_beside_a_second_tone():
    times = np.arange(round(SPAN / STEP)) * STEP
    signal = (0.37 * np.cos(2 * np.pi * 2.43e9 * times + 0.6)
              + 0.9 * np.cos(2 * np.pi * 2.45e9 * times - 1.1))
    value = tones.phasor(times, signal, 2.43e9)
    assert abs(value) == pytest.approx(0.37, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.6, abs=1e-9)
    assert abs(tones.phasor(times, signal, 2.45e9)) == pytest.approx(0.9, rel=1e-9)


def test_phasor_of_a_sine_lags_its_cosine_by_a_quarter_period():
    times = np.arange(round(SPAN / STEP)) * STEP
    value = tones.phasor(times, 2.0 * np.sin(2 * np.pi * 2.41e9 * times), 2.41e9)
    assert value == pytest.approx(-2.0j, abs=1e-9)


def test_phasor_refuses_a_span_of_broken_half_periods():
    times = np.arange(round(SPAN / STEP) - 7) * STEP
    with pytest.raises(ValueError):
        tones.phasor(times, np.cos(2 * np.pi * 2.43e9 * times), 2.43e9)


# ---------------------------------------------------------------------------
# intercept arithmetic
# ---------------------------------------------------------------------------
def test_cubic_intercept_closed_form():
    # peak^2 = 4/3 |a1/a3| = 1 V^2: 1 V from 100 ohm is 5 mW
    assert tones.cubic_iip3_dbm(2.0, -8.0 / 3.0) == pytest.approx(10 * math.log10(5.0), abs=1e-12)


def test_intercept_of_a_known_cubic_from_its_linear_fundamental_is_exact():
    a1, a3, amplitude = 17.0, -300.0, 0.01
    iip3 = tones.iip3_dbm(tones.dbm(amplitude), a1 * amplitude, 0.75 * a3 * amplitude ** 3)
    assert iip3 == pytest.approx(tones.cubic_iip3_dbm(a1, a3), abs=1e-9)


def test_intercept_of_a_known_cubic_through_the_phasors():
    a1, a3, amplitude = 17.0, -300.0, 1e-4
    times, signal = two_tones(2.43e9, 2.45e9, amplitude)
    output = a1 * signal + a3 * signal ** 3
    fundamental = tones.phasor(times, output, 2.43e9)
    product = tones.phasor(times, output, 2.41e9)
    assert abs(product) == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-9)
    iip3 = tones.iip3_dbm(tones.dbm(amplitude), fundamental, product)
    assert iip3 == pytest.approx(tones.cubic_iip3_dbm(a1, a3), abs=1e-3)


def test_third_order_recovers_a_known_cubic_through_a_linear_path():
    a3, amplitude, path = -300.0, 0.02, 0.8 * np.exp(-0.4j)
    times, signal = two_tones(2.43e9, 2.45e9, amplitude, phases=(0.3, -0.2))
    output = 17.0 * signal + a3 * signal ** 3
    drives = [tones.phasor(times, signal, f) for f in bench.TONES]
    products = [path * tones.phasor(times, output, f) for f in bench.PRODUCTS]
    assert bench.third_order(products, drives, [path, path]) == pytest.approx(a3, rel=1e-9)


def test_compression_point_interpolates_the_one_db_drop():
    levels = [-30.0, -20.0, -10.0, 0.0]
    gains = [20.0, 19.8, 19.4, 18.4]
    assert tones.compression_point(levels, gains) == pytest.approx(-6.0)
    with pytest.raises(ValueError):
        tones.compression_point(levels[:3], gains[:3])


def test_port_power_of_a_known_peak():
    # -30 dBm from 100 ohm: 14.14 mV peak incident
    assert tones.peak_of_dbm(-30.0) == pytest.approx(0.0141421356, rel=1e-8)
    assert tones.dbm(tones.peak_of_dbm(-12.5)) == pytest.approx(-12.5, abs=1e-12)


# ---------------------------------------------------------------------------
# parameters file, Python reader
# ---------------------------------------------------------------------------
GARBLED = [
    ("a1                     = 15.88", "a1                     = 15.88x"),
    ("a1                     = 15.88", "a1                     = nan"),
    ("a1                     = 15.88", "a1                       15.88"),
    ("a1                     = 15.88", "a1                     = 15.88 dB"),
    ("q_code4                = 7.065\n", ""),
    ("q_low_code4            = 6.836\n", ""),
    ("b3                     = -0.03426", "b3                     = -0.03426\nb3                     = -0.03426"),
    ("b3                     = -0.03426", "b3_typo                = -0.03426"),
    ("a3                     = -270.1", "a3                     = 270.1"),
    ("a3_low                 = -3.737", "a3_low                 = 3.737"),
    ("a1_low                 = 3.785", "a1_low                 = 0"),
    ("nf_est_low_db          = 6.636", "nf_est_low_db          = 21"),
    ("centre_hz_low_code7    = 2365549000", "centre_hz_low_code7    = 5365549000"),
]


def garbled(tmp_path, old, new):
    text = KNOWN.read_text()
    assert old in text
    path = tmp_path / "garbled.par"
    path.write_text(text.replace(old, new))
    return path


def test_reader_reads_the_known_file():
    values = parameters.read(KNOWN)
    assert set(values) == set(parameters.NAMES)
    assert len(parameters.NAMES) == 2 + 2 * 27
    assert values["a1"] == 15.88
    assert values["a1_low"] == 3.785
    assert values["centre_hz_code3"] == 2486911000
    assert values["centre_hz_low_code3"] == 2502811000


def test_writer_and_reader_agree(tmp_path):
    values = parameters.read(KNOWN)
    parameters.write(tmp_path / "copy.par", values, ["copy"])
    assert parameters.read(tmp_path / "copy.par") == values


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        parameters.read(tmp_path / "absent.par")


@pytest.mark.parametrize("old,new", GARBLED)
def test_reader_fails_on_a_garbled_file(tmp_path, old, new):
    with pytest.raises(ValueError):
        parameters.read(garbled(tmp_path, old, new))


# ---------------------------------------------------------------------------
# the model in Icarus
# ---------------------------------------------------------------------------
MODES = {"": 0, "_low": 1}     # suffix of the parameters' names, lg


def compile_model(tmp_path, top, parameters_):
    """Compiles the model with one of duclna_model_tb.sv's top modules."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) not on PATH"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(tmp_path / f"{top}.vvp")]
        + [word for name, value in parameters_.items() for word in ("-P", f"{top}.{name}={value}")]
        + [str(ROOT / "model/duclna_model.sv"), str(ROOT / "model/duclna_model_tb.sv")],
        capture_output=True, text=True)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip(), \
        compiled.stdout + compiled.stderr
    return tmp_path / f"{top}.vvp"


def run_model(tmp_path, parameter_file, segments, code=3, noise=False, en=1, lg=0):
    """Plays segments (settle_ns, window_ns, a1, f1, a2, f2), or with their own
    (code, en, lg) after them; returns (return code, output, samples)."""
    stimulus = tmp_path / "stimulus.txt"
    samples = tmp_path / "samples.txt"
    lines = []
    for segment in segments:
        if len(segment) == 6:
            segment = tuple(segment) + (code, en, lg)
        lines.append(" ".join(str(value) for value in segment) + "\n")
    stimulus.write_text("".join(lines))
    program = compile_model(tmp_path, "duclna_model_play", {
        "PARAMETERS": f'"{parameter_file}"', "STIMULUS": f'"{stimulus}"', "SAMPLES": f'"{samples}"',
        "NOISE": int(noise)})
    run = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True, text=True)
    data = np.loadtxt(samples, ndmin=2) if run.returncode == 0 else None
    return run.returncode, run.stdout + run.stderr, data


def segment_gain(data, index, frequency, amplitude):
    rows = data[data[:, 0] == index]
    return abs(tones.phasor(rows[:, 1], rows[:, 2], frequency)) / amplitude


@pytest.mark.parametrize("mode", MODES)
def test_model_gain_at_each_centre_is_the_chain_gain(tmp_path, mode):
    values = parameters.read(KNOWN)
    for code in (3, 6):
        centre = values[f"centre_hz{mode}_code{code}"]
        frequency = round(centre / 5e6) * 5e6
        status, output, data = run_model(tmp_path, KNOWN, [(20, 200, 1e-4, frequency, 0, frequency)], code,
                                         lg=MODES[mode])
        assert status == 0, output
        expected = (values[f"a1{mode}"] * values["b1"] * values[f"peak{mode}_code{code}"]
                    * abs(bench.band_pass(frequency, centre, values[f"q{mode}_code{code}"])))
        assert segment_gain(data, 0, frequency, 1e-4) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("mode", MODES)
def test_model_intercept_of_the_input_cubic(tmp_path, mode):
    # a1, a3 alone: buffer nearly linear, tones at the tank's centre where it is flat
    values = parameters.read(KNOWN)
    values["b3"] = -1e-9
    values.update({f"centre_hz{mode}_code{k}": 2.44e9 for k in range(8)})
    values.update({f"q{mode}_code{k}": 0.5 for k in range(8)})
    path = tmp_path / "cubic.par"
    parameters.write(path, values)
    level = tones.peak_of_dbm(-40.0)
    status, output, data = run_model(tmp_path, path, [(20, 100, level, 2.43e9, level, 2.45e9)],
                                     lg=MODES[mode])
    assert status == 0, output
    rows = data[data[:, 0] == 0]
    fundamental = tones.phasor(rows[:, 1], rows[:, 2], 2.43e9)
    product = tones.phasor(rows[:, 1], rows[:, 2], 2.41e9) / abs(bench.band_pass(2.41e9, 2.44e9, 0.5))
    fundamental /= abs(bench.band_pass(2.43e9, 2.44e9, 0.5))
    iip3 = tones.iip3_dbm(-40.0, fundamental, product)
    assert iip3 == pytest.approx(tones.cubic_iip3_dbm(values[f"a1{mode}"], values[f"a3{mode}"]), abs=0.05)


@pytest.mark.parametrize("mode", MODES)
def test_model_noise_follows_the_noise_figure(tmp_path, mode):
    # output variance = (F - 1) k T0 100 ohm (a1 b1 peak)^2 (pi/2) centre / q, one-sided density
    values = parameters.read(KNOWN)
    status, output, data = run_model(tmp_path, KNOWN, [(20, 4000, 0, 2.44e9, 0, 2.44e9)], noise=True,
                                     lg=MODES[mode])
    assert status == 0, output
    density = (10 ** (values[f"nf_est{mode}_db"] / 10) - 1) * 1.380649e-23 * 290 * 100
    gain = values[f"a1{mode}"] * values["b1"] * values[f"peak{mode}_code3"]
    expected = density * gain ** 2 * math.pi / 2 * values[f"centre_hz{mode}_code3"] / values[f"q{mode}_code3"]
    assert np.var(data[:, 2]) == pytest.approx(expected, rel=0.15)


def test_model_runs_the_known_file(tmp_path):
    status, output, _ = run_model(tmp_path, KNOWN, [(0, 1, 0, 2.44e9, 0, 2.44e9)])
    assert status == 0, output


def test_model_off_from_time_zero_then_on_after_its_wake_delay(tmp_path):
    # en low from time zero: zero from the first sample; en high from time zero: on at once
    level = 1e-3
    status, output, data = run_model(tmp_path, KNOWN, [(0, 200, level, 2.44e9, 0, 2.44e9, 3, 0, 0)])
    assert status == 0, output
    assert not data[:, 2].any()
    status, output, data = run_model(tmp_path, KNOWN, [(0, 20, level, 2.44e9, 0, 2.44e9, 3, 1, 0)])
    assert status == 0, output
    assert abs(data[50:, 2]).max() > 0.1 * level


@pytest.mark.parametrize("levels", [("x", "0"), ("z", "0"), ("1", "x"), ("1", "z")], ids="_".join)
def test_model_holds_zero_on_an_unknown_level(tmp_path, levels):
    # on and settled, then en or lg unknown: zero from the next sample
    level = 1e-3
    segments = [(0, 20, level, 2.44e9, 0, 2.44e9, 3, 1, 0), (0, 100, level, 2.44e9, 0, 2.44e9, 3, *levels)]
    status, output, data = run_model(tmp_path, KNOWN, segments)
    assert status == 0, output
    assert abs(data[data[:, 0] == 0][:, 2]).max() > 0.1 * level
    assert not data[data[:, 0] == 1][1:, 2].any()


def test_player_stops_on_a_level_that_is_not_one(tmp_path):
    status, output, _ = run_model(tmp_path, KNOWN, [(0, 1, 0, 2.44e9, 0, 2.44e9, 3, 2, 0)])
    assert status != 0 and "a level is 0, 1, x or z" in output


@pytest.mark.parametrize("code", (3, 6))
def test_self_checking_testbench_passes(tmp_path, code):
    # duclna_model_tb: both modes' gain, power-down and wake-up, unknown en, lg and trim code
    program = compile_model(tmp_path, "duclna_model_tb", {"PARAMETERS": f'"{KNOWN}"', "CODE": code})
    run = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "duclna_model_tb: PASS" in output and "FAIL" not in output, output


def test_model_stops_on_a_missing_file(tmp_path):
    status, output, _ = run_model(tmp_path, tmp_path / "absent.par", [(0, 1, 0, 2.44e9, 0, 2.44e9)])
    assert status != 0 and "cannot open parameters file" in output


@pytest.mark.parametrize("old,new", GARBLED)
def test_model_stops_on_a_garbled_file(tmp_path, old, new):
    path = garbled(tmp_path, old, new)
    status, output, _ = run_model(tmp_path, path, [(0, 1, 0, 2.44e9, 0, 2.44e9)])
    assert status != 0 and "duclna_model:" in output
