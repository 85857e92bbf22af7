# duclna drawn core, extracted

The drawn core, lna_core, holds the input pair, its cascodes and the trim bank with its bit
inverters in one cell of 114 x 44.6 um (5094 um2), drawn by layout/lna_core.py with the kit's
PCells and straight wires.
`signoff run signoff/lna_core.toml` finds no DRC error, matches its LVS (43 devices and 12 ports)
and extracts capacitance only. Every row of signoff/duclna.toml is judged on the netlist described
here, with the bias, the buffer and the decoupling as schematics.

## 1. The netlist that signs off

Magic extracts each rfnmos PCell of seven fingers as seven one-finger devices. The kit's RF model
gives every instance a fixed gate resistance and its own charge network, so the split netlist
carries about a seventh of the PCell's gate resistance. layout/regroup_rf.py (run by `make
netlist`) joins the fingers that share their nets back into instances of seven fingers of 3.5 um,
as cells/lna_pair.spice has them, with rfmode=1 and the junction areas left to the kit, and keeps
every other line of Magic's netlist, its capacitances among them, but for the rows' end dummies,
whose four terminals are all vss: they carry no current and no charge, and without them every
simulation is shorter (the trim and ac benches read the same peaks and gains to 0.001 MHz and
0.001 dB at tt and slow). The cascode and steering fingers stay one-finger devices as Magic gives
them: joined into devices of 7 and 21 fingers, with each net's junction areas summed, they moved
the tank's peak by 16 MHz at tt, since the kit's model treats a device of ng fingers otherwise than
ng devices of one. The configurations name that
file with the `extracted` key; signoff checks that it matches the schematic and holds Magic's
capacitance.

## 2. Gate admittance and match

The gate bench (benches/gate.py) drives the core's gates alone at 0.63 V with the sources
grounded and the drains, cascode gates and bank at the supply, and reads Y11 at 2.44 GHz. Cex stays
in, so Cin is the gate node that the input match sees. The table compares three netlists of the
same circuit at tt and slow_cold: the schematic (`signoff sim signoff/duclna.toml sparam gate noise
--schematic`), Magic's netlist with the fingers apart (the same command on a scratch copy whose
signed-off file was replaced by Magic's), and the netlist that signs off (`make signoff` on the sources of commit
e69d3f3). All three have Lg at 6.8 nH and Cfix at 13.75 um.

| netlist | corner | Cin (fF) | Rin (ohm) | gm (mS) | S11 max (dB) | NF max (dB) |
|---|---|---|---|---|---|---|
| schematic | tt | 554.0 | 1.98 | 25.42 | -15.3 | 2.25 |
| fingers apart | tt | 566.0 | 1.04 | 25.44 | -15.1 | 2.05 |
| signed off | tt | 591.9 | 2.08 | 25.37 | -16.5 | 2.29 |
| schematic | slow_cold | 587.4 | 2.36 | 14.04 | -16.9 | 1.56 |
| fingers apart | slow_cold | 598.7 | 1.51 | 14.02 | -15.6 | 1.42 |
| signed off | slow_cold | 624.6 | 2.61 | 13.95 | -14.7 | 1.62 |

With the fingers apart, the input resistance falls to 0.52-0.64 of the schematic's and the
noise figure reads 0.20-0.24 dB better than on the netlist that signs off, while gm stays within
0.2%: a comparison of gm and noise figure alone would not see it. The netlist that signs off keeps
the schematic's input resistance within 11% and adds about 38 fF at each gate (6-7%), which is
the extracted wiring and the PCells' own metal; Lg was re-centred on it (design failures, note 15).

Rows gate_cin_ratio (0.98-1.10), gate_rin_ratio (0.85-1.25) and gate_gm_ratio (0.98-1.02) hold the
netlist that signs off to the schematic at every corner in CI. Magic's netlist with the fingers
apart reads a gate_rin_ratio of 0.52 at tt and fails that row.

## 3. Wiring capacitance

signoff prints the whole extracted wiring as lna_core.wiring_fF: 366 fF with the bank's inverters
and their return lines (332 fF before them). The table gives each net's
sum, every coupling counted on both of its nets (`python3 layout/net_caps.py
build/extracted/lna_core_rf.spice`, commit e69d3f3), against the wiring budget per side.

| net | extracted (fF) | budget (fF) | largest parts |
|---|---|---|---|
| gp, gn | 33.2 | 20 | to vss 18, to the source 9-12, to the drain 6 |
| sp, sn | 47.8 | 15 | to the drain 29 (the rfnmos stripes), to vss 9 |
| dp, dn | 50.2 | 10 | to the source 29, to the output 12 |
| outp, outn | 46.0 | 25 | to vss 15-19, to the drain 12, to the other output 7 |

Magic counts the PCells' metal as wiring: a seven-finger rfnmos alone extracts 7.15 fF from drain
to source on its stripes, and the 28-finger cascode 10.0 fF. The joining wires themselves carry
about 7, 8, 5 and 21 fF of these sums (each PCell extracted alone, outside CI, and its share taken
off). Every row holds with the whole extracted capacitance (design failures, note 18).
