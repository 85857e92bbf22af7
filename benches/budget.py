# ---------------------------------------------------------------------------
# budget.py  noise and gain budget at 2.44 GHz
# ---------------------------------------------------------------------------
"""Command bench: the noise factor's terms and the gain's steps at 2.44 GHz,
at the corner that signoff gives and at the trim code that every bench
selects. Exits non-zero when a simulation fails, a vector cannot be read,
or the groups do not add up to the total output noise.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
FREQUENCY     = 2.44e9
BOLTZMANN     = 1.380649e-23
T0            = 290.0
R_SOURCE      = 100.0
SUM_TOLERANCE = 0.005
RSS_TOLERANCE = 1e-6
GROUPS        = ("input_loop", "m1", "gate_feeds", "tank", "cascode", "bank", "buffer", "other")
BLOCKS        = ("lna_core", "bias", "sf_buffer")
TOTAL         = "onoise_spectrum"
INPUT         = "inoise_spectrum"
TRIM_CODE     = re.compile(r"^trim_code = (\d+)\s*$")

DECK = """\
* noise and gain budget
.include {header}
.include {netlist}
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include {root}/benches/fixture.inc
.include {root}/benches/source.inc

.control
set num_threads=1
.include {root}/benches/trim_select.inc
echo "trim_code = $&trim_code"
set filetype=ascii

* contributions
* The last argument, points per summary, makes ngspice keep every generator's
* contribution as a vector of the noise plot.
noise v(mixp, mixn) Vs lin 1 {frequency} {frequency} 1
write noise.raw

* gain steps
ac lin 1 {frequency} {frequency}
write ac.raw v(vs) v(xdut.gp) v(xdut.gn) v(xdut.outp) v(xdut.outn) v(mixp) v(mixn)
.endc
.end
"""


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str


# ---------------------------------------------------------------------------
# netlists
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """One instance line: its nets and its model (subcircuit name or element type)."""
    tokens = line.replace("=", " = ").split()
    words = []
    for index, token in enumerate(tokens):
        if token == "=" or (index + 1 < len(tokens) and tokens[index + 1] == "="):
            break
        words.append(token)
    name = words[0]
    if name[0] == "x":
        return Device(name, tuple(words[1:-1]), words[-1])
    return Device(name, tuple(words[1:3]), name[0])


def subcircuits(text):
    """Each subcircuit's ports and instances, by name."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = cells[words[1]] = {"ports": ports, "devices": {}}
        elif words[0] == ".ends":
            current = None
        elif current is not None and not line.startswith("."):
            found = device(line)
            current["devices"][found.name] = found
    return cells


# ---------------------------------------------------------------------------
# grouping
# ---------------------------------------------------------------------------
def top_group(found):
    """Instances of the top level: inductors, blocks, shunt and wire loads."""
    nets = set(found.nets)
    if found.model in ("gate_inductor", "source_inductor"):
        return "input_loop"
    if found.model == "cap_cmim" and nets & {"rfin_p", "rfin_n"}:
        return "input_loop"
    if found.model == "load_inductor":
        return "tank"
    if found.model in ("rppd", "rsil") and {"outp", "outn"} <= nets:
        return "tank"
    return "other"


# the bank's nets at the core's level: the switches' nodes and the mid-supply level
BANK_NETS = {"x0a", "x0b", "x1a", "x1b", "x2a", "x2b", "vmid"}


def core_group(found):
    """Core devices by model and terminal nets, since extraction renumbers them."""
    nets = set(found.nets)
    if found.model.startswith("sg13_lv_nmos"):
        gate = found.nets[1]
        if gate in ("gp", "gn"):
            return "m1"
        if gate in ("vcas", "vcas_hg", "vcas_lg"):
            return "cascode"
        if gate in ("t0", "t1", "t2"):
            return "bank"
        # the pair's replica, in the core beside M1, is part of the bias loop
        if gate == "rgate":
            return "gate_feeds"
    if any(net.startswith("xtrim_") or net in BANK_NETS for net in nets):
        return "bank"
    if found.model == "cap_cmim":
        if nets == {"outp", "outn"}:
            return "bank"
        # Cex's series resistance sits in the gate-source loop
        if nets in ({"gp", "sp"}, {"gn", "sn"}):
            return "input_loop"
    return "other"


def bias_group(found):
    """Bias devices by what they feed: the cascode's gate, the sinks' current, the
    bank's mid-supply level, or else the pair's gate (the reference and the loop)."""
    nets = set(found.nets) - {"vdd", "vss"}
    if nets & {"vcas", "vcas_hg", "vcas_lg"}:
        return "cascode"
    if "ibsf" in nets:
        return "buffer"
    if "vmid" in nets:
        return "bank"
    return "gate_feeds"


RULES = {
    "duclna": top_group,
    "lna_core": core_group,
    "bias": bias_group,
    "sf_buffer": lambda found: "buffer",
}


def device_path(vector):
    """Instance path of a contribution: onoise_r.xdut.xlgp.r_g -> [xdut, xlgp, r_g]."""
    name = vector[len("onoise_"):]
    match = re.match(r"^[a-z]\.(.+)$", name)
    return (match.group(1) if match else name).split(".")


def group_of(vector, cells):
    """The group of one device's contribution; names outside the amplifier go to other.

    Subcircuits of the netlists that are not blocks (the schematic core's
    lna_pair and trim_bank) are walked through, their inner nets named as
    extraction names them (xtrim_x0a), so that one set of rules serves both.
    """
    path = device_path(vector)
    if path[0] != "xdut":
        return "other"
    block, cell, ports, prefix = "duclna", "duclna", None, ""
    for name in path[1:]:
        found = cells.get(cell, {}).get("devices", {}).get(name)
        if found is None:
            return "other"
        nets = found.nets
        if ports is not None:
            nets = tuple(ports.get(net, prefix + net) for net in nets)
        if found.model not in cells:
            return RULES[block](Device(found.name, nets, found.model))
        if found.model in BLOCKS:
            block, cell, ports, prefix = found.model, found.model, None, ""
        else:
            cell, prefix = found.model, f"{prefix}{found.name}_"
            ports = dict(zip(cells[cell]["ports"], nets))
    return "other"


# ---------------------------------------------------------------------------
# simulator output
# ---------------------------------------------------------------------------
def read_raw(text):
    """An ascii raw file of one point: {vector: value}, complex where flagged.

    Names may repeat (the kit's MOS model names two flicker generators alike),
    so the vectors come back as a list of (name, value).
    """
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError("budget: raw file has no variable or point count") from None
    if points != 1:
        raise ValueError(f"budget: raw file holds {points} points, not one")
    complex_data = header.get("Flags") == "complex"
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(len(names)):
            raise ValueError(f"budget: unread variable line: {line!r}")
        names.append(fields[2])
    rest = lines[index + 1 + count:]
    if len(names) != count or not rest or rest[0] != "Values:":
        raise ValueError("budget: raw file's variables or values are cut short")
    words = " ".join(rest[1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise ValueError(f"budget: raw file holds {len(words) - 1} values for {count} variables")
    values = []
    for word in words[1:]:
        try:
            parts = [float(part) for part in word.split(",")]
        except ValueError:
            raise ValueError(f"budget: unread value {word!r}") from None
        if len(parts) != (2 if complex_data else 1) or not all(map(math.isfinite, parts)):
            raise ValueError(f"budget: unread value {word!r}")
        values.append(complex(*parts) if complex_data else parts[0])
    return list(zip(names, values))


def device_totals(vectors):
    """Each device's output noise density (V/sqrt(Hz)), checked against its generators.

    ngspice 45 writes every generator and every device's total as a density in
    V/sqrt(Hz), the total being the root sum of squares of its generators.
    """
    names = {name for name, _ in vectors if name.startswith("onoise_") and name != TOTAL}
    totals, generators = {}, {}
    for name, value in vectors:
        if name not in names:
            continue
        owner = next((name[:cut] for cut in range(len(name) - 1, 0, -1)
                      if name[cut] == "_" and name[:cut] in names), None)
        if owner is None:
            if name in totals:
                raise ValueError(f"budget: device {name} written twice")
            totals[name] = value
        else:
            generators.setdefault(owner, []).append(value)
    for name, total in totals.items():
        squares = sum(value * value for value in generators.get(name, []))
        if abs(squares - total * total) > RSS_TOLERANCE * total * total + 1e-60:
            raise ValueError(f"budget: {name} is not the sum of its generators")
    if set(generators) - set(totals):
        raise ValueError("budget: generators without a device total")
    return totals


def noise_factor_minus_one(inoise):
    """F - 1 of an input-referred density (V/sqrt(Hz) at Vs), 100 ohm source at 290 K."""
    return inoise * inoise / (4 * BOLTZMANN * T0 * R_SOURCE)


def noise_budget(vectors, cells):
    """Each group's term in F - 1 and its share, F - 1 and the noise figure."""
    found = {name: value for name, value in vectors if name in (TOTAL, INPUT)}
    if TOTAL not in found or INPUT not in found:
        raise ValueError("budget: no total output or input-referred noise")
    onoise, inoise = found[TOTAL], found[INPUT]
    if not onoise > 0 or not inoise > 0:
        raise ValueError("budget: no output noise")
    squares = dict.fromkeys(GROUPS, 0.0)
    for name, value in device_totals(vectors).items():
        squares[group_of(name, cells)] += value * value
    total = sum(squares.values())
    if abs(total / (onoise * onoise) - 1) > SUM_TOLERANCE:
        raise ValueError(f"budget: groups add to {total:.6g} V^2/Hz, total output {onoise ** 2:.6g}")
    f_minus_1 = noise_factor_minus_one(inoise)
    figures = {}
    for group in GROUPS:
        figures[f"f1_{group}"] = f_minus_1 * squares[group] / total
    for group in GROUPS:
        figures[f"share_{group}_pct"] = 100 * squares[group] / total
    figures["f_minus_1"] = f_minus_1
    figures["nf_db"] = 10 * math.log10(1 + f_minus_1)
    return figures


def gain_budget(vectors):
    """Gain steps in dB: incident (Vs/2) to gate, gate to tank, tank to mixer load."""
    found = {}
    for name, value in vectors:
        key = name.lower().removeprefix("v(").removesuffix(")")
        if key in found:
            raise ValueError(f"budget: {name} written twice")
        found[key] = value
    try:
        incident = found["vs"] / 2
        gate = found["xdut.gp"] - found["xdut.gn"]
        tank = found["xdut.outp"] - found["xdut.outn"]
        load = found["mixp"] - found["mixn"]
    except KeyError as missing:
        raise ValueError(f"budget: no vector {missing}") from None
    steps = {"gain_gate_db": (gate, incident), "gain_tank_db": (tank, gate),
             "gain_buffer_db": (load, tank)}
    figures = {}
    for name, (upper, lower) in steps.items():
        if lower == 0 or upper == 0:
            raise ValueError(f"budget: {name} has a zero voltage")
        figures[name] = 20 * math.log10(abs(upper / lower))
    figures["gain_total_db"] = sum(figures.values())
    chain = 20 * math.log10(abs(load / incident))
    if abs(figures["gain_total_db"] - chain) > 0.01:
        raise ValueError(f"budget: steps add to {figures['gain_total_db']:.4f} dB, chain {chain:.4f} dB")
    return figures


def trim_code(log):
    """The code the trim search left applied, printed exactly once."""
    codes = [match.group(1) for match in map(TRIM_CODE.match, log.splitlines()) if match]
    if len(codes) != 1:
        raise ValueError(f"budget: trim_code printed {len(codes)} times")
    return int(codes[0])


def results(folder, log, cells):
    """Every figure of one run, from its log and its two raw files."""
    folder = Path(folder)
    figures = {"trim_code": trim_code(log)}
    for name in ("noise.raw", "ac.raw"):
        if not (folder / name).is_file():
            raise ValueError(f"budget: ngspice wrote no {name}")
    figures.update(noise_budget(read_raw((folder / "noise.raw").read_text()), cells))
    figures.update(gain_budget(read_raw((folder / "ac.raw").read_text())))
    return figures


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def simulate(folder, header, netlist):
    folder = Path(folder)
    for name in ("noise.raw", "ac.raw"):
        (folder / name).unlink(missing_ok=True)
    (folder / "budget.sp").write_text(DECK.format(header=header, netlist=netlist, root=ROOT,
                                                  frequency=FREQUENCY))
    run = subprocess.run(["ngspice", "-b", "budget.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "budget.log").write_text(log)
    if run.returncode != 0 or "Error" in log:
        raise RuntimeError("budget: ngspice failed on budget.sp, see budget.log")
    return log


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = subcircuits(Path(netlist).read_text() + (ROOT / "cells/duclna.spice").read_text())
    log = simulate(folder, os.environ["SIGNOFF_HEADER"], netlist)
    for name, value in results(folder, log, cells).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(str(error))
