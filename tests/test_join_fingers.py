# ---------------------------------------------------------------------------
# test_join_fingers.py  extracted fingers joined into the devices that sign off
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import join_fingers  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.6825p pd=3.89u as=0.6825p ps=3.89u w=3.5u l=0.13u pre_layout=0 rfmode=1"
CASCODE = "X90 outp vcas x_dp vss sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u pre_layout=0"
SCHEMATIC = """\
.subckt lna_pair gp gn sp sn outp outn vcas vss
XM1p1 dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1p2 dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
.ends lna_pair
"""


def join(text, fingers, width, length, **options):
    return join_fingers.join(text, (fingers, width, length), **options)


def extracted(fingers, flipped=0):
    lines = [".subckt core gp sp outp vcas vss", CASCODE]
    for k in range(fingers):
        nets = "sp gp x_dp" if k < flipped else "x_dp gp sp"
        lines.append(f"X{k} {nets} vss {FINGER}")
    lines += ["Cw0 gp vss 1.84e-14", "Cw1 gp sp", "+ 1.19e-14", ".ends core"]
    return "\n".join(lines) + "\n"


def test_schematic_size_is_read():
    fingers, width, length = join_fingers.schematic_instance(SCHEMATIC)
    assert (fingers, width, length) == (7, pytest.approx(3.5e-6), pytest.approx(0.13e-6))


def test_the_pairs_own_schematic_reads_as_one_rf_size():
    # The split cascodes and the steering devices are plain devices: only the
    # input devices set the size.
    text = (ROOT / "cells" / "lna_pair.spice").read_text()
    fingers, width, length = join_fingers.schematic_instance(text)
    assert (fingers, width, length) == (7, pytest.approx(3.5e-6), pytest.approx(0.13e-6))


def test_plain_cascode_and_steering_fingers_are_kept():
    device = CASCODE.split(" vss ", 1)[1]
    plain = [f"X91 outp vcas x_dp vss {device}", f"X92 x_dp vcas_hg outp vss {device}",
             f"X93 vdd vcas_lg x_dp vss {device}"]
    text = extracted(7).replace(CASCODE, "\n".join(plain))
    out = join(text, 7, 3.5e-6, 0.13e-6)
    assert all(line in out.splitlines() for line in plain)
    assert [line for line in out.splitlines() if "rfmode=1" in line] == [
        "Xrf0_0 x_dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 pre_layout=0"]


@pytest.mark.parametrize("flipped", [0, 5, 14])
def test_fourteen_fingers_make_two_instances_with_source_on_the_port(flipped):
    text = join(extracted(14, flipped), 7, 3.5e-6, 0.13e-6)
    instances = [line for line in text.splitlines() if "rfmode=1" in line]
    assert instances == [
        "Xrf0_0 x_dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 pre_layout=0",
        "Xrf0_1 x_dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 pre_layout=0",
    ]


def test_joined_rf_instances_carry_pre_layout_0_as_magics_fingers_do():
    # Magic writes pre_layout=0 on every finger: the extraction supplies the layout's
    # parasitics, so the kit's model must not add its own estimate (its default, 1) on top
    instances = [line.split() for line in join(extracted(14, 5), 7, 3.5e-6, 0.13e-6).splitlines()
                 if "rfmode=1" in line]
    assert len(instances) == 2
    assert all("pre_layout=0" in tokens for tokens in instances)


def test_rf_fingers_that_differ_in_pre_layout_fail():
    first = f"X0 x_dp gp sp vss {FINGER}"
    text = extracted(7).replace(first, first.replace("pre_layout=0", "pre_layout=1"))
    with pytest.raises(ValueError):
        join(text, 7, 3.5e-6, 0.13e-6)


def test_other_lines_and_capacitances_are_kept():
    text = join(extracted(7), 7, 3.5e-6, 0.13e-6)
    assert CASCODE in text
    assert "Cw0 gp vss 1.84e-14" in text
    assert "Cw1 gp sp + 1.19e-14" not in text and "Cw1 gp sp 1.19e-14" in text
    assert text.count("rfmode=1") == 1


@pytest.mark.parametrize("fingers", [6, 8, 13])
def test_fingers_that_do_not_divide_fail(fingers):
    with pytest.raises(ValueError):
        join(extracted(fingers), 7, 3.5e-6, 0.13e-6)


def first_finger_with(width):
    first = f"X0 x_dp gp sp vss {FINGER}"
    return extracted(7).replace(first, first.replace("w=3.5u", f"w={width}"))


def test_finger_of_another_width_fails():
    with pytest.raises(ValueError):
        join(first_finger_with("2.5u"), 7, 3.5e-6, 0.13e-6)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        join(first_finger_with("3.5q"), 7, 3.5e-6, 0.13e-6)


def test_missing_file_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout/join_fingers.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "none2.spice"), str(out)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "join_fingers" in run.stderr
    assert not out.exists()


def test_end_dummies_on_one_net_are_left_out():
    device = CASCODE.split(" vss ", 1)[1]
    dummy = f"X95 vss vss vss vss {device}"
    tied = f"X96 vss vss x_dp vss {device}"
    text = extracted(7).replace(CASCODE, CASCODE + "\n" + dummy + "\n" + tied)
    out = join(text, 7, 3.5e-6, 0.13e-6).splitlines()
    assert dummy not in out and tied in out and CASCODE in out


# plain fingers, as Magic writes a bias mirror of three fingers and a follower of two
MIRROR = """\
.subckt blk ibsf pmirror vdd vss
X0 ibsf pmirror vdd vdd sg13_lv_pmos ad=0.9p pd=6.6u as=1.6p ps=12.6u w=5u l=1u pre_layout=0
X1 vdd pmirror ibsf vdd sg13_lv_pmos ad=1.6p pd=12.6u as=0.9p ps=6.6u w=5u l=1u pre_layout=0
X2 ibsf pmirror vdd vdd sg13_lv_pmos ad=0.9p pd=6.6u as=0.9p ps=6.6u w=5u l=1u pre_layout=0
X3 vdd_f gate_p mixp vss sg13_lv_nmos ad=0.6p pd=4.2u as=0.6p ps=4.2u w=3.5u l=0.13u pre_layout=0
X4 mixp gate_p vdd_f vss sg13_lv_nmos ad=0.6p pd=4.2u as=0.6p ps=4.2u w=3.5u l=0.13u pre_layout=0
X5 ibsf pmirror vdd vdd sg13_lv_pmos ad=0.9p pd=6.6u as=0.9p ps=6.6u w=5u l=0.5u pre_layout=0
C0 ibsf vss 1.5e-15
.ends blk
"""


def test_plain_fingers_sharing_four_nets_join_with_their_areas():
    out = join_fingers.join(MIRROR, None, plain=True).splitlines()
    mirror = [line for line in out if "l=1u" in line]
    # ibsf is a port and vdd too, so the joined drain is where most fingers have it;
    # the flipped finger's drain area lands on the joined source
    assert mirror == ["Xj0 ibsf pmirror vdd vdd sg13_lv_pmos ad=2.7p pd=19.8u as=4.1p ps=31.8u "
                      "w=15u l=1u ng=3 pre_layout=0"]
    assert [line for line in out if "l=0.5u" in line] == [
        "Xj2 ibsf pmirror vdd vdd sg13_lv_pmos ad=0.9p pd=6.6u as=0.9p ps=6.6u "
        "w=5u l=0.5u ng=1 pre_layout=0"]
    assert "C0 ibsf vss 1.5e-15" in out
    assert sum("sg13_lv" in line for line in out) == 3


def test_plain_fingers_stay_split_without_plain_or_on_a_split_net():
    lines = MIRROR.splitlines()
    assert join_fingers.join(MIRROR, None).splitlines() == lines
    out = join_fingers.join(MIRROR, None, plain=True, split=["mixp"]).splitlines()
    assert lines[4] in out and lines[5] in out
    assert sum("sg13_lv" in line for line in out) == 4


def test_alike_fingers_on_a_copies_net_are_written_once_with_m():
    # X3 and X4 are one finger turned both ways round: one instance of two copies;
    # an end finger with other junction areas is an instance of its own
    text = MIRROR.replace(
        "C0 ibsf vss", "X6 mixp gate_p vdd_f vss sg13_lv_nmos ad=0.6p pd=4.2u as=1.1p ps=7.7u "
        "w=3.5u l=0.13u pre_layout=0\nC0 ibsf vss")
    out = join_fingers.join(text, None, plain=True, copies=["gate_p"]).splitlines()
    copies = [line for line in out if "gate_p" in line]
    assert copies == [
        "Xc1 mixp gate_p vdd_f vss sg13_lv_nmos ad=0.6p as=0.6p l=0.13u pd=4.2u pre_layout=0 "
        "ps=4.2u w=3.5u m=2",
        "Xc3 mixp gate_p vdd_f vss sg13_lv_nmos ad=0.6p as=1.1p l=0.13u pd=4.2u pre_layout=0 "
        "ps=7.7u w=3.5u m=1"]
    # the mirror's fingers join as before
    assert any(line.startswith("Xj0 ibsf pmirror vdd vdd") and "ng=3" in line for line in out)


def test_rf_finger_without_an_rf_schematic_fails():
    with pytest.raises(ValueError):
        join_fingers.join(extracted(7), None)


def test_a_schematic_without_rf_devices_reads_as_none():
    assert join_fingers.schematic_instance(MIRROR) is None
