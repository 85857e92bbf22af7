# ---------------------------------------------------------------------------
# test_rules.py  wide-line spacing check on small layouts
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

GRID = 0.005

# layers
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)
IND       = (27, 0)

# rule cases: figure, layer, space, wide width, narrow width, run
CASES = {
    "m1":     ("m1_wide_space",   METAL1,    0.22,  0.305, 0.16, 1.5),
    "m2":     ("m2_wide_space",   METAL2,    0.24,  0.395, 0.20, 1.5),
    "m5":     ("m5_wide_space",   METAL5,    0.24,  0.395, 0.20, 1.5),
    "m3_10":  ("m3_wide10_space", METAL3,    0.60, 10.005, 0.50, 10.5),
    "tm2":    ("tm2_wide_space",  TOPMETAL2, 5.00,  5.005, 2.00, 50.5),
}


# layout helpers
def write(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def pair(layer, left_width, right_width, space, run, wide_first=True):
    # Lines start at y = 0 so the run is the shorter length.
    left = (layer, (0.0, 0.0, left_width, run))
    right = (layer, (left_width + space, 0.0, left_width + space + right_width, run + 2.0))
    wide_is_left = left_width >= right_width
    return [left, right] if wide_is_left == wide_first else [right, left]


def run_check(path, capsys, *options):
    with pytest.raises(SystemExit) as stop:
        rules.main([str(path), *options])
    return stop.value.code, capsys.readouterr()


def figures(output):
    return {line.split(" = ")[0]: int(line.split(" = ")[1])
            for line in output.splitlines() if "_violations = " in line}


# one grid step each side of every rule
@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("step, expected", [(0, 0), (-1, 1)])
def test_wide_beside_narrow(tmp_path, capsys, case, wide_left, wide_first, step, expected):
    figure, layer, space, wide, narrow, run = CASES[case]
    space = round(space + step * GRID, 3)
    widths = (wide, narrow) if wide_left else (narrow, wide)
    path = write(tmp_path / "pair.gds", pair(layer, *widths, space, run, wide_first))
    code, out = run_check(path, capsys)
    counts = figures(out.out)
    assert code == expected
    assert counts[f"{figure}_violations"] == expected
    assert sum(counts.values()) == expected
    if expected:
        assert f"{rules.LAYER_NAMES[layer]} at" in out.out
        assert f"space {space:.3f} um" in out.out


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("step, expected", [(0, 0), (-1, 1)])
def test_two_wide_lines_side_by_side(tmp_path, capsys, case, step, expected):
    figure, layer, space, wide, _, run = CASES[case]
    space = round(space + step * GRID, 3)
    path = write(tmp_path / "wide.gds", pair(layer, wide, wide, space, run))
    code, out = run_check(path, capsys)
    assert code == expected
    assert figures(out.out)[f"{figure}_violations"] == expected


def test_the_kits_missed_case_is_caught(tmp_path, capsys):
    trunks = [(METAL3, (-3.31, 0.0, -0.11, 28.9)), (METAL3, (0.11, 0.0, 3.31, 28.9))]
    code, out = run_check(write(tmp_path / "trunks.gds", trunks), capsys)
    assert code == 1
    assert figures(out.out)["m3_wide_space_violations"] == 1
    assert "Metal3 at (0.000, 14.450) um: space 0.220 um" in out.out


# width and run conditions
@pytest.mark.parametrize("width, expected", [(0.39, 0), (0.395, 1)])
def test_only_lines_wider_than_the_width_count(tmp_path, capsys, width, expected):
    path = write(tmp_path / "width.gds", pair(METAL2, width, width, 0.235, 5.0))
    code, out = run_check(path, capsys)
    assert (code, figures(out.out)["m2_wide_space_violations"]) == (expected, expected)


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.0, 0), (1.005, 1), (1.1, 1)])
def test_narrow_line_where_only_the_run_decides(tmp_path, capsys, run, expected):
    path = write(tmp_path / "run.gds", pair(METAL2, 3.2, 0.2, 0.23, run))
    code, out = run_check(path, capsys)
    assert (code, figures(out.out)["m2_wide_space_violations"]) == (expected, expected)


def test_topmetal2_under_ind_is_not_wide(tmp_path, capsys):
    shapes = pair(TOPMETAL2, 5.005, 2.0, 4.995, 50.5) + [(IND, (-1.0, -1.0, 6.0, 53.5))]
    code, out = run_check(write(tmp_path / "ind.gds", shapes), capsys)
    assert code == 0


# cell selection
def test_named_cell_is_checked(tmp_path, capsys):
    path = write(tmp_path / "named.gds", pair(METAL2, 3.2, 0.2, 0.23, 2.0), cell="core")
    code, out = run_check(path, capsys, "--cell", "core")
    assert code == 1
    code, out = run_check(path, capsys, "--cell", "absent")
    assert code == 2
    assert "no cell absent" in out.err


# unusable input
def test_missing_file_exits_2(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_exits_2(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, out = run_check(path, capsys)
    assert code == 2
    assert "cannot read" in out.err
