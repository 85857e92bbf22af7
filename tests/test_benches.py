# ---------------------------------------------------------------------------
# test_benches.py  each bench prints each figure once, at the chosen code
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp"))
INCLUDE = re.compile(r"^\s*\.include\s+(benches/\S+)", re.IGNORECASE)
FIGURE = re.compile(r'^\s*echo\s+"([a-z0-9_]+) = ')
LOOPS = ("while", "repeat", "dowhile", "foreach")
BLOCKS = LOOPS + ("if",)


def expanded(path):
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        lines += expanded(ROOT / match.group(1)) if match else [line]
    return lines


def control(lines):
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == len(ends) == 1, "one control block"
    return lines[starts[0] + 1:ends[0]]


def figures(lines):
    """Figure names echoed, each with whether it stands inside a loop."""
    stack, found = [], []
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word in BLOCKS:
            stack.append(word)
        elif word == "end":
            assert stack, "an end without its block"
            stack.pop()
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), any(block in LOOPS for block in stack)))
    assert not stack, "a block without its end"
    return found


def uses_trim(deck):
    return "benches/fixture" in deck.read_text()


def test_there_are_decks():
    assert {deck.stem for deck in DECKS} >= {"tran", "ac", "noise", "sparam", "trim", "power", "kick"}


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_each_figure_once_and_outside_loops(deck):
    lines = control(expanded(deck))
    found = figures(lines)
    names = [name for name, _ in found]
    assert names, "the deck prints no figure"
    assert len(names) == len(set(names)), f"printed twice: {names}"
    assert not [name for name, looped in found if looped], "a figure is printed inside a loop"
    if uses_trim(deck):
        assert "trim_code" in names


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_no_command_prints_name_equals_value(deck):
    # meas and print write "name = value" lines too, which would read as figures
    words = [line.split()[0].lower() for line in control(expanded(deck)) if line.split()]
    assert "meas" not in words and "print" not in words


@pytest.mark.parametrize("deck", [deck for deck in DECKS if uses_trim(deck)], ids=lambda deck: deck.stem)
def test_trim_search_runs_before_the_figures(deck):
    lines = control(expanded(deck))
    chosen = max(i for i, line in enumerate(lines) if line.strip() == "alterparam code = $&trim_code")
    first = min(i for i, line in enumerate(lines) if FIGURE.match(line))
    assert chosen < first


def test_loop_detection_catches_a_figure_in_a_loop():
    lines = ["let k = 0", "while k < 2", '  echo "gain_db = $&k"', "  let k = k + 1", "end"]
    assert figures(lines) == [("gain_db", True)]


def test_unbalanced_block_fails():
    with pytest.raises(AssertionError):
        figures(["while k < 2", '  echo "gain_db = 1"'])
