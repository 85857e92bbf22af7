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
    ("a1                 = 17.09", "a1                 = 17.09x"),
    ("a1                 = 17.09", "a1                 = nan"),
    ("a1                 = 17.09", "a1                   17.09"),
    ("a1                 = 17.09", "a1                 = 17.09 dB"),
    ("q_code4            = 7.636\n", ""),
    ("b3                 = -0.04634", "b3                 = -0.04634\nb3                 = -0.04634"),
    ("b3                 = -0.04634", "b3_typo            = -0.04634"),
    ("a3                 = -308.5", "a3                 = 308.5"),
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
    assert values["a1"] == 17.09
    assert values["centre_hz_code3"] == 2445472000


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
def run_model(tmp_path, parameter_file, segments, code=3, noise=False):
    """Compiles and runs the model's bench; returns (return code, output, samples)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) not on PATH"
    stimulus = tmp_path / "stimulus.txt"
    samples = tmp_path / "samples.txt"
    stimulus.write_text("".join(" ".join(str(value) for value in segment) + "\n" for segment in segments))
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "model.vvp"),
         "-P", f'duclna_model_tb.PARAMETERS="{parameter_file}"',
         "-P", f'duclna_model_tb.STIMULUS="{stimulus}"',
         "-P", f'duclna_model_tb.SAMPLES="{samples}"',
         "-P", f"duclna_model_tb.CODE={code}",
         "-P", f"duclna_model_tb.NOISE={int(noise)}",
         str(ROOT / "model/duclna_model.sv"), str(ROOT / "model/duclna_model_tb.sv")],
        capture_output=True, text=True)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip(), \
        compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp")], cwd=tmp_path,
                         capture_output=True, text=True)
    data = np.loadtxt(samples, ndmin=2) if run.returncode == 0 else None
    return run.returncode, run.stdout + run.stderr, data


def segment_gain(data, index, frequency, amplitude):
    rows = data[data[:, 0] == index]
    return abs(tones.phasor(rows[:, 1], rows[:, 2], frequency)) / amplitude


def test_model_gain_at_each_centre_is_the_chain_gain(tmp_path):
    values = parameters.read(KNOWN)
    for code in (3, 6):
        centre = values[f"centre_hz_code{code}"]
        frequency = round(centre / 5e6) * 5e6
        status, output, data = run_model(tmp_path, KNOWN, [(20, 200, 1e-4, frequency, 0, frequency)], code)
        assert status == 0, output
        expected = (values["a1"] * values["b1"] * values[f"peak_code{code}"]
                    * abs(bench.band_pass(frequency, centre, values[f"q_code{code}"])))
        assert segment_gain(data, 0, frequency, 1e-4) == pytest.approx(expected, rel=2e-3)


def test_model_intercept_of_the_input_cubic(tmp_path):
    # a1, a3 alone: buffer nearly linear, tones at the tank's centre where it is flat
    values = parameters.read(KNOWN)
    values["b3"] = -1e-9
    values.update({f"centre_hz_code{k}": 2.44e9 for k in range(8)})
    values.update({f"q_code{k}": 0.5 for k in range(8)})
    path = tmp_path / "cubic.par"
    parameters.write(path, values)
    level = tones.peak_of_dbm(-40.0)
    status, output, data = run_model(tmp_path, path, [(20, 100, level, 2.43e9, level, 2.45e9)])
    assert status == 0, output
    rows = data[data[:, 0] == 0]
    fundamental = tones.phasor(rows[:, 1], rows[:, 2], 2.43e9)
    product = tones.phasor(rows[:, 1], rows[:, 2], 2.41e9) / abs(bench.band_pass(2.41e9, 2.44e9, 0.5))
    fundamental /= abs(bench.band_pass(2.43e9, 2.44e9, 0.5))
    iip3 = tones.iip3_dbm(-40.0, fundamental, product)
    assert iip3 == pytest.approx(tones.cubic_iip3_dbm(values["a1"], values["a3"]), abs=0.05)


def test_model_noise_follows_the_noise_figure(tmp_path):
    # output variance = (F - 1) k T0 100 ohm (a1 b1 peak)^2 (pi/2) centre / q, one-sided density
    values = parameters.read(KNOWN)
    status, output, data = run_model(tmp_path, KNOWN, [(20, 4000, 0, 2.44e9, 0, 2.44e9)], noise=True)
    assert status == 0, output
    density = (10 ** (values["nf_est_db"] / 10) - 1) * 1.380649e-23 * 290 * 100
    gain = values["a1"] * values["b1"] * values["peak_code3"]
    expected = density * gain ** 2 * math.pi / 2 * values["centre_hz_code3"] / values["q_code3"]
    assert np.var(data[:, 2]) == pytest.approx(expected, rel=0.15)


def test_model_runs_the_known_file(tmp_path):
    status, output, _ = run_model(tmp_path, KNOWN, [(0, 1, 0, 2.44e9, 0, 2.44e9)])
    assert status == 0, output


def test_model_stops_on_a_missing_file(tmp_path):
    status, output, _ = run_model(tmp_path, tmp_path / "absent.par", [(0, 1, 0, 2.44e9, 0, 2.44e9)])
    assert status != 0 and "cannot open parameters file" in output


@pytest.mark.parametrize("old,new", GARBLED)
def test_model_stops_on_a_garbled_file(tmp_path, old, new):
    path = garbled(tmp_path, old, new)
    status, output, _ = run_model(tmp_path, path, [(0, 1, 0, 2.44e9, 0, 2.44e9)])
    assert status != 0 and "duclna_model:" in output
