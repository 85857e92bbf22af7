# ---------------------------------------------------------------------------
# test_rf.py  known answers for the RF measurements
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import rf  # noqa: E402

NAMES = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]


def s_from_y(y, z0=50.0):
    """S of an admittance matrix [nf, n, n], every port at z0."""
    unit = np.eye(y.shape[-1])
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def probe_network(freq):
    """Admittances of tests/cases/rf_probe_4port.sp: 4-port and both half circuits."""
    line, across, gm = 1 / 20, 1 / 200, 10e-3
    cap = 2j * np.pi * freq * 1e-12
    full = np.zeros((len(freq), 4, 4), complex)
    for near, far in ((0, 2), (1, 3)):
        full[:, near, near] += line
        full[:, far, far] += line + cap
        full[:, near, far] -= line
        full[:, far, near] -= line
    full[:, 0, 0] += across
    full[:, 1, 1] += across
    full[:, 0, 1] -= across
    full[:, 1, 0] -= across
    # gm (v1 - v2) into out_p, gm (v2 - v1) into out_n
    full[:, 2, 0] -= gm
    full[:, 2, 1] += gm
    full[:, 3, 1] -= gm
    full[:, 3, 0] += gm
    half = np.zeros((len(freq), 2, 2), complex)
    half[:, 0, 0], half[:, 0, 1], half[:, 1, 0], half[:, 1, 1] = line, -line, -line, line + cap
    differential = half.copy()
    differential[:, 0, 0] += 2 * across
    differential[:, 1, 0] -= 2 * gm
    return full, differential, half


def pair_of(s2, crossed=False):
    """4-port of two identical uncoupled 2-ports, in_p to out_p (or out_n if crossed)."""
    s4 = np.zeros((len(s2), 4, 4), complex)
    for near, far in (((0, 3), (1, 2)) if crossed else ((0, 2), (1, 3))):
        s4[:, near, near], s4[:, near, far] = s2[:, 0, 0], s2[:, 0, 1]
        s4[:, far, near], s4[:, far, far] = s2[:, 1, 0], s2[:, 1, 1]
    return s4


def write_wrdata(path, freq, s4):
    with open(path, "w") as handle:
        for point, f in enumerate(freq):
            words = []
            for value in s4[point].reshape(16):
                words += [f"{f: .8e}", f"{value.real: .8e}", f"{value.imag: .8e}"]
            handle.write(" ".join(words) + " \n")


def ngspice(deck, folder):
    shutil.copy(CASES / deck, folder)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


# mixed mode and stability

def test_attenuator_rollett_closed_form():
    a = 10 ** (-3 / 20)
    s2 = np.array([[[0, a], [a, 0]]] * 3, complex)
    k, delta = rf.rollett(s2)
    assert np.allclose(k, (1 + a ** 4) / (2 * a ** 2)) and np.allclose(delta, a ** 2)
    assert abs(k[0] - 1.2482) < 1e-4


def test_identical_lines_give_single_ended_s_in_both_modes():
    generator = np.random.default_rng(7)
    s2 = generator.normal(size=(3, 2, 2)) * 0.4 + 1j * generator.normal(size=(3, 2, 2)) * 0.4
    sdd, scc = rf.mixed_mode(pair_of(s2))
    sdc, scd = rf.mode_conversion(pair_of(s2))
    assert np.allclose(sdd, s2) and np.allclose(scc, s2)
    assert np.allclose(sdc, 0) and np.allclose(scd, 0)
    # crossed outputs invert differential transmission only
    sdd, scc = rf.mixed_mode(pair_of(s2, crossed=True))
    assert np.allclose(sdd[:, 1, 0], -s2[:, 1, 0]) and np.allclose(scc[:, 1, 0], s2[:, 1, 0])
    assert np.allclose(sdd[:, 0, 0], s2[:, 0, 0])


def test_differential_only_network_splits_into_half_circuits():
    # shunt and gain act on the differential mode only: dd and cc differ,
    # and a swap of ports 1 and 2 would flip Sdd21
    freq = np.array([1e9, 5e9])
    full, differential, common = probe_network(freq)
    sdd, scc = rf.mixed_mode(s_from_y(full))
    assert np.allclose(sdd, s_from_y(differential)) and np.allclose(scc, s_from_y(common))
    assert not np.allclose(sdd, scc, atol=0.05)


# noise figure

def test_noise_figure_known_answer_and_slips():
    inoise = math.sqrt(4 * rf.BOLTZMANN * 290 * 100)
    assert abs(rf.noise_figure_db(inoise) - 3.0103) < 0.01
    # referred to Vs/2 instead of Vs: a true 3.01 dB reads 0.97 dB
    assert abs(rf.noise_figure_db(inoise / 2) - 0.969) < 0.01
    # 50 ohm per side taken as the source: reads 4.77 dB
    assert abs(rf.noise_figure_db(inoise, r_source=50.0) - 4.771) < 0.01


def test_noise_known_answer_through_ngspice(tmp_path):
    ngspice("rf_noise_source.sp", tmp_path)
    freq, inoise = rf.read_wrdata(tmp_path / "rf_noise_source.dat", 1, complex_values=False)
    assert abs(rf.nf_max_db(freq, inoise[:, 0]) - 3.0103) < 0.01


# worst-case pickers

@pytest.mark.parametrize("order", [1, -1])
def test_pickers_find_either_end(order):
    freq = np.linspace(2.40e9, 2.48e9, 5)
    assert rf.band_max(freq, np.array([5, 1, 2, 3, 4])[::order], 2.40e9, 2.48e9) == 5
    assert rf.band_min(freq, np.array([1, 5, 4, 3, 2])[::order], 2.40e9, 2.48e9) == 1
    # band ends between grid points: interpolated
    offgrid = np.arange(2.39e9, 2.50e9, 0.02e9)
    values = order * offgrid / 1e9
    assert abs(rf.band_max(offgrid, values, 2.40e9, 2.48e9) - max(2.40 * order, 2.48 * order)) < 1e-9
    assert abs(rf.band_min(offgrid, values, 2.40e9, 2.48e9) - min(2.40 * order, 2.48 * order)) < 1e-9


@pytest.mark.parametrize("low, high", [(2.40e9, 2.47e9), (2.41e9, 2.48e9)])
def test_pickers_refuse_uncovered_band(low, high):
    freq = np.linspace(low, high, 5)
    with pytest.raises(rf.MeasurementError):
        rf.band_max(freq, np.ones(5), 2.40e9, 2.48e9)


# wrdata reader

def test_reader_on_ngspice_output_matches_network(tmp_path):
    freq, values = rf.read_wrdata(CASES / "rf_probe_4port.dat", 16)
    assert np.allclose(freq, np.linspace(1e9, 9e9, 5))
    full, _, _ = probe_network(freq)
    assert np.allclose(values.reshape(5, 4, 4), s_from_y(full), rtol=1e-6, atol=1e-8)
    # with the names header of wr_vecnames
    header = " ".join(word for name in NAMES for word in ("frequency", name, name))
    named = tmp_path / "named.dat"
    named.write_text(header + "\n" + (CASES / "rf_probe_4port.dat").read_text())
    assert np.array_equal(rf.read_wrdata(named, 16, names=NAMES)[1], values)


def test_ngspice_still_writes_that_format(tmp_path):
    ngspice("rf_probe_4port.sp", tmp_path)
    fresh = rf.read_wrdata(tmp_path / "rf_probe_4port.dat", 16)
    kept = rf.read_wrdata(CASES / "rf_probe_4port.dat", 16)
    assert np.allclose(fresh[0], kept[0]) and np.allclose(fresh[1], kept[1])


def spoil(text, how):
    lines = text.splitlines()
    words = lines[2].split()
    if how == "garbled":
        words[4] = "1.2.3e+00"
    elif how == "short":
        words = words[:-1]
    elif how == "nan":
        words[4] = "nan"
    elif how == "scale":
        words[3] = "1.5e9"
    elif how == "header":
        lines.insert(0, " ".join(["frequency"] + ["S_1_1"] * 47))
        return "\n".join(lines) + "\n"
    lines[2] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["missing", "empty", "garbled", "short", "nan", "scale", "header",
                                 "count"])
def test_reader_refuses_bad_data(tmp_path, how):
    path = tmp_path / "bad.dat"
    text = (CASES / "rf_probe_4port.dat").read_text()
    if how == "empty":
        path.write_text("\n")
    elif how != "missing":
        path.write_text(text if how == "count" else spoil(text, how))
    with pytest.raises(rf.MeasurementError):
        rf.read_wrdata(path, 15 if how == "count" else 16, names=NAMES if how == "header" else None)


# sparam_post.py

def sweep(low=0.1e9, high=10e9):
    freq = np.geomspace(low, high, 401)
    reflection = 0.1 + 0.2 * freq / 10e9
    sdd = np.zeros((len(freq), 2, 2), complex)
    sdd[:, 0, 0] = sdd[:, 1, 1] = reflection
    sdd[:, 0, 1], sdd[:, 1, 0] = 0.1, 2.0
    scc = np.array([[0.5, 0.05], [0.3, 0.5]], complex)
    modes = np.zeros((len(freq), 4, 4), complex)
    modes[:, :2, :2], modes[:, 2:, 2:] = sdd, scc
    return freq, rf._MIXED.T @ modes @ rf._MIXED


def post(folder, environment=True, files=()):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if environment:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/sparam_post.py", *files], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_each_figure_once(tmp_path):
    write_wrdata(tmp_path / "sparam.dat", *sweep())
    write_wrdata(tmp_path / "sparam_k03.dat", *sweep())
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = [line.split(" = ") for line in run.stdout.splitlines()]
    figures = {name: float(value) for name, value in lines}
    assert len(lines) == len(figures) == 10
    r_low, r_high = 0.1 + 0.2 * 0.01, 0.1 + 0.2 * 1.0
    k_dm = [(1 - 2 * r ** 2 + abs(r ** 2 - 0.2) ** 2) / 0.4 for r in (r_low, r_high)]
    expected = {"s11_max_db": 20 * math.log10(0.1 + 0.2 * 0.248),
                "k_min_dm": min(k_dm), "delta_max_dm": max(abs(r ** 2 - 0.2) for r in (r_low, r_high)),
                "k_min_cm": (0.5 + 0.235 ** 2) / 0.03, "delta_max_cm": 0.235}
    for name, value in expected.items():
        assert abs(figures[name] - value) < 1e-4 * max(1, abs(value)), name
        assert abs(figures[name + "_k03"] - value) < 1e-4 * max(1, abs(value)), name


def test_post_names_figures_after_the_files(tmp_path):
    write_wrdata(tmp_path / "sparam_pkg.dat", *sweep())
    write_wrdata(tmp_path / "sparam_pkg_k03.dat", *sweep())
    run = post(tmp_path, files=("sparam_pkg.dat", "sparam_pkg_k03.dat"))
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert len(names) == 10
    assert {"k_min_cm_pkg", "delta_max_cm_pkg", "k_min_cm_pkg_k03", "delta_max_dm_pkg"} <= set(names)


@pytest.mark.parametrize("files", [("sparam_pkg.dat", "sparam_pkg.dat"), ("pkg.dat",)])
def test_post_fails_on_a_repeated_or_unnamed_file(tmp_path, files):
    write_wrdata(tmp_path / "sparam_pkg.dat", *sweep())
    write_wrdata(tmp_path / "pkg.dat", *sweep())
    run = post(tmp_path, files=files)
    assert run.returncode != 0 and " = " not in run.stdout


@pytest.mark.parametrize("how", ["missing", "garbled", "short", "nan", "band", "stability band",
                                 "unset", "k03 missing"])
def test_post_fails_on_bad_data(tmp_path, how):
    freq, s4 = sweep(high=2.45e9) if how == "band" else sweep(low=0.2e9) \
        if how == "stability band" else sweep()
    path = tmp_path / "sparam.dat"
    if how != "k03 missing":
        write_wrdata(tmp_path / "sparam_k03.dat", *sweep())
    if how != "missing":
        write_wrdata(path, freq, s4)
    if how in ("garbled", "short", "nan"):
        path.write_text(spoil(path.read_text(), how))
    run = post(tmp_path, environment=how != "unset")
    assert run.returncode != 0 and " = " not in run.stdout
