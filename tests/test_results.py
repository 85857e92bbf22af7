# ---------------------------------------------------------------------------
# test_results.py  README results table from a sign-off run
# ---------------------------------------------------------------------------
import csv
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import results  # noqa: E402

README = "# x\n\n" + results.START + "\nPLACEHOLDER\n" + results.END + "\n\ntail\n"


def run_folder(tmp_path, records, statuses=None, schematic_note=None):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    rows = results.rows()
    statuses = statuses or {}
    items = [{"name": row["name"], "status": statuses.get(row["name"], "pass"), "text": ""}
             for row in rows if not row.get("stretch")]
    notes = [f"stretch row {row['name']}, missed on the schematic: 9 dB" for row in rows if row.get("stretch")]
    if schematic_note:
        notes.append(f"{schematic_note}: simulated from the SPICE netlist, with no layout extracted")
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items, "notes": notes}}}))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(records)
    return folder


def cell(text, row, corner):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} |"))
    return line.split(" | ")[2 + results.CORNERS.index(corner)]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_samples_in_both_orders(tmp_path, order):
    gains = {1: 19.5, 2: 13.25}
    records = [["mc_gain", f"slow sample {index}", gains[index], "dB", "schematic"] for index in order]
    records += [["nf", "slow", 3.5, "dB", "schematic"], ["nf", "tt", 1.75, "dB", "schematic"]]
    readme = tmp_path / "README.md"
    readme.write_text(README)
    results.main(["results.py", str(run_folder(tmp_path, records)), str(readme), "a test run"])
    text = readme.read_text()
    assert cell(text, "mc_gain", "slow") == "13.25"
    assert cell(text, "nf", "slow") == "3.5" and cell(text, "nf", "tt") == "1.75"
    assert "PLACEHOLDER" not in text and text.endswith("tail\n") and "a test run" in text


@pytest.mark.parametrize("order", [(3.5, 4.25), (4.25, 3.5)])
def test_max_row_keeps_the_largest(tmp_path, order):
    records = [["nf", "fast", value, "dB", "schematic"] for value in order]
    readme = tmp_path / "README.md"
    readme.write_text(README)
    results.main(["results.py", str(run_folder(tmp_path, records)), str(readme), "run"])
    assert cell(readme.read_text(), "nf", "fast") == "4.25"


def test_failed_row_reads_not_met(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    folder = run_folder(tmp_path, [["s11", "tt", -6.0, "dB", "schematic"]], {"s11": "fail"})
    results.main(["results.py", str(folder), str(readme), "run"])
    line = next(line for line in readme.read_text().splitlines() if line.startswith("| s11 |"))
    assert "| not met |" in line


def test_stretch_row_takes_its_note(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    results.main(["results.py", str(run_folder(tmp_path, [["nf_stretch", "slow", 3.75, "dB", "schematic"]])),
                  str(readme), "run"])
    line = next(line for line in readme.read_text().splitlines() if line.startswith("| nf_stretch |"))
    assert "| missed (stretch) |" in line and "| 3.75 |" in line


@pytest.mark.parametrize("note, label", [
    ("bias, sf_buffer, decap", "extracted lna_core"),
    ("bias, decap, lna_core, sf_buffer", "schematic"),
])
def test_netlist_names_the_extracted_core(tmp_path, note, label):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    folder = run_folder(tmp_path, [["s11", "tt", -12.0, "dB", "schematic"]], schematic_note=note)
    results.main(["results.py", str(folder), str(readme), "run"])
    line = next(line for line in readme.read_text().splitlines() if line.startswith("| s11 |"))
    assert line.endswith(f"| met | {label} |")


@pytest.mark.parametrize("row, figure, label", [
    ("s11", -12.0, "extracted bias, decap, lna_core, sf_buffer"),
    ("fit_l", 0.15, "configured"),
    ("gate_rin_ratio", 1.07, "configured"),
])
def test_every_block_drawn_names_them_all_but_for_the_own_commands(tmp_path, row, figure, label):
    # with every block drawn, signoff marks each run "configured"
    readme = tmp_path / "README.md"
    readme.write_text(README)
    folder = run_folder(tmp_path, [[row, "tt", figure, "", "configured"]])
    results.main(["results.py", str(folder), str(readme), "run"])
    line = next(line for line in readme.read_text().splitlines() if line.startswith(f"| {row} |"))
    assert line.endswith(f"| {label} |")


@pytest.mark.parametrize("damage", ["no report", "no values", "no markers", "missing row"])
def test_bad_input_fails(tmp_path, damage):
    folder = run_folder(tmp_path, [["nf", "tt", 2.0, "dB", "schematic"]])
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n" if damage == "no markers" else README)
    if damage == "no report":
        (folder / "report.json").unlink()
    if damage == "no values":
        (folder / "spec" / "values.csv").unlink()
    if damage == "missing row":
        report = json.loads((folder / "report.json").read_text())
        report["checks"]["spec"]["items"].pop(0)
        (folder / "report.json").write_text(json.dumps(report))
    run = subprocess.run([sys.executable, str(ROOT / "scripts/results.py"), str(folder), str(readme), "run"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    if damage != "no markers":
        assert "PLACEHOLDER" in readme.read_text()


def test_row_at_two_temperatures_keeps_the_worse(tmp_path):
    # a row with at = {temp = [-40, 105]} lists each corner twice, once a temperature
    records = [["off_current", "fast temp=-40.0", 0.012, "uA", "schematic"],
               ["off_current", "fast temp=105.0", 0.925, "uA", "schematic"],
               ["off_current", "tt temp=105.0", 0.235, "uA", "schematic"]]
    readme = tmp_path / "README.md"
    readme.write_text(README)
    results.main(["results.py", str(run_folder(tmp_path, records)), str(readme), "run"])
    text = readme.read_text()
    assert cell(text, "off_current", "fast") == "0.925" and cell(text, "off_current", "tt") == "0.235"
