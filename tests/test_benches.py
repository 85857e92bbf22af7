# ---------------------------------------------------------------------------
# test_benches.py  each bench prints each figure once, at the chosen code
# ---------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp"))
INCLUDE = re.compile(r"^\s*\.include\s+(benches/\S+)", re.IGNORECASE)
FIGURE = re.compile(r'^\s*echo\s+"([a-z0-9_]+) = ')
# a device probe under the amplifier, @n.xdut.xbuf.xm4p.nsg13_lv_nmos[vdss]; nets, v(xdut.outp), pass
DEVICE_PROBE = re.compile(r"@(?:\w+\.)*xdut\.", re.IGNORECASE)
LOOPS = ("while", "repeat", "dowhile", "foreach")
BLOCKS = LOOPS + ("if",)


# a control variable set to a word, and where a line reads it: set fig_sfx = _low, {$fig_sfx}
SET = re.compile(r'^\s*set\s+(\w+)\s*=\s*"?([A-Za-z0-9_.]*)"?\s*$', re.IGNORECASE)
VARIABLE = re.compile(r"\{\$(\w+)\}")
# decks on the fixture that hold the trim code fixed, each with its reason
FIXED_CODE = {"off": "in power-down the bank's switches and returns reach no supply but vmid, "
                     "which the en_on inverter drops to vss"}


def inlined(path):
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        lines += inlined(ROOT / match.group(1)) if match else [line]
    return lines


def substituted(lines):
    """{$name} read from the last `set name = word` above it: an include inlined
    in the control section runs with the variables set just before it."""
    values, out = {}, []
    for line in lines:
        out.append(VARIABLE.sub(lambda match: values.get(match.group(1), match.group(0)), line))
        match = SET.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return out


def expanded(path):
    return substituted(inlined(path))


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


def bench_files():
    """Every file under benches/, and each configured bench's deck and scripts."""
    files = {path for path in (ROOT / "benches").rglob("*")
             if path.is_file() and "__pycache__" not in path.parts}
    config = tomllib.loads((ROOT / "signoff/duclna.toml").read_text())
    for bench in config["bench"]:
        for key in ("deck", "command", "post"):
            files |= {ROOT / word for word in bench.get(key, "").split() if (ROOT / word).is_file()}
    return sorted(files)


def device_probes(text):
    """Lines that probe a device under xdut, with their numbers."""
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if DEVICE_PROBE.search(line)]


def uses_trim(deck):
    return "benches/fixture" in deck.read_text() and deck.stem not in FIXED_CODE


def test_there_are_decks():
    assert {deck.stem for deck in DECKS} >= {"tran", "ac", "noise", "sparam", "trim", "power", "kick"}


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_each_figure_once_and_outside_loops(deck):
    lines = control(expanded(deck))
    found = figures(lines)
    names = [name for name, _ in found]
    assert names, "the deck prints no figure"
    assert not [line for line in lines if line.strip().startswith("echo") and "{$" in line], \
        "a figure's suffix is set nowhere above it"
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


@pytest.mark.parametrize("name", sorted(FIXED_CODE))
def test_fixed_code_decks_run_no_trim_search(name):
    deck = ROOT / "benches" / f"{name}.sp"
    assert "benches/fixture" in deck.read_text()
    assert "trim_select" not in "\n".join(expanded(deck))


def test_suffix_known_answer():
    lines = ['set fig_sfx = ""', 'echo "step_min{$fig_sfx}_mhz = $&x"',
             "set fig_sfx = _low", 'echo "step_min{$fig_sfx}_mhz = $&x"', 'echo "a{$unset} = 1"']
    assert [name for name, _ in figures(substituted(lines))] == ["step_min_mhz", "step_min_low_mhz"]
    assert substituted(lines)[-1] == 'echo "a{$unset} = 1"'


def test_there_are_bench_files():
    names = {path.relative_to(ROOT).as_posix() for path in bench_files()}
    assert {"benches/headroom.sp", "benches/power.sp", "benches/trim_select.inc",
            "benches/budget.py", "model/bench.py"} <= names


@pytest.mark.parametrize("path", bench_files(), ids=lambda path: path.relative_to(ROOT).as_posix())
def test_no_device_probe_under_the_amplifier(path):
    # Drawn blocks' devices are renumbered by extraction: such a probe voids the run.
    assert not device_probes(path.read_bytes().decode(errors="replace"))


def test_device_probe_pattern_known_answer():
    text = """let sat = @n.xdut.xbias.xreplica_cascode.nsg13_lv_nmos[vdss]
let i_pair = @R.XDUT.xlsp.r_s[i] * 1000
print {$bias}.@n.xdut.xbuf.xm4p.nsg13_lv_nmos[cgg]
let cascode = v(xdut.outp) - v(xdut.xcore.dp)
Esat_cs sat_cs 0 xdut.xcore.dp 0 1
let sat_sink = @n.xsat_sink.nsg13_lv_nmos[vdss]
sdd = _MIXED @ s @ _MIXED.T"""
    assert [number for number, _ in device_probes(text)] == [1, 2, 3]


def test_loop_detection_catches_a_figure_in_a_loop():
    lines = ["let k = 0", "while k < 2", '  echo "gain_db = $&k"', "  let k = k + 1", "end"]
    assert figures(lines) == [("gain_db", True)]


def test_unbalanced_block_fails():
    with pytest.raises(AssertionError):
        figures(["while k < 2", '  echo "gain_db = 1"'])


# stand-ins: each bench's finger is one finger of the device it copies
SIZE = re.compile(r"\b(w|l|ng)=([0-9.]+)u?\b")


def device_sizes(path, name):
    for line in path.read_text().splitlines():
        if line.split() and line.split()[0] == name:
            sizes = dict(SIZE.findall(line.split(";")[0]))
            return float(sizes["w"]) / float(sizes.get("ng", 1)), float(sizes["l"])
    raise AssertionError(f"{name} not found in {path.name}")


@pytest.mark.parametrize("deck, stand_in, cell, device", [
    ("headroom.sp", "Xsat_cascode", "lna_pair.spice", "XM2pa"),
    ("headroom.sp", "Xsat_cascode", "lna_pair.spice", "XM2pb"),
    ("headroom.sp", "Xsat_sink", "sf_buffer.spice", "XM4p"),
    ("power.sp", "Xsink_p", "sf_buffer.spice", "XM4p"),
    ("power.sp", "Xsink_n", "sf_buffer.spice", "XM4n"),
])
def test_stand_in_is_one_finger_of_its_device(deck, stand_in, cell, device):
    assert device_sizes(ROOT / "benches" / deck, stand_in) == device_sizes(ROOT / "cells" / cell, device)


def test_device_sizes_reads_width_per_finger(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XM4p mixp vbsf vss vss sg13_lv_nmos w=100u l=0.2u ng=40 ; w=1u in a comment\n")
    assert device_sizes(netlist, "XM4p") == (2.5, 0.2)
    with pytest.raises(AssertionError):
        device_sizes(netlist, "XM4n")


def test_power_bench_counts_the_sink_fingers():
    fingers = re.search(r"^\.csparam sink_fingers=(\d+)", (ROOT / "benches" / "power.sp").read_text(), re.M)
    line = next(line for line in (ROOT / "cells" / "sf_buffer.spice").read_text().splitlines()
                if line.startswith("XM4p "))
    assert fingers and int(fingers.group(1)) == int(dict(SIZE.findall(line.split(";")[0]))["ng"])
