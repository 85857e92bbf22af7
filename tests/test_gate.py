# ---------------------------------------------------------------------------
# test_gate.py  gate admittance bench on known networks
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gate  # noqa: E402

# stand-in core: series 10 ohm and 100 fF at each gate, 20 mS into outp, 2.8 mA more at DC
KNOWN_CORE = """\
.subckt lna_core gp gn sp sn outp outn vcas vcas_hg vcas_lg t0 t1 t2 vmid replica rgate vdd vss
Rgp gp xp 10
Cgp xp sp 100f
Rgn gn xn 10
Cgn xn sn 100f
Gm outp vss gp sp 20m
Id outp vss DC 2.8m
.ends lna_core
"""

LOG = """\
Circuit: * gate admittance of the drawn core
cin_ff = 554.01
rin_ohm = 1.9845
gm_ms = 25.42
id_ma = 2.967
"""


def run_known(tmp_path, core):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "core.spice").write_text(core)
    text = gate.deck(tmp_path / "header.spice", [tmp_path / "core.spice"])
    return gate.simulate(tmp_path, "known", text)


def test_series_rc_reads_its_capacitance_resistance_and_gm(tmp_path):
    found = run_known(tmp_path, KNOWN_CORE)
    assert found["cin_ff"] == pytest.approx(100, rel=1e-3)
    assert found["rin_ohm"] == pytest.approx(10, rel=1e-6)
    assert found["gm_ms"] == pytest.approx(20, rel=1e-6)
    assert found["id_ma"] == pytest.approx(2.8 + 20 * gate.VGATE, rel=1e-6)


def test_doubled_capacitance_and_halved_resistance_are_seen(tmp_path):
    found = run_known(tmp_path, KNOWN_CORE.replace("100f", "200f").replace(" 10\n", " 5\n"))
    assert found["cin_ff"] == pytest.approx(200, rel=1e-3)
    assert found["rin_ohm"] == pytest.approx(5, rel=1e-6)


def test_figures_read_once_each():
    assert gate.figures(LOG) == {"cin_ff": 554.01, "rin_ohm": 1.9845, "gm_ms": 25.42, "id_ma": 2.967}


@pytest.mark.parametrize("log", [
    LOG.replace("rin_ohm = 1.9845\n", ""),
    LOG.replace("gm_ms = 25.42", "gm_ms = nan-ish"),
    LOG + "cin_ff = 600\n",
    "",
])
def test_missing_garbled_or_repeated_figure_fails(log):
    with pytest.raises(ValueError):
        gate.figures(log)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(RuntimeError):
        run_known(tmp_path, KNOWN_CORE.replace("Rgp gp xp 10", "Rgp gp xp"))


def test_schematic_copies_take_rf_devices_to_pre_layout_0(tmp_path):
    cell = tmp_path / "pair.spice"
    cell.write_text(".subckt pair d g s b\n"
                    "* XM0 d g s b sg13_lv_nmos w=1u l=0.13u rfmode=1\n"
                    "XM1 d g s b sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 ; M1\n"
                    "XM2 d g s b sg13_lv_nmos w=3.5u l=0.13u\n"
                    ".ends pair\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (copy,) = gate.without_estimate([cell], folder)
    lines = copy.read_text().splitlines()
    assert lines[1] == "* XM0 d g s b sg13_lv_nmos w=1u l=0.13u rfmode=1"
    assert lines[2] == "XM1 d g s b sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 pre_layout=0 ; M1"
    assert lines[3] == "XM2 d g s b sg13_lv_nmos w=3.5u l=0.13u"
    assert cell.read_text().count("pre_layout") == 0


@pytest.mark.parametrize("text", [
    "XM2 d g s b sg13_lv_nmos w=3.5u l=0.13u\n",
    "XM1 d g s b sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 pre_layout=1\n",
])
def test_schematic_without_rf_devices_or_with_pre_layout_fails(tmp_path, text):
    cell = tmp_path / "pair.spice"
    cell.write_text(text)
    with pytest.raises(ValueError):
        gate.without_estimate([cell], tmp_path)
