# ---------------------------------------------------------------------------
# datasheet.py  datasheet, plots and README results from a sign-off run
# ---------------------------------------------------------------------------
"""Usage: python3 scripts/datasheet.py "RUN NAME" [RUN_FOLDER [CORE_FOLDER]]

Reads one `make signoff` run: RUN_FOLDER (build/signoff/duclna) with its
report.json, spec/values.csv and each bench's log and curve files, and
CORE_FOLDER (build/signoff/lna_core) with its report.json. Writes
doc/datasheet.md, the plots in doc/plots and the README's results table.
Every figure comes from the run; RUN NAME says which run that was. Exits
non-zero when a file, a figure or a curve is missing.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import results  # noqa: E402
import rf  # noqa: E402
import trim_codes  # noqa: E402

CORNERS = results.CORNERS
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
FIT_LINE = re.compile(r"^\s+(\w+)\s+(\S+)\s+table\s+(\S+)(?:\s+at\s+(\S+) Hz)?\s*$")
PLOTS = ROOT / "doc" / "plots"

# budget groups, in the order of the signal path, with the plan's term in F - 1
BUDGET_GROUPS = (
    ("input_loop", "input loop and Cb (Lg, Ls, their resistance)"),
    ("m1", "M1 channel and gate"),
    ("gate_feeds", "gate feeds and bias"),
    ("tank", "tank shunt and load inductor"),
    ("cascode", "cascode M2"),
    ("bank", "trim bank"),
    ("buffer", "source-follower buffer"),
    ("other", "other"),
)
PLAN_TERMS = (
    ("input loop", ("input_loop",), "0.22"),
    ("M1 drain and gate noise", ("m1",), "0.20"),
    ("rppd feeds and tank shunt", ("gate_feeds", "tank"), "0.10"),
    ("cascode, trim and buffer", ("cascode", "bank", "buffer"), "0.05"),
)


class DatasheetError(RuntimeError):
    """A file, figure or curve that the datasheet needs is missing or unreadable."""


# ---------------------------------------------------------------------------
# run readers
# ---------------------------------------------------------------------------
def printed(path):
    """Figures printed in one log as name = number; a name printed twice is an error."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in found:
            raise DatasheetError(f"{path}: {name} printed twice")
        found[name] = value
    return found


class Run:
    def __init__(self, folder, core_folder):
        self.folder = Path(folder)
        self.core_folder = Path(core_folder)
        for path in (self.folder / "report.json", self.folder / "spec" / "values.csv",
                     self.core_folder / "report.json"):
            if not path.is_file():
                raise DatasheetError(f"{path}: no such file; run `make signoff` first")
        self.report = json.loads((self.folder / "report.json").read_text())
        self.core_report = json.loads((self.core_folder / "report.json").read_text())

    def bench_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: the run has no {bench} bench at {corner}")
        return folder

    def figures(self, bench, corner):
        folder = self.bench_folder(bench, corner)
        log = folder / ("command.log" if (folder / "command.log").is_file() else "run.log")
        found = printed(log)
        post = folder / "post.log"
        if post.is_file():
            found.update(printed(post))
        return found

    def figure(self, bench, corner, name):
        found = self.figures(bench, corner)
        if name not in found:
            raise DatasheetError(f"{bench} at {corner}: no figure {name}")
        return found[name]

    def said(self, bench, corner, prefix):
        """The rest of the one line of a bench's log that starts with prefix."""
        log = self.bench_folder(bench, corner) / "run.log"
        found = [line.strip()[len(prefix):] for line in log.read_text(errors="replace").splitlines()
                 if line.strip().startswith(prefix)]
        if len(found) != 1:
            raise DatasheetError(f"{log}: {len(found)} lines start with '{prefix.strip()}'")
        return found[0]

    def sample_figures(self, bench, corner, name):
        """One figure from every mismatch sample of a bench at a corner."""
        folders = sorted((self.folder / "spec" / bench).glob(f"{corner}_sample_*"))
        if not folders:
            raise DatasheetError(f"the run has no samples of {bench} at {corner}")
        return [self.figure(bench, folder.name, name) for folder in folders]

    def curve(self, bench, corner, name):
        path = self.bench_folder(bench, corner) / name
        try:
            scale, values = rf.read_wrdata(str(path), 1, complex_values=False)
        except rf.MeasurementError as error:
            raise DatasheetError(str(error)) from None
        return scale, values[:, 0]

    def row_values(self, row):
        """Worst value of a row at each corner, and the number of samples read."""
        found = {}
        with open(self.folder / "spec" / "values.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] == row:
                    # "slow sample 3" and "fast temp=105.0" both count under their corner
                    corner = record["where"].split(" sample ")[0].split(" ")[0]
                    found.setdefault(corner, []).append(float(record["value"]))
        return found


def number(value, digits=4):
    return f"{value:.{digits}g}"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# sections
# ---------------------------------------------------------------------------
DESIGN = """\
duclna is a differential low-noise amplifier for the 2.40-2.48 GHz receive path of a radio
chip, hard IP in IHP SG13G2. It takes a 100 ohm differential port and drives a passive mixer's
input of 250 fF per side. Each half is an inductively degenerated cascode common-source stage
whose input device carries an explicit gate-source cap_cmim, so that noise and input match are
met together at a current set by noise. The load is the measured centre-tapped inductor, fitted
to a Yue pi model and tuned by a 3-bit capacitor bank on static trim pins; a source-follower
buffer drives the mixer, and a damped decoupling block holds the supply against the package's
bond wires. All four blocks are drawn and extracted: the core, lna_core (the input pair with its
bias replica beside M1, the cascodes and the bank), the bias block, the buffer and the
decoupling. Two static pins set the mode: en powers the amplifier down, and lg steps its gain down by about 12 dB by
steering three quarters of the pair's current to vdd through a second set of cascode fingers.

```
 rfin_p --Cb-- Lg --+-- gp --+--Cex--+                 drawn core lna_core
          bias feed-+        M1p     sp -- Ls -- vss
                             dp: M2pa (7 fingers, vcas) + M2pb (21, vcas_hg) -> outp
                                 M2ps (21 steering fingers, vcas_lg) -> vdd
                             outp --+-- trim_bank (t0 t1 t2) --+ outn
                                    load inductor, centre tap to vdd
                                    Rshunt across the tank
                             sf_buffer: outp -> mixp, outn -> mixn (250 fF each)
 rfin_n  (mirror image)
 iref --> bias: 100 uA diode, pmos mirror -> 700 uA into the replica (in lna_core, beside M1)
                loop: replica drain -> sense -> rgate (replica's gate) -> gp, gn (rppd feeds); vcas
                pmos mirror -> ibsf, 400 uA into the sink diode in sf_buffer
                divider -> vmid, vdd/2, where the bank's off switches rest
 en, lg --> bias: mode logic -> vcas, vcas_hg, vcas_lg feeds; power-down holds and switches
        --> sf_buffer: en -> pmos header in the followers' drains
 vdd --> decap: 33.7 pF behind 6.6 ohm -> vss
```"""

PORTS = (
    ("rfin_p, rfin_n", "in", "100 ohm differential RF input, AC-coupled through 10 pF; takes up to "
     "225 fF a side to vss from the pad and its ESD devices at tt, fast and fast at 105 C, where it "
     "was swept (S11 -8.17 dB in low gain at fast and 105 C, noise figure +0.14 dB; 275 fF at fast, "
     "300 fF at tt); not swept at the slow corners (doc/pad.md, `make pad-sweep` on commit 0728060 "
     "and its benches at fast and 105 C)"),
    ("mixp, mixn", "out", "RF output into the passive mixer, 250 fF a side"),
    ("iref", "in", "bias reference, 100 uA sourced from vdd into a diode (about 0.6 V)"),
    ("t0, t1, t2", "in", "static trim code, binary, t2 the most significant bit; 1 = vdd"),
    ("en", "in", "static enable from the chip's logic: 1 = on (vdd), 0 = power-down, under 1 uA"),
    ("lg", "in", "static gain step from the chip's logic, changed between receptions: the step into low gain settles over microseconds; 1 = low gain, about 12 dB less"),
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "ground", ""),
)


def section_design():
    return "## 1. Design\n\n" + DESIGN


def section_ports():
    rows = [(f"`{name}`", kind, text) for name, kind, text in PORTS]
    return ("## 2. Ports and pins\n\nThe top level (cells/duclna.spice) has the following ports.\n\n"
            + table(("port", "direction", "function"), rows))


def section_conditions():
    limits = tomllib.loads((ROOT / "signoff/duclna.limits.toml").read_text())
    rows = [(corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
             corner["res"], corner["cap"]) for corner in limits["corner"]]
    return ("## 3. Operating conditions\n\n"
            "The amplifier works from a 1.08 to 1.32 V supply over -40 to 105 C, with the trim at "
            "the code whose gain peak lies nearest 2.44 GHz. Every row is judged at the four "
            "corners below.\n\n"
            + table(("corner", "MOS", "supply", "temperature", "resistors", "capacitors"), rows))


def section_results(run, run_name):
    return ("## 4. Results\n\nThe table gives every row of the specification and the project's "
            "own rows at each corner.\n\n" + results.table(run.folder, run_name))


def section_budget(run):
    corners = ("tt", "slow")
    figures = {corner: run.figures("budget", corner) for corner in corners}
    for corner in corners:
        for key, _ in BUDGET_GROUPS:
            for name in (f"f1_{key}", f"share_{key}_pct"):
                if name not in figures[corner]:
                    raise DatasheetError(f"budget at {corner}: no figure {name}")
    noise_rows = []
    for key, label in BUDGET_GROUPS:
        cells = [label]
        for corner in corners:
            cells += [number(figures[corner][f"f1_{key}"], 3),
                      f"{figures[corner][f'share_{key}_pct']:.1f}%"]
        noise_rows.append(cells)
    noise_rows.append(["F - 1 in all"] + sum(
        ([number(figures[corner]["f_minus_1"], 3), "100%"] for corner in corners), []))
    noise_rows.append(["noise figure"] + sum(
        ([f"{figures[corner]['nf_db']:.2f} dB", ""] for corner in corners), []))
    plan_rows = []
    for label, keys, term in PLAN_TERMS:
        plan_rows.append([label, f"<= {term}"] + [
            number(sum(figures[corner][f"f1_{key}"] for key in keys), 3) for corner in corners])
    gain_rows = []
    for name, label in (("gain_gate_db", "incident voltage to gate"),
                        ("gain_tank_db", "gate to tank"),
                        ("gain_buffer_db", "tank to mixer load"),
                        ("gain_total_db", "incident voltage to mixer load")):
        gain_rows.append([label] + [f"{run.figure('budget', corner, name):.2f} dB"
                                    for corner in corners])
    return "\n\n".join((
        "## 5. Noise and gain budget",
        "The budget bench (benches/budget.py) groups the per-device contributions of .noise at "
        "2.44 GHz and the best trim code, each as its term in F - 1 and as a share of F - 1.",
        table(("contributor", "tt F - 1", "tt share", "slow F - 1", "slow share"), noise_rows),
        "The design started from the budget below, for the typical corner; the terms are "
        "compared at tt and at slow.",
        table(("term", "budget", "tt", "slow"), plan_rows),
        "The gain splits along the chain as follows, at 2.44 GHz.",
        table(("step", "tt", "slow"), gain_rows),
    ))


def bench_codes(run):
    """Each searching bench's trim code at each corner, as rows of the datasheet's table."""
    try:
        found = trim_codes.codes(run.folder, trim_codes.wanted())
    except trim_codes.TrimCodeError as error:
        raise DatasheetError(str(error)) from None
    head, *rows = trim_codes.table(found)
    return head, rows


def section_trim(run):
    rows, margin_rows = [], []
    for code in range(8):
        rows.append([str(code)] + [f"{run.figure('trim', corner, f'peak_ghz_code{code}'):.4f}"
                                   for corner in CORNERS])
    for name, label in (("trim_code", "best code"), ("peak_err_mhz", "best code's error (MHz)"),
                        ("step_min_mhz", "least step (MHz)"), ("step_max_mhz", "largest step (MHz)"),
                        ("trim_range_margin_mhz", "trim-range margin (MHz)")):
        margin_rows.append([label] + [number(run.figure("trim", corner, name))
                                      for corner in CORNERS])
    return "\n\n".join((
        "## 6. Trim",
        "Each code's gain peak (GHz) at each corner is given below; code 0 has the bank off and "
        "the highest peak.",
        table(("code",) + CORNERS, rows),
        "The best code, the steps and the trim-range margin (the lesser of code 0's peak above "
        "2.44 GHz and code 7's below it) follow.",
        table(("figure",) + CORNERS, margin_rows),
        "Every bench runs the same search on the mixer load alone (the s-parameter bench with its "
        "output ports taken off) and prints the code it chose; `make signoff` fails where two "
        "benches differ at a corner. The codes follow, blank where a bench does not run.",
        table(*bench_codes(run)),
        "Every code's gain curve at each corner follows, from the same trim bench; the shaded "
        "strip is 2.44 GHz plus or minus 20 MHz, the trim row's window.",
        "![trim codes](plots/trim_codes.png)",
    ))


def rows_by_corner(run, names):
    lines = []
    for name, label in names:
        found = run.row_values(name)
        if not found:
            raise DatasheetError(f"the run has no values of row {name}")
        cells = []
        for corner in CORNERS:
            values = found.get(corner)
            if not values:
                cells.append("")
                continue
            pick = min if name.startswith("k_") else max
            cells.append(number(pick(values)))
        lines.append([label] + cells)
    return lines


def section_stability(run):
    names = (("k_dm", "K, differential, k = 0.6"), ("delta_dm", "|Delta|, differential, k = 0.6"),
             ("k_cm", "K, common mode, k = 0.6"), ("delta_cm", "|Delta|, common mode, k = 0.6"),
             ("k_dm_k03", "K, differential, k = 0.3"), ("delta_dm_k03", "|Delta|, differential, k = 0.3"),
             ("k_cm_k03", "K, common mode, k = 0.3"), ("delta_cm_k03", "|Delta|, common mode, k = 0.3"),
             ("ring_dm", "ring ratio, differential kick, k = 0.6"),
             ("ring_cm", "ring ratio, common-mode kick, k = 0.6"),
             ("ring_dm_k03", "ring ratio, differential kick, k = 0.3"),
             ("ring_cm_k03", "ring ratio, common-mode kick, k = 0.3"))
    package = (("k_dm_pkg", "K, differential, k = 0.6"), ("delta_dm_pkg", "|Delta|, differential, k = 0.6"),
               ("k_cm_pkg", "K, common mode, k = 0.6"), ("delta_cm_pkg", "|Delta|, common mode, k = 0.6"),
               ("k_cm_pkg_k03", "K, common mode, k = 0.3"),
               ("delta_cm_pkg_k03", "|Delta|, common mode, k = 0.3"))
    return "\n\n".join((
        "## 7. Stability",
        "Rollett K (least) and |Delta| (most) from 0.1 to 10 GHz with a 100 ohm port beside the "
        "mixer load, and the ring of a current kick into the bare 250 fF loads (the second "
        "peak over the first), are given at the load's coupling k = 0.6 and at k = 0.3. The "
        "fitted load keeps the measured inductance between its ends for any k, so k moves only "
        "the common-mode figures.",
        table(("figure",) + CORNERS, rows_by_corner(run, names)),
        "Through a package, with 1 nH of bond wire in vdd and 0.5 nH in vss (lossless), the input "
        "ports on the board's ground and the mixer loads and output ports on the IP's vss, the "
        "package bench (benches/sparam_pkg.sp) gives the following. The pair has no tail, so its "
        "common-mode current returns through the bond wires; the decoupling block's series "
        "resistor damps the resonance of its capacitance with them.",
        table(("figure",) + CORNERS, rows_by_corner(run, package)),
    ))


def figure_rows(run, entries):
    """One row a figure, (bench, name, label) each: its label, then its value at each corner."""
    return [[label] + [number(run.figure(bench, corner, name)) for corner in CORNERS]
            for bench, name, label in entries]


def section_large_signal(run):
    rows = figure_rows(run, (
        ("compression", "mixp_dc_v", "output DC level, mixp (V)"),
        ("compression", "mixn_dc_v", "output DC level, mixn (V)"),
        ("compression", "gain_40dbm_db", "gain at a -40 dBm tone (dB)"),
        ("compression", "gain_18dbm_db", "gain at a -18 dBm tone (dB)"),
        ("compression", "compression_18dbm_db", "compression at -18 dBm (dB)"),
        ("headroom", "sink_margin_v", "sink headroom at a -30 dBm tone (V)"),
        ("model", "p1db_dbm", "input 1 dB compression point, model (dBm)")))
    stress = figure_rows(run, (
        ("compression", "stress_switch_v", "trim switches (V)"),
        ("compression", "stress_input_v", "input devices M1 (V)"),
        ("compression", "stress_cascode_v", "cascodes M2 (V)"),
        ("compression", "stress_follower_v", "followers M3 (V)"),
        ("compression", "stress_sink_v", "sinks M4 (V)"),
        ("compression", "stress_18dbm_v", "largest, row stress_18dbm (V)")))
    stress.append(["set by"] + [run.said("compression", corner, "stress_18dbm set by ")
                                for corner in CORNERS])
    return "\n\n".join((
        "## 8. Large signals",
        "The buffer's outputs rest at the DC levels below, which the passive mixer's switches "
        "see. The compression bench (benches/compression.sp) drives a 2.44 GHz tone from the "
        "operating point at the best code and reads the gain at the mixer load by a DFT over "
        "16 whole periods, at -40 dBm and at -18 dBm available from the port. The headroom "
        "bench gives the buffer sink's least Vds over saturation during a -30 dBm tone.",
        table(("figure",) + CORNERS, rows),
        "During the same bench's -18 dBm tone, the largest voltage across each group's thin gate "
        "oxide, gate to drain or gate to source of either sign, read from node voltages over the "
        "whole transient, is as follows; the kit rates the thin-oxide MOS at 1.65 V (SG13G2 "
        "Process Specification, sections 2.1 and 2.2). An off trim switch's nodes rest at vmid, "
        "half the supply from a divider in the bias block, so its gate (at 0 V) sees vmid plus "
        "the tank's swing; an on switch's gate sees the supply.",
        table(("thin oxide, most |Vgs| or |Vgd|",) + CORNERS, stress),
    ))


# The largest safe input is a run outside CI (`make safe-input`), recorded in doc/safe_input.md.
SAFE_INPUT = (
    ("fast", "-7.1 dBm (an off trim switch's gate oxide)", "+4.4 dBm (M1's gate to source)",
     "+5.0 dBm (M1's gate to source)"),
    ("slow_cold", "-5.9 dBm (an off trim switch's drain to source)", "+2.8 dBm (M1's gate to source)",
     "+5.4 dBm (M1's gate to source)"),
)
SAFE_INPUT_RUN = "`make safe-input` on commit 5d7ca9e, every block extracted"


def temp_folder(run, bench, corner, temp):
    """The run folder of a bench at a corner and a temperature set by the row's at key."""
    found = [path.name for path in (run.folder / "spec" / bench).glob(f"{corner}_temp_*")
             if float(path.name[len(f"{corner}_temp_"):]) == temp]
    if len(found) != 1:
        raise DatasheetError(f"the run has {len(found)} {bench} folders at {corner}, {temp:g} C")
    return found[0]


def off_rows(run, entries):
    """Power-down figures at -40 and 105 C: (name, label) each, a row a temperature."""
    rows = []
    for name, label in entries:
        for temp in (-40.0, 105.0):
            rows.append([f"{label}, {temp:g} C"]
                        + [number(run.figure("off", temp_folder(run, "off", corner, temp), name))
                           for corner in CORNERS])
    return rows


def section_modes(run):
    high = figure_rows(run, (
        ("ac", "gain_min_db", "gain, least over the band (dB)"),
        ("noise", "nf_max_db", "noise figure, most over the band (dB)"),
        ("sparam", "s11_max_db", "S11, most over the band (dB)"),
        ("sparam", "k_min_dm", "K, differential, least 0.1-10 GHz"),
        ("sparam", "k_min_cm", "K, common mode, least 0.1-10 GHz"),
        ("model", "iip3_dbm", "IIP3, model (dBm)")))
    low = figure_rows(run, (
        ("ac", "gain_low_min_db", "gain, least over the band (dB)"),
        ("ac", "gain_step_min_db", "gain step, least over the band (dB)"),
        ("ac", "gain_step_max_db", "gain step, most over the band (dB)"),
        ("noise", "nf_max_low_db", "noise figure, most over the band (dB)"),
        ("sparam", "s11_max_db_low", "S11, most over the band (dB)"),
        ("sparam", "k_min_dm_low", "K, differential, least 0.1-10 GHz"),
        ("sparam", "k_min_cm_low", "K, common mode, least 0.1-10 GHz"),
        ("model", "iip3_low_dbm", "IIP3, model (dBm)"),
        ("model", "iip3_rise_low_db", "IIP3 rise over high gain, model (dB)"),
        ("trim", "trim_code_low", "trim code, low gain's own search"),
        ("trim", "peak_err_low_mhz", "its peak's distance from 2.44 GHz (MHz)")))
    off = off_rows(run, (("off_current_ua", "current from vdd, worse mode (uA)"),
                         ("off_bias_ua", "  bias block, high gain (uA)"),
                         ("off_buffer_ua", "  buffer, through its header (uA)"),
                         ("off_load_ua", "  load's centre tap: pair and cascodes (uA)"),
                         ("off_core_ua", "  core's vdd: steering fingers (uA)"),
                         ("off_decap_ua", "  decoupling (uA)"),
                         ("iref_off_over_vdd_v", "iref above vdd, most (V)")))
    off += figure_rows(run, (
        ("wake", "wake_up_us", "wake-up to within 1 dB of the settled gain (us)"),
        ("wake", "wake_gain_db", "settled gain after wake-up (dB)"),
        ("bias_loop", "pair_current_en_ma", "pair current, en rising after the supply (mA)")))
    safe = list(SAFE_INPUT)
    return "\n\n".join((
        "## 9. Modes",
        "Two static pins from the chip's logic set the mode: en (1 = on) and lg (1 = low gain); "
        "the benches drive them from vdd or vss through 1 kohm. Every figure below is from the "
        "same run; low gain is measured at the code that the high-gain trim search chose, as a "
        "chip that trims once would use it.",
        "**High gain (en = 1, lg = 0).** The cascode's 28 fingers a side all feed the tank.",
        table(("figure",) + CORNERS, high),
        "**Low gain (en = 1, lg = 1).** The 21 cascode fingers on vcas_hg turn off (their gate at "
        "vmid) and 21 steering fingers on vcas_lg take their share of the pair's current to vdd, "
        "so the tank gets 7/28 of it: about 12 dB less gain, with M1's bias and the input match "
        "kept. The noise figure is stated, bound by no row. The trim bench also searches in low "
        "gain: the tank moves up by a few MHz with the off fingers, and the rows trim_low, "
        "trim_step_low, trim_step_min_low and trim_range_margin_low hold.",
        table(("figure",) + CORNERS, low),
        "**Power-down (en = 0).** The bias loop, the pair, the cascode gates, the followers and "
        "the sinks carry no current: gp, gn, vcas, vcas_hg, vcas_lg and ibsf are held at vss, the "
        "rppd feeds from vdd are opened by switches in series (the cascode gates are fed from "
        "logic outputs, the loop's pull-up through a pmos switch, the mid-supply divider from "
        "the en inverter), the followers' drains by a pmos header, and the reference's two "
        "diodes by footers while a pmos holds iref at vdd, so that the chip's current source "
        "carries nothing. The current is read from a transient 10-12 us after en falls with the "
        "chip's 100 uA falling with it, which the figure excludes; each branch is read from a "
        "copy of the top level with a zero-volt source in each block's supply (benches/off.sp). "
        "Wake-up is read from a -40 dBm tone in 8 ns windows every 100 ns after en rises "
        "(benches/wake.sp). The off rows are judged at -40 and 105 C at every corner; the "
        "temperature then replaces the corner's own, so slow and slow_cold read alike.",
        table(("figure",) + CORNERS, off),
        f"**Largest safe input** ({SAFE_INPUT_RUN}; doc/safe_input.md): the largest tone at "
        "which no device passes the kit's ratings (SG13G2 Process Specification, sections 2.1 "
        "and 2.2: VGS at most 1.65 V, BVDSS at least 2.0 V), and the device that sets it. In "
        "power-down, when the radio's own transmitter leaks into the port, en is low and the "
        "chip's reference off.",
        table(("corner", "high gain", "low gain", "power-down"), safe),
    ))


def section_mismatch(run):
    rows = []
    for name, label, pick in (("mc_gain", "least gain (dB)", min),
                              ("mc_imbalance", "most imbalance (dB)", max)):
        found = run.row_values(name)
        cells = []
        for corner in ("slow", "slow_cold"):
            values = found.get(corner)
            if not values:
                raise DatasheetError(f"the run has no samples of {name} at {corner}")
            cells += [number(pick(values)), str(len(values))]
        rows.append([label] + cells)
    spread = []
    for label, values in (
            ("pair current, p half (mA)", run.row_values("pair_current_mc").get("slow_cold")),
            ("pair current, n half (mA)", run.row_values("pair_current_mc_n").get("slow_cold")),
            ("sink current, p side (mA)", run.sample_figures("power", "slow_cold", "i_buffer_p_ma")),
            ("sink current, n side (mA)", run.sample_figures("power", "slow_cold", "i_buffer_n_ma")),
            ("compression at -18 dBm (dB)", run.row_values("compression_18dbm_mc").get("slow_cold"))):
        if not values:
            raise DatasheetError(f"the run has no samples of {label} at slow_cold")
        spread.append([label, number(min(values)), number(max(values)), number(np.mean(values)),
                       number(np.std(values, ddof=1), 3), str(len(values))])
    return "\n\n".join((
        "## 10. Mismatch",
        "Fixed-seed mismatch samples at 1.08 V and the slow process, at 105 C (slow) and -40 C "
        "(slow_cold), give the following worst values.",
        table(("figure", "slow", "samples", "slow_cold", "samples"), rows),
        "The bias currents are passed between blocks as currents from references sized by area: "
        "the 100 uA reference enters a diode and a pmos mirror gives 700 uA to a replica of seven "
        "fingers of the input device (1:4 to each side's 28) and 400 uA to a diode of eight sink "
        "fingers beside the sinks (1:10). At slow_cold the power bench and the compression bench, "
        "each over the same fixed-seed samples, give the following spread (rows pair_current_mc, "
        "pair_current_mc_n and compression_18dbm_mc; the sink currents are the power bench's).",
        table(("figure", "least", "most", "mean", "sigma", "samples"), spread),
    ))


def fit_lines(run):
    folder = run.folder / "spec" / "fit"
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"{folder}: the run has no fit log")
    rows = []
    for line in logs[0].read_text().splitlines():
        match = FIT_LINE.match(line)
        if match:
            name, model, typed, frequency = match.groups()
            rows.append((name, float(model), float(typed), frequency))
    if not rows:
        raise DatasheetError(f"{logs[0]}: no lines of the model against the table")
    return rows


def fit_unit(name):
    """Display scale and unit of a fitted quantity, by its name."""
    for ending, scale, unit in (("inductance", 1e9, "nH"), ("capacitance", 1e15, "fF"),
                                ("resistance", 1.0, "ohm"), ("resonance", 1e-9, "GHz"),
                                ("frequency", 1e-9, "GHz")):
        if name.endswith(ending):
            return scale, unit
    return 1.0, ""


def section_fit(run):
    rows = []
    for name, model, typed, frequency in fit_lines(run):
        error = 100.0 * (model - typed) / typed
        scale, unit = fit_unit(name)
        at = f"{float(frequency) / 1e9:.2f} GHz" if frequency else ""
        rows.append((name.replace("_", " "), f"{number(typed * scale)} {unit}".strip(),
                     f"{number(model * scale)} {unit}".strip(), f"{error:+.1f}%", at))
    return "\n\n".join((
        "## 11. Load inductor fit",
        "The load is a Yue pi model fitted by inductor/fit.py to the measured figures typed in "
        "inductor/ind2xm1.csv. Every typed figure is given below against the fitted model. The "
        "rows fit_l, fit_q and fit_srf of section 4 hold the low-frequency inductance, the peak Q "
        "and the self-resonance within 5%; the Q peak's frequency is not fitted, and the model "
        "places it well below the measured one.",
        table(("figure", "measured", "model", "error", "at"), rows),
    ))


def section_model(run):
    rows = figure_rows(run, (
        ("model", "trim_code", "best code"),
        ("model", "gain_err_db", "gain error over 2.40-2.48 GHz (dB)"),
        ("model", "gain_err_low_db", "gain error in low gain (dB)"),
        ("model", "gain_244_model_db", "gain at 2.44 GHz, model (dB)"),
        ("model", "gain_244_transistor_db", "gain at 2.44 GHz, transistors (dB)"),
        ("model", "q_tank", "tank Q at the best code"),
        ("model", "p1db_dbm", "input 1 dB compression point (dBm)"),
        ("model", "iip3_tone_dbm", "two-tone level, each tone (dBm)"),
        ("model", "iip3_dbm", "IIP3 (dBm)"),
        ("model", "nf_est_db", "noise figure estimate at 2.44 GHz (dB)"),
        ("noise", "nf_max_db", "noise figure, transistors, most over the band (dB)")))
    tune = []
    for code in range(8):
        cells = [str(code)]
        for corner in CORNERS:
            model = run.figure("model", corner, f"tune_mhz_code{code}") / 1e3
            circuit = run.figure("trim", corner, f"peak_ghz_code{code}")
            cells.append(f"{model:.4f} / {circuit:.4f}")
        tune.append(cells)
    return "\n\n".join((
        "## 12. Model",
        "model/duclna_model.sv is a real-number SystemVerilog model of the amplifier for the "
        "chip's simulations (doc/model.md). Its parameters come from block benches at each "
        "corner: the input stage's gain, tank centre and Q at each code and third-order term, "
        "the buffer's gain and third-order term, and a noise density from .noise, so its noise "
        "figure is an estimate. The model bench compares its gain with the whole circuit's .ac "
        "gain (row model_gain, and model_gain_low in low gain) and runs the model two-tone for IIP3 "
        "in each gain mode (rows iip3_stretch and iip3_rise_low; section 9 gives low gain's).",
        table(("figure",) + CORNERS, rows),
        "The model's noise figure is taken from the input stage's .noise at 2.44 GHz and leaves "
        "out the buffer, so it reads under the noise bench's figure. Two-tone transients of the "
        "transistors at tt and slow_cold, run once outside CI (`make iip3-check`), check the "
        "model's intercept; the figures are recorded in doc/model.md, section \"IIP3 against the "
        "transistors\".",
        "The model's trim tuning, each code's tank centre from the input-stage bench, is given "
        "against the whole circuit's gain peak from the trim bench (GHz, model / circuit).",
        table(("code",) + CORNERS, tune),
    ))


CAVEATS = """\
- Extraction is C-only: Magic extracts each drawn block's wiring capacitance, not its
  resistance. The input devices are signed off as the kit's rfnmos PCells with Magic's
  capacitances, their fingers joined again; the bias block's and the buffer's plain fingers are
  joined where that moves no figure, and the buffer's followers stay split (doc/extraction.md).
- The load inductor's coupling between its halves is assumed: k = 0.6 in every row, with the
  stability rows also at k = 0.3.
- {schematic}
- The noise figure is from .noise; the model's noise figure is an estimate from the input
  stage's .noise.
- The gate and source inductors are series models with a Q of 10 at 2.44 GHz, and the load is
  a fit to a published measurement; none of them is drawn."""

# what each drawn block holds, for the layout section
BLOCK_TEXT = {
    "lna_core":  "input pair with its replica on the axis, cascodes and steering fingers, trim bank",
    "bias":      "reference, pmos mirror array, loop, feeds, cascode-gate drivers, mode logic",
    "sf_buffer": "followers, sinks with their diode, power-down header, gate stoppers",
    "decap":     "five cap_cmim behind the damping rppd",
}


def section_caveats(run):
    notes = run.report["checks"]["spec"].get("notes", [])
    schematic = sorted(set(results.config()["library"]["cells"]) - set(results.drawn_cells(notes)))
    if schematic:
        named = (" and ".join(schematic) + " are judged as schematics with estimated wire loads; "
                 "the drawn blocks are extracted.")
    else:
        named = ("Every block is drawn and judged on its extracted netlist; the wires between "
                 "blocks are the top level's estimated loads until the blocks are assembled.")
    return "## 13. Caveats\n\n" + CAVEATS.format(schematic=named)


def block_report(run, block):
    """A drawn block's own sign-off, beside the core's folder (build/signoff/BLOCK)."""
    path = run.core_folder.parent / block / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run `make signoff` first")
    return json.loads(path.read_text())


def section_layout(run):
    rows = []
    for block in BLOCK_TEXT:
        report = block_report(run, block)
        checks = report["checks"]
        results_of = []
        for name in ("drc", "lvs", "pex", "lef"):
            if name not in checks:
                raise DatasheetError(f"{block}'s run has no {name} check")
            items = checks[name].get("items", [])
            if not items:
                raise DatasheetError(f"{block}'s {name} check has no item")
            results_of.append("; ".join(f"{item['status']} {item['text']}".replace("|", "/")
                                        for item in items))
        area = report.get("figures", {}).get(f"{block}.area_um2")
        if area is None:
            raise DatasheetError(f"{block}'s run has no area figure")
        rows.append((block, BLOCK_TEXT[block], f"{area:.0f}", report["verdict"]) + tuple(results_of))
    return "\n\n".join((
        "## 14. Layout",
        "Each block is drawn by its own script, layout/BLOCK.py, and signed off on its own "
        "configuration, signoff/BLOCK.toml, in the same run: DRC in the kit's deck, LVS, C-only "
        "extraction, the LEF view that Magic writes from the GDS, and one row on the block alone.",
        table(("block", "holds", "area (um2)", "verdict", "DRC", "LVS", "extraction", "LEF"), rows),
        "\n\n".join(f"![{block} layout](plots/{block}_layout.png)" for block in BLOCK_TEXT),
    ))


# ---------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------
def plot_all(run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    PLOTS.mkdir(parents=True, exist_ok=True)
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:purple", "tab:red")))

    figure, (gain_axes, s11_axes) = pyplot.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        freq, gain = run.curve("ac", corner, "gain_curve.dat")
        gain_axes.plot(freq / 1e9, gain, color=colours[corner], label=corner)
        path = run.bench_folder("sparam", corner) / "sparam.dat"
        try:
            sfreq, values = rf.read_wrdata(str(path), 16)
        except rf.MeasurementError as error:
            raise DatasheetError(str(error)) from None
        sdd, _ = rf.mixed_mode(values.reshape(len(sfreq), 4, 4))
        keep = (sfreq >= 1e9) & (sfreq <= 5e9)
        s11_axes.plot(sfreq[keep] / 1e9, 20 * np.log10(abs(sdd[keep, 0, 0])),
                      color=colours[corner], label=corner)
    for axes in (gain_axes, s11_axes):
        axes.axvspan(2.40, 2.48, color="0.9")
        axes.grid(True, color="0.8")
    gain_axes.set_ylabel("gain to mixer load (dB)")
    s11_axes.set_ylabel("differential S11 (dB)")
    s11_axes.set_xlabel("frequency (GHz)")
    gain_axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "gain_s11.png", dpi=90)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        freq, nf = run.curve("noise", corner, "nf_curve.dat")
        axes.plot(freq / 1e9, nf, color=colours[corner], label=corner)
    axes.axvspan(2.40, 2.48, color="0.9")
    axes.grid(True, color="0.8")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "noise_figure.png", dpi=90)
    pyplot.close(figure)

    figure, grid = pyplot.subplots(2, 2, figsize=(7, 5), sharex=True, sharey=True)
    for axes, corner in zip(grid.flat, CORNERS):
        for code in range(8):
            freq, gain = run.curve("trim", corner, f"trim_curve_code{code}.dat")
            axes.plot(freq / 1e9, gain, color=pyplot.cm.viridis(code / 7), label=str(code))
        axes.axvspan(2.42, 2.46, color="0.9")
        axes.set_title(corner, fontsize=9)
        axes.grid(True, color="0.8")
    grid[0, 0].legend(title="code", fontsize=6, title_fontsize=7, loc="lower left")
    for axes in grid[1]:
        axes.set_xlabel("frequency (GHz)")
    for axes in grid[:, 0]:
        axes.set_ylabel("gain (dB)")
    figure.tight_layout()
    figure.savefig(PLOTS / "trim_codes.png", dpi=90)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# document
# ---------------------------------------------------------------------------
def document(run, run_name):
    parts = [
        "# duclna datasheet",
        f"Generated by scripts/datasheet.py (`make datasheet`) from {run_name}; every figure "
        "below is from that run.",
        section_design(),
        section_ports(),
        section_conditions(),
        section_results(run, run_name),
        "Gain and S11 over 1-5 GHz at the four corners (the band shaded), and the noise figure "
        "around the band, from the same run's ac, sparam and noise benches:\n\n"
        "![gain and S11](plots/gain_s11.png)\n\n![noise figure](plots/noise_figure.png)",
        section_budget(run),
        section_trim(run),
        section_stability(run),
        section_large_signal(run),
        section_modes(run),
        section_mismatch(run),
        section_fit(run),
        section_model(run),
        section_caveats(run),
        section_layout(run),
    ]
    return "\n\n".join(parts) + "\n"


def main(argv):
    if len(argv) not in (2, 3, 4):
        raise SystemExit(__doc__)
    run_name = argv[1]
    folder = Path(argv[2]) if len(argv) > 2 else ROOT / "build/signoff/duclna"
    core = Path(argv[3]) if len(argv) > 3 else ROOT / "build/signoff/lna_core"
    try:
        run = Run(folder, core)
        text = document(run, run_name)
        plot_all(run)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    (ROOT / "doc" / "datasheet.md").write_text(text)
    results.main(["results.py", str(folder), str(ROOT / "README.md"), run_name])


if __name__ == "__main__":
    main(sys.argv)
