# ---------------------------------------------------------------------------
# test_pad_post.py  the pad sweep's script reads its files and finds the largest pad
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pad_post  # noqa: E402
import rf  # noqa: E402

FREQ = np.array([0.1e9, 2.40e9, 2.44e9, 2.48e9, 10e9])


def write_sparam(path, s11_db):
    """A 4-port whose differential S11 is s11_db at every frequency, written as wrdata does."""
    g = 10 ** (s11_db / 20)
    s = np.zeros((4, 4), complex)
    s[0, 0] = s[1, 1] = g
    s[2, 0] = s[3, 1] = 3.0
    s[0, 2] = s[1, 3] = 0.01
    s[2, 2] = s[3, 3] = 0.1
    rows = []
    for f in FREQ:
        words = []
        for value in s.reshape(-1):
            words += [f"{f:.9e}", f"{value.real:.9e}", f"{value.imag:.9e}"]
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def write_noise(path, nf_db):
    """Input-referred noise (V/sqrt(Hz), to Vs on 100 ohm) whose noise figure is nf_db."""
    inoise = math.sqrt((10 ** (nf_db / 10) - 1) * 4 * rf.BOLTZMANN * 290 * 100)
    path.write_text("".join(f"{f:.9e} {inoise:.9e}\n" for f in FREQ[1:4]))


def test_largest_stops_at_the_first_failing_step():
    assert pad_post.largest((0, 25, 50, 75), [True, True, False, True]) == 25
    assert pad_post.largest((0, 25), [True, True]) == 25
    assert pad_post.largest((0, 25), [False, True]) is None


def test_s11_either_mode_sets_the_largest_pad(tmp_path):
    for cap, high, low in ((0, -15, -14), (25, -10, -9), (50, -9, -7.9), (75, -12, -12)):
        write_sparam(tmp_path / f"sparam_c{cap}.dat", high)
        write_sparam(tmp_path / f"sparam_low_c{cap}.dat", low)
    result = pad_post.s11_figures(str(tmp_path), caps=(0, 25, 50, 75))
    assert result["s11_max_db_c25"] == pytest.approx(-10, abs=1e-6)
    assert result["s11_max_db_low_c50"] == pytest.approx(-7.9, abs=1e-6)
    assert result["cpad_max_s11_ff"] == 25


def test_nf_rise_is_taken_from_the_step_without_the_pad(tmp_path):
    for cap, nf in ((0, 2.0), (25, 2.2), (50, 2.29), (75, 2.35)):
        write_noise(tmp_path / f"noise_c{cap}.dat", nf)
    result = pad_post.nf_figures(str(tmp_path), caps=(0, 25, 50, 75))
    assert result["nf_max_db_c0"] == pytest.approx(2.0, abs=1e-6)
    assert result["nf_rise_db_c75"] == pytest.approx(0.35, abs=1e-6)
    assert result["cpad_max_nf_ff"] == 50


def test_a_missing_step_fails(tmp_path):
    write_noise(tmp_path / "noise_c0.dat", 2.0)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches/pad_post.py"), "nf"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "noise_c25.dat" in run.stderr
    assert " = " not in run.stdout
