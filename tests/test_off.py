# ---------------------------------------------------------------------------
# test_off.py  the off bench's split copy is the top level, a supply pin a block
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "duclna.spice"
SPLIT = ROOT / "benches" / "duclna_split.inc"
SUPPLIES = {"vdd_bias", "vdd_core", "vdd_buf", "vdd_decap", "vdd_load"}


def body(text, name):
    """The subcircuit's header words and its element lines, comments and blanks left out."""
    lines, inside, header = [], False, None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, header = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            return header, lines
        elif inside:
            lines.append(words)
    raise AssertionError(f"no subcircuit {name}")


def joined(words):
    """One element's words with every block supply read as vdd."""
    return [("vdd" if word in SUPPLIES else word) for word in words]


def test_split_copy_is_the_top_level():
    top_header, top = body(TOP.read_text(), "duclna")
    split_header, split = body(SPLIT.read_text(), "duclna_split")
    assert [joined(line) for line in split] == top
    ports = []
    for word in joined(split_header):
        if word not in ports:
            ports.append(word)
    assert ports == top_header


def test_each_block_has_its_own_supply():
    _, split = body(SPLIT.read_text(), "duclna_split")
    used = [word for line in split for word in line if word in SUPPLIES]
    assert sorted(used) == sorted(SUPPLIES)
    assert not [line for line in split if "vdd" in line], "an element left on the shared vdd"


def test_body_reads_a_known_answer():
    text = """* comment
.subckt a p q vdd vss k=1
X1 p q vdd vss blk ; note
* inside
.ends a
"""
    assert body(text, "a") == (["p", "q", "vdd", "vss", "k=1"], [["X1", "p", "q", "vdd", "vss", "blk"]])
    with pytest.raises(AssertionError):
        body(text, "b")
