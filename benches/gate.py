# ---------------------------------------------------------------------------
# gate.py  input gate admittance, drawn core against schematic
# ---------------------------------------------------------------------------
"""Command bench: the admittance at the drawn core's gates, as signed off and
as drawn in the schematic, at the corner that signoff gives.

The comparison is like for like: the signed netlist's devices carry
pre_layout=0, at which the kit's model leaves the layout's parasitics to the
extraction, so the schematic is simulated from copies whose RF devices carry
pre_layout=0 too (its plain devices set no figure here). The ratios then read
what the extraction adds to the devices themselves.

Each netlist is simulated alone: the gates are driven from a DC source at
VGATE with an AC unit on gp, the sources are grounded, and the drains, the
cascode gates and the bank sit at the supply. Cex stays in, so the figures are
those of the gate node that the input match sees. Prints, for each netlist and
for their ratio, Cin = Im(Y11)/w and Rin = Re(1/Y11) at 2.44 GHz, and gm.
Exits non-zero when a simulation fails or a figure cannot be read.
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("cin_ff", "rin_ohm", "gm_ms", "id_ma")
VGATE = 0.63

DECK = """\
* gate admittance of the drawn core
.include {header}
{includes}
Vdp outp 0 DC {{vdd}}
Vdn outn 0 DC {{vdd}}
Vcas vcas 0 DC {{vdd}}
Vcas_hg vcas_hg 0 DC {{vdd}}
Vsteer vsteer 0 DC {{vdd}}
Vbank vmid 0 DC {{vdd/2}}
Vgp gp 0 DC {vgate} AC 1
Vgn gn 0 DC {vgate}
Xcore gp gn 0 0 outp outn vcas vcas_hg 0 0 0 0 vmid vsteer 0 vsteer 0 lna_core

.control
set num_threads=1
op
let id = -i(Vdp) * 1000
set id_text = "$&id"
ac lin 1 2.44e9 2.44e9
let y11 = -i(Vgp)
let cin = imag(y11) / (2 * pi * 2.44e9) * 1e15
let rin = real(1 / y11)
let gm = abs(i(Vdp)) * 1000
echo "cin_ff = $&cin"
echo "rin_ohm = $&rin"
echo "gm_ms = $&gm"
echo "id_ma = $id_text"
.endc
.end
"""


def deck(header, netlists, vgate=VGATE):
    includes = "\n".join(f".include {path}" for path in netlists)
    return DECK.format(header=header, includes=includes, vgate=vgate)


def figures(log):
    """The figures a deck printed, each exactly once; raises on anything else."""
    return rf.figures(log, FIGURES, "gate")


def simulate(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                         capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise RuntimeError(f"gate: ngspice failed on {name}.sp, see {name}.log")
    return figures(run.stdout)


def schematic_files():
    """The drawn core's schematic files, as signoff/duclna.toml lists them."""
    config = tomllib.loads((ROOT / "signoff/duclna.toml").read_text())
    core = next(cell for cell in config["cell"] if cell["name"] == "lna_core")
    return [ROOT / path for path in core["schematic"]]


def without_estimate(paths, folder):
    """Copies in FOLDER of the schematic files, every rfmode=1 device given pre_layout=0;
    raises when no file has one or a device names pre_layout already."""
    copies, found = [], 0
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            code, mark, comment = line.partition(";")
            tokens = code.split()
            if tokens and not tokens[0].startswith("*") and "rfmode=1" in tokens:
                if any(token.startswith("pre_layout=") for token in tokens):
                    raise ValueError(f"gate: an RF device names pre_layout already: {line}")
                code = code.rstrip() + " pre_layout=0" + (" " if mark else "")
                found += 1
            lines.append(code + mark + comment)
        copy = Path(folder) / f"schematic_{Path(path).name}"
        copy.write_text("\n".join(lines) + "\n")
        copies.append(copy)
    if not found:
        raise ValueError("gate: the schematic has no rfmode=1 device")
    return copies


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    signed = simulate(folder, "signed", deck(header, [os.environ["SIGNOFF_NETLIST"]]))
    drawn = simulate(folder, "schematic", deck(header, without_estimate(schematic_files(), folder)))
    for name in FIGURES:
        print(f"{name}_signed = {signed[name]:.6g}")
        print(f"{name}_schematic = {drawn[name]:.6g}")
    for name in ("cin_ff", "rin_ohm", "gm_ms"):
        print(f"{name.split('_')[0]}_ratio = {signed[name] / drawn[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError) as error:
        sys.exit(str(error))
