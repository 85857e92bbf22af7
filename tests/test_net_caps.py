# ---------------------------------------------------------------------------
# test_net_caps.py  wiring capacitance sums of an extracted netlist
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import net_caps  # noqa: E402

NETLIST = """\
.subckt core gp sp vss
X6 gp sp cap_cmim l=16u w=16u
Cw0 gp vss 18.4f
Cw1 gp sp
+ 1.2e-14
c2 sp vss 2p
.ends core
"""


def test_each_coupling_counts_on_both_nets():
    totals = net_caps.net_caps(NETLIST)
    assert totals["gp"] == pytest.approx(30.4e-15)
    assert totals["sp"] == pytest.approx(2012e-15)
    assert totals["vss"] == pytest.approx(2018.4e-15)


def test_device_capacitors_are_not_wiring():
    assert set(net_caps.net_caps(NETLIST)) == {"gp", "sp", "vss"}


@pytest.mark.parametrize("bad", ["Cw0 gp vss 18.4q", "Cw0 gp vss", "Cw0 gp vss f18"])
def test_garbled_capacitor_fails(bad):
    with pytest.raises(ValueError):
        net_caps.net_caps(NETLIST.replace("Cw0 gp vss 18.4f", bad))


def test_named_nets_are_printed_in_femtofarads(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    run = subprocess.run([sys.executable, str(ROOT / "layout/net_caps.py"), str(path), "gp", "sp"],
                         capture_output=True, text=True, check=True)
    assert run.stdout == "gp = 30.40\nsp = 2012.00\n"


@pytest.mark.parametrize("args", [["none.spice"], ["core.spice", "dp"]])
def test_missing_file_or_net_fails(tmp_path, args):
    (tmp_path / "core.spice").write_text(NETLIST)
    run = subprocess.run([sys.executable, str(ROOT / "layout/net_caps.py"), *args],
                         capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode != 0 and "net_caps" in run.stderr
