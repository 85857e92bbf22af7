# ---------------------------------------------------------------------------
# test_budget.py  noise and gain budget on known cases
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402

SOURCE_DENSITY = math.sqrt(4 * budget.BOLTZMANN * budget.T0 * budget.R_SOURCE)

# contributions of the small blocks, named as ngspice 45 names them
KNOWN_GROUPS = {
    "onoise_r.xdut.xlgp.r_g":                             "input_loop",
    "onoise_r.xdut.xlsn.r_s":                             "input_loop",
    "onoise_r.xdut.xcbn.r1":                              "input_loop",
    "onoise_r.xdut.xcore.x8.r1":                          "input_loop",
    "onoise_n.xdut.xcore.xrf0_0.nsg13_lv_nmos":           "m1",
    "onoise_n.xdut.xcore.xrf1_0.nsg13_lv_nmos":           "m1",
    "onoise_n.xdut.xbias.xfeed_p.nr1":                    "gate_feeds",
    "onoise_n.xdut.xbias.xreplica_input.nsg13_lv_nmos":   "gate_feeds",
    "onoise_n.xdut.xrshunt.nr1":                          "tank",
    "onoise_r.xdut.xload.r_p":                            "tank",
    "onoise_r.xdut.xload.rsub_n":                         "tank",
    "onoise_n.xdut.xcore.x2.nsg13_lv_nmos":               "cascode",
    "onoise_n.xdut.xbias.xcascode_feed.nr1":              "cascode",
    "onoise_r.xdut.xbias.xcascode_bypass1.r1":            "cascode",
    "onoise_n.xdut.xcore.x0.nsg13_lv_nmos":               "bank",
    "onoise_r.xdut.xcore.x1.r1":                          "bank",
    "onoise_n.xdut.xcore.x14.nr1":                        "bank",
    "onoise_n.xdut.xcore.x21.nsg13_lv_nmos":              "bank",
    "onoise_n.xdut.xcore.x61.nsg13_lv_pmos":              "bank",
    "onoise_r.xdut.xcore.x40.r1":                         "bank",
    "onoise_n.xdut.xbuf.xrgp.nr1":                        "buffer",
    "onoise_n.xdut.xbuf.xm3p.nsg13_lv_nmos":              "buffer",
    "onoise_n.xdut.xbias.xp_sink.nsg13_lv_pmos":          "buffer",
    "onoise_n.xdut.xbias.xmid_upper.nr1":                 "bank",
    "onoise_n.xdut.xcore.x9.nsg13_lv_nmos":               "other",
    "onoise_r.xdut.xcore.rfloat0":                        "other",
    "onoise_r.xcmixp.r1":                                 "other",
    "onoise_rt0":                                         "other",
    "onoise_n.xdut.xcore.x999.nsg13_lv_nmos":             "other",
    "onoise_q.xdut.xlna2.q1":                             "other",
}

# the schematic core, walked through lna_pair and trim_bank
SCHEMATIC_GROUPS = {
    "onoise_n.xdut.xcore.xpair.xm1p1.nsg13_lv_nmos":      "m1",
    "onoise_n.xdut.xcore.xpair.xm2nb.nsg13_lv_nmos":      "cascode",
    "onoise_n.xdut.xcore.xpair.xm2na.nsg13_lv_nmos":      "cascode",
    "onoise_n.xdut.xcore.xpair.xm2ps.nsg13_lv_nmos":      "cascode",
    "onoise_r.xdut.xcore.xpair.xcexp.r1":                 "input_loop",
    "onoise_n.xdut.xcore.xpair.xmr1.nsg13_lv_nmos":       "gate_feeds",
    "onoise_n.xdut.xcore.xpair.xmr2.nsg13_lv_nmos":       "cascode",
    "onoise_n.xdut.xcore.xtrim.xs0.nsg13_lv_nmos":        "bank",
    "onoise_n.xdut.xcore.xtrim.xr2b.nr1":                 "bank",
    "onoise_n.xdut.xcore.xtrim.xp1.nsg13_lv_pmos":        "bank",
    "onoise_n.xdut.xcore.xtrim.xn2.nsg13_lv_nmos":        "bank",
    "onoise_r.xdut.xcore.xtrim.xcfixp.r1":                "bank",
}


def cells(*files):
    return budget.subcircuits("".join(Path(path).read_text() for path in files))


def known_cells():
    return cells(CASES / "budget_cells.spice", ROOT / "cells/duclna.spice")


def noise_vectors(devices, inoise):
    """One noise point: each device a thermal generator, the total their root sum of squares."""
    vectors = [("frequency", budget.FREQUENCY), ("inoise_spectrum", inoise)]
    for name, density in devices.items():
        vectors += [(name, density), (f"{name}_thermal", density), (f"{name}_1overf", 0.0)]
    vectors.append(("onoise_spectrum", math.sqrt(sum(value ** 2 for value in devices.values()))))
    return vectors


def raw_text(vectors, flags="real"):
    """An ascii raw file of one point as ngspice 45 writes it."""
    lines = ["Title: * budget case", "Date: today", "Plotname: case", f"Flags: {flags}",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(vectors)]
    values = [f"{value.real:.15e},{value.imag:.15e}" if flags == "complex" else f"{value:.15e}"
              for _, value in vectors]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# grouping
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, group", KNOWN_GROUPS.items())
def test_extracted_names_fall_in_their_group(name, group):
    assert budget.group_of(name, known_cells()) == group


@pytest.mark.parametrize("name, group", SCHEMATIC_GROUPS.items())
def test_schematic_names_fall_in_their_group(name, group):
    schematic = cells(*(ROOT / f"cells/{cell}.spice" for cell in
                        ("lna_core", "lna_pair", "trim_bank", "bias", "sf_buffer", "duclna")))
    assert budget.group_of(name, schematic) == group


def test_every_group_is_named_and_each_name_counted_once():
    devices = dict.fromkeys(KNOWN_GROUPS, 1e-9)
    figures = budget.noise_budget(noise_vectors(devices, SOURCE_DENSITY), known_cells())
    for group in budget.GROUPS:
        expected = sum(1 for name in KNOWN_GROUPS if KNOWN_GROUPS[name] == group)
        assert figures[f"share_{group}_pct"] == pytest.approx(100 * expected / len(KNOWN_GROUPS))


def test_generators_are_not_counted_beside_their_device():
    vectors = noise_vectors({"onoise_r.xdut.xlgp.r_g": 2e-9, "onoise_n.xdut.xrshunt.nr1": 1e-9}, 1e-9)
    assert budget.device_totals(vectors) == {"onoise_r.xdut.xlgp.r_g": 2e-9,
                                             "onoise_n.xdut.xrshunt.nr1": 1e-9}


# ---------------------------------------------------------------------------
# arithmetic
# ---------------------------------------------------------------------------
def test_shares_add_to_100_and_terms_to_f_minus_1():
    devices = {"onoise_r.xdut.xlgp.r_g": 3e-9, "onoise_n.xdut.xcore.xrf0_0.nsg13_lv_nmos": 4e-9}
    figures = budget.noise_budget(noise_vectors(devices, SOURCE_DENSITY), known_cells())
    shares = [figures[f"share_{group}_pct"] for group in budget.GROUPS]
    terms = [figures[f"f1_{group}"] for group in budget.GROUPS]
    assert sum(shares) == pytest.approx(100)
    assert figures["share_input_loop_pct"] == pytest.approx(36)
    assert figures["share_m1_pct"] == pytest.approx(64)
    assert sum(terms) == pytest.approx(figures["f_minus_1"])
    assert figures["f_minus_1"] == pytest.approx(1)


def test_noisy_100_ohm_at_290_k_reads_f_minus_1_of_1(tmp_path):
    # A slip of the factor 4 in 4 k T R would read F - 1 = 4 or 0.25 here.
    shutil.copy(CASES / "budget_known.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "budget_known.sp"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    vectors = budget.read_raw((tmp_path / "noise.raw").read_text())
    figures = budget.noise_budget(vectors, known_cells())
    assert figures["f_minus_1"] == pytest.approx(1, rel=1e-4)
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["share_other_pct"] == pytest.approx(100)


def test_gain_steps_multiply_to_the_chain():
    vectors = [("frequency", complex(budget.FREQUENCY)), ("v(vs)", 1 + 0j),
               ("v(xdut.gp)", 0.6 + 0.2j), ("v(xdut.gn)", -0.6 - 0.2j),
               ("v(xdut.outp)", -3 + 1j), ("v(xdut.outn)", 3 - 1j),
               ("v(mixp)", -2.4 + 0.9j), ("v(mixn)", 2.4 - 0.9j)]
    figures = budget.gain_budget(budget.read_raw(raw_text(vectors, "complex")))
    assert figures["gain_gate_db"] == pytest.approx(20 * math.log10(abs(1.2 + 0.4j) / 0.5))
    assert figures["gain_total_db"] == pytest.approx(20 * math.log10(abs(4.8 - 1.8j) / 0.5))


# ---------------------------------------------------------------------------
# missing or garbled output
# ---------------------------------------------------------------------------
GOOD_RAW = raw_text(noise_vectors({"onoise_r.xdut.xlgp.r_g": 2e-9}, 1e-9))


@pytest.mark.parametrize("text", [
    "",
    GOOD_RAW.rsplit("\t", 1)[0],
    GOOD_RAW.replace("No. Variables: 6", "No. Variables: 7"),
    GOOD_RAW.replace("No. Points: 1", "No. Points: 2"),
    GOOD_RAW.replace("2.000000000000000e-09", "2.0e-09x", 1),
    GOOD_RAW.replace("\t2\tonoise", "\t9\tonoise"),
])
def test_garbled_raw_fails(text):
    with pytest.raises(ValueError):
        budget.read_raw(text)


def test_device_that_is_not_its_generators_fails():
    vectors = noise_vectors({"onoise_r.xdut.xlgp.r_g": 2e-9}, 1e-9)
    vectors[2] = ("onoise_r.xdut.xlgp.r_g", 2.1e-9)
    with pytest.raises(ValueError):
        budget.device_totals(vectors)


def test_groups_short_of_the_total_fail():
    vectors = noise_vectors({"onoise_r.xdut.xlgp.r_g": 2e-9}, 1e-9)
    vectors[-1] = ("onoise_spectrum", 2.02e-9)
    with pytest.raises(ValueError):
        budget.noise_budget(vectors, known_cells())


@pytest.mark.parametrize("log", ["", "trim_code = 3\ntrim_code = 3\n", "trim_code = x\n"])
def test_trim_code_missing_or_repeated_fails(log):
    with pytest.raises(ValueError):
        budget.trim_code(log)


def test_missing_raw_files_fail(tmp_path):
    with pytest.raises(ValueError):
        budget.results(tmp_path, "trim_code = 3\n", known_cells())


def test_failed_simulation_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "no_header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "budget_cells.spice"))
    run = subprocess.run([sys.executable, str(ROOT / "benches/budget.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout
