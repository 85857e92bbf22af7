# ---------------------------------------------------------------------------
# test_trim_codes.py  the benches' trim codes compared across a sign-off run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_codes  # noqa: E402

AT = {"tt": ["ac", "model", "sparam"], "slow_cold": ["ac", "sparam"]}


def write_run(tmp_path, codes, log="run.log"):
    """A run folder whose benches print the given {(bench, corner): text} codes."""
    for (bench, corner), text in codes.items():
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        name = "command.log" if bench == "model" else log
        (folder / name).write_text(f"Circuit: x\ntrim search: code 1 peak 2.43e9 Hz\n"
                                   f"trim_code = {text}\ngain_db = 24.1\n")
    return tmp_path


def agreeing():
    return {("ac", "tt"): "3", ("model", "tt"): "3", ("sparam", "tt"): "3",
            ("ac", "slow_cold"): "1", ("sparam", "slow_cold"): "1"}


def test_known_answer(tmp_path):
    found = trim_codes.codes(write_run(tmp_path, agreeing()), AT)
    assert found == {"tt": {"ac": 3, "model": 3, "sparam": 3}, "slow_cold": {"ac": 1, "sparam": 1}}
    assert trim_codes.differences(found) == []
    assert trim_codes.table(found) == [["bench", "tt", "slow_cold"], ["ac", "3", "1"],
                                       ["model", "3", ""], ["sparam", "3", "1"]]


@pytest.mark.parametrize("pair", [("0", "1"), ("1", "0")])
def test_codes_that_differ_fail_in_both_orders(tmp_path, pair):
    codes = agreeing()
    codes[("ac", "slow_cold")], codes[("sparam", "slow_cold")] = pair
    found = trim_codes.codes(write_run(tmp_path, codes), AT)
    lines = trim_codes.differences(found)
    assert len(lines) == 1
    assert lines[0].startswith("slow_cold:")
    assert f"code {pair[0]} in ac" in lines[0] and f"code {pair[1]} in sparam" in lines[0]


def test_code_in_the_post_log_counts_once(tmp_path):
    run = write_run(tmp_path, agreeing())
    (run / "spec" / "sparam" / "tt" / "post.log").write_text("trim_code = 3\n")
    with pytest.raises(trim_codes.TrimCodeError, match="sparam at tt: trim_code printed 2 times"):
        trim_codes.codes(run, AT)


def test_missing_log_fails(tmp_path):
    codes = agreeing()
    del codes[("sparam", "slow_cold")]
    with pytest.raises(trim_codes.TrimCodeError, match="sparam at slow_cold: no log"):
        trim_codes.codes(write_run(tmp_path, codes), AT)


@pytest.mark.parametrize("text, says", [("x", "not a number"), ("1.5", "not a whole number"),
                                        ("nan", "not a whole number"), ("8", "not a code"),
                                        ("-1", "not a code")])
def test_garbled_code_fails(tmp_path, text, says):
    codes = agreeing()
    codes[("ac", "tt")] = text
    with pytest.raises(trim_codes.TrimCodeError, match=f"ac at tt: .*{says}"):
        trim_codes.codes(write_run(tmp_path, codes), AT)


def test_no_code_printed_fails(tmp_path):
    run = write_run(tmp_path, agreeing())
    (run / "spec" / "ac" / "tt" / "run.log").write_text("gain_db = 24.1\n")
    with pytest.raises(trim_codes.TrimCodeError, match="ac at tt: trim_code printed 0 times"):
        trim_codes.codes(run, AT)


def test_main_exit_status(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim_codes, "wanted", lambda: AT)
    assert trim_codes.main(["trim_codes.py", str(write_run(tmp_path / "a", agreeing()))]) == 0
    codes = agreeing()
    codes[("sparam", "slow_cold")] = "0"
    assert trim_codes.main(["trim_codes.py", str(write_run(tmp_path / "b", codes))]) == 1
    assert "trim_codes: FAIL: slow_cold:" in capsys.readouterr().out
    assert trim_codes.main(["trim_codes.py", str(tmp_path / "none")]) == 1


def test_the_project_compares_every_searching_bench():
    at = trim_codes.wanted()
    assert list(at) == ["tt", "slow", "slow_cold", "fast"]
    for corner in at:
        assert {"ac", "noise", "tran", "trim", "sparam", "headroom", "power", "kick", "model"} <= set(at[corner])
        assert "gate" not in at[corner] and "fit" not in at[corner]
    assert "budget" in at["tt"] and "budget" not in at["fast"]
