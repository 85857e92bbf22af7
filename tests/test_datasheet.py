# ---------------------------------------------------------------------------
# test_datasheet.py  readers of the datasheet generator
# ---------------------------------------------------------------------------
import csv
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

FIT_LOG = """\
fitted Yue pi model, port 2 grounded
  Ls    4.9676e-09 H
model against the table
  inductance           5.0925e-09  table 5.1000e-09  at 1.000e+09 Hz
  q_peak_frequency     2.4885e+09  table 2.8000e+09
l_lf_err_pct = 0.148
"""


def run_folder(tmp_path, records=()):
    folder, core = tmp_path / "duclna", tmp_path / "lna_core"
    (folder / "spec").mkdir(parents=True)
    core.mkdir()
    for path in (folder / "report.json", core / "report.json"):
        path.write_text(json.dumps({"checks": {"spec": {"items": [], "notes": []}}}))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(records)
    return datasheet.Run(folder, core)


def bench_file(run, bench, name, text):
    """Writes a file of one bench's run at tt into the run's folder."""
    folder = run.folder / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_printed_reads_only_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\ngain_db = 20.5\nnote: a = b\npeak_ghz_code3 = 2.451e0\n"
                   "trim search: code 3 peak 2.45e9 Hz\n")
    assert datasheet.printed(log) == {"gain_db": 20.5, "peak_ghz_code3": 2.451}


def test_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 20.5\ngain_db = 20.5\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.printed(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such log"):
        datasheet.printed(tmp_path / "run.log")


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.Run(tmp_path / "duclna", tmp_path / "lna_core")


def test_missing_figure_fails(tmp_path):
    run = run_folder(tmp_path)
    bench_file(run, "trim", "run.log", "peak_err_mhz = 6.8\n")
    assert run.figure("trim", "tt", "peak_err_mhz") == 6.8
    with pytest.raises(datasheet.DatasheetError, match="no figure step_min_mhz"):
        run.figure("trim", "tt", "step_min_mhz")
    with pytest.raises(datasheet.DatasheetError, match="no trim bench at fast"):
        run.figure("trim", "fast", "peak_err_mhz")


def test_fit_lines(tmp_path):
    run = run_folder(tmp_path)
    bench_file(run, "fit", "command.log", FIT_LOG)
    assert datasheet.fit_lines(run) == [("inductance", 5.0925e-09, 5.1e-09, "1.000e+09"),
                                        ("q_peak_frequency", 2.4885e+09, 2.8e+09, None)]


def test_fit_log_without_table_fails(tmp_path):
    run = run_folder(tmp_path)
    bench_file(run, "fit", "command.log", "l_lf_err_pct = 0.148\n")
    with pytest.raises(datasheet.DatasheetError, match="no lines"):
        datasheet.fit_lines(run)


@pytest.mark.parametrize("order", [(1.5, 3.25), (3.25, 1.5)])
def test_worst_by_corner_in_both_orders(tmp_path, order):
    records = [["k_dm", "tt", value, "", "schematic"] for value in order]
    records += [["delta_dm", "tt", value, "", "schematic"] for value in order]
    run = run_folder(tmp_path, records)
    rows = datasheet.rows_by_corner(run, (("k_dm", "K"), ("delta_dm", "Delta")))
    assert rows[0][1] == "1.5" and rows[1][1] == "3.25"


def test_curve_garbled_fails(tmp_path):
    run = run_folder(tmp_path)
    bench_file(run, "ac", "gain_curve.dat", " 1e9 20.0\n 2e9 x\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        run.curve("ac", "tt", "gain_curve.dat")


def test_bench_codes_side_by_side(tmp_path, monkeypatch):
    run = run_folder(tmp_path)
    monkeypatch.setattr(datasheet.trim_codes, "wanted", lambda: {"tt": ["ac", "sparam"]})
    bench_file(run, "ac", "run.log", "trim_code = 3\n")
    bench_file(run, "sparam", "run.log", "trim_code = 3\n")
    assert datasheet.bench_codes(run) == (["bench", "tt"], [["ac", "3"], ["sparam", "3"]])


def test_bench_codes_missing_fails(tmp_path, monkeypatch):
    run = run_folder(tmp_path)
    monkeypatch.setattr(datasheet.trim_codes, "wanted", lambda: {"tt": ["ac", "sparam"]})
    bench_file(run, "ac", "run.log", "trim_code = 3\n")
    with pytest.raises(datasheet.DatasheetError, match="sparam at tt: no log"):
        datasheet.bench_codes(run)
