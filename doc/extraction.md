# duclna drawn blocks, extracted

All four blocks are drawn, each by one klayout.db script (layout/lna_core.py, layout/bias.py,
layout/sf_buffer.py, layout/decap.py), and each has its own configuration, signoff/BLOCK.toml:
DRC in the kit's deck, LVS, C-only extraction, a LEF view that Magic writes from the GDS
(layout/lef.tcl: each of the schematic's ports made a pin, then `lef write`), and one row on the
block alone from a short bench with its real load. Every row of signoff/duclna.toml is judged on
the four extracted netlists; the wires between blocks stay the top level's estimated loads
(cells/duclna.spice) until the blocks are assembled into one macro. The table gives the blocks as
`make signoff` on commit 0728060 signed them off.

| block | size (um) | LVS | wiring (fF) | own row | worst over the corners |
|---|---|---|---|---|---|
| lna_core | 114.3 x 44.9 | 49 devices, 17 ports | 447 | trim, at most 20 MHz (the other blocks as schematics) | 16.56 MHz (slow_cold) |
| bias | 207.6 x 258.3 | 62 devices, 14 ports | 1477 | bias_sink_current, 380-440 uA | 401.2-419.2 uA |
| sf_buffer | 72.3 x 27.1 | 11 devices, 8 ports | 198 | sf_buffer_gain, at least -2.2 dB | -1.99 dB (slow) |
| decap | 341.0 x 79.6 | 6 devices, 2 ports | 144 | decap_z, at most 10 ohm | 8.60 ohm (slow_cold) |

LVS counts devices after signoff merges parallel fingers. Each block's run also passed its planted
faults (two layout faults in the core, one in bias, one in decap).

## 1. The netlists that sign off

Magic writes every finger of a PCell as a device of its own. layout/join_fingers.py (run by
`make netlist-BLOCK`) writes the netlist that signs off from Magic's, keeping every line that it
does not join, Magic's capacitances among them, and leaving out devices whose four terminals are
one net (the rows' end dummies, which carry no current and no charge). The configurations name
that file with the `extracted` key; signoff checks that it matches the schematic and holds
Magic's capacitance. Each block's form, as the Makefile's JOIN_BLOCK gives it:

| block | joined | kept as Magic writes them | MOS in the signed netlist |
|---|---|---|---|
| lna_core | each rfnmos PCell (M1 and the replica XMr1) back into one instance of seven 3.5 um fingers, rfmode=1, junctions left to the kit | the cascode, steering and replica-cascode fingers | 134 |
| bias | every plain device's fingers (w summed, ng the count, junction areas summed on their nets) | none | 32 (228 split) |
| sf_buffer | sinks, sink diode and its drain holder, header, inverter | the followers, each alike set of one-finger devices written once with m (`--copies gate_p gate_n`) | 11 |
| decap | (no MOS) | | 0 |

The kit's RF model gives every instance a fixed gate resistance and its own charge network, so
the core split finger by finger would carry about a seventh of each PCell's gate resistance
(section 3). The core's cascode and steering fingers stay one-finger devices: joined into devices
of 7 and 21 fingers, with each net's junction areas summed, they moved the tank's peak by 16 MHz
at tt, since the kit's model treats a device of ng fingers otherwise than ng devices of one. In
the bias block no figure moves: benches/bias_sink.sp reads the same sink and replica currents
joined and split to five digits at the four corners (1.9-2.1 s a corner joined, 2.5-2.8 s split).

## 2. The followers' form and the tank (design review E3)

The followers, 48 fingers a side, sit on the tank. Joined into one 48-finger instance a side
(pre_layout=0, as the joining script writes plain devices), the kit's model gives a follower
134.5 fF of Cgg at tt and 2.44 GHz, against 200.1 fF for Magic's 48 one-finger devices and
196.4 fF for the schematic's single device (Cgd 61.8, 95.5 and 89.8 fF). The trim bench at tt,
on a scratch configuration with the core as its schematic and the buffer extracted in each form,
read:

| buffer form | code 4 peak, high / low gain (GHz) | best code, high / low | shift from the schematic buffer | trim bench time |
|---|---|---|---|---|
| schematic | 2.4497 / 2.4630 | 4 / 5 | - | 12.0 s |
| joined | 2.4591 / 2.4726 | 5 / 5 | +9.4 / +9.6 MHz | 11.8 s |
| followers split | 2.4301 / 2.4431 | 4 / 4 | -19.6 / -19.9 MHz | 22.9 s |

The joined form under-counts each finger's edge capacitance and moves the tank 29 MHz above the
split form, which agrees with the schematic's device within 2% of Cgg (the rest of the split
form's shift is the extracted wiring on gate_p, 17.8 fF). So the followers keep Magic's
one-finger form, and the buffer's other devices, off the tank, are joined. The split followers
doubled the time of the benches that run the buffer (trim 12 to 23 s at tt, off 10.8 to 20.5 s),
and the first CI run with every block drawn (c8fe0e9) spent 1030 s on the top level's rows. So
the joining script writes each side's alike one-finger followers as one instance with m, the
count (46 inner fingers and 2 end fingers a side, whose junction areas differ): the model sees the
same fingers, and the trim bench at tt and slow read the same errors as the split form to the
last printed digit (on commit 4592bb8's netlists).

On the drawn core and buffer the tank sat about 20 MHz lower than before: trim_range_margin read
-2.4 MHz at slow (code 0 peaked below 2.44 GHz). Cfix was re-centred once on these final
netlists, from 13.4 to 13.2 um a plate (design failures, note 53). With 13.2 um the trim bench
reads these errors, in MHz, in `make signoff` on commit 0728060:

| corner | high gain | low gain |
|---|---|---|
| tt | 9.61 | 16.61 |
| slow | 7.87 | 1.41 |
| slow_cold | 3.71 | 0.10 |
| fast | 5.68 | 12.71 |

The worst, 16.61 MHz (low gain, tt), is within the trim row's 20 MHz. trim_range_margin is least
at fast: 20.23 MHz in high gain and 13.36 MHz in low gain.

## 3. Gate admittance and match

The gate bench (benches/gate.py) drives the core's gates alone at 0.63 V with the sources
grounded and the drains, cascode gates and bank at the supply, and reads Y11 at 2.44 GHz. Cex stays
in, so Cin is the gate node that the input match sees. Every device of a netlist that signs off
carries pre_layout=0, at which the kit's model leaves the layout's parasitics to the extraction;
the schematic's devices take the model's default, pre_layout=1, at which it adds its own estimate
of them (on the RF devices, a longer overlap and a fringe term). The gate rows therefore compare
the netlist that signs off with the schematic whose RF devices are set to pre_layout=0 as well
(the bench simulates copies of the schematic's files), so that the ratio reads what the extraction
adds. The table gives four netlists of the same circuit at tt and slow_cold, all on commit
0728060, with Lg at 6.8 nH and Cfix at 13.2 um: the schematic as the other benches simulate it
(`signoff sim signoff/duclna.toml sparam noise gate --corner tt,slow_cold --samples 0
--schematic`), the schematic with its RF devices at pre_layout=0 (the gate rows' reference, from
the gate bench of `make signoff`; no other bench runs it), Magic's netlist with the fingers apart
(`signoff sim signoff/duclna.toml sparam noise gate` on a scratch copy whose signed-off core was
replaced by Magic's), and the netlist that signs off (`make signoff`).

| netlist | corner | Cin (fF) | Rin (ohm) | gm (mS) | S11 max (dB) | NF max (dB) |
|---|---|---|---|---|---|---|
| schematic | tt | 553.8 | 2.15 | 25.37 | -15.6 | 2.28 |
| schematic, RF devices at pre_layout=0 | tt | 496.1 | 1.38 | 25.39 | | |
| fingers apart | tt | 565.8 | 1.21 | 25.36 | -15.5 | 2.10 |
| signed off | tt | 533.9 | 1.58 | 25.31 | -13.4 | 2.25 |
| schematic | slow_cold | 586.7 | 2.63 | 13.95 | -17.5 | 1.62 |
| schematic, RF devices at pre_layout=0 | slow_cold | 531.3 | 1.74 | 13.98 | | |
| fingers apart | slow_cold | 598.0 | 1.78 | 13.88 | -16.2 | 1.49 |
| signed off | slow_cold | 568.6 | 2.10 | 13.84 | -15.6 | 1.57 |

The extraction adds 38 fF at each gate at tt (7.6%) and 37 fF at slow_cold (7.0%): the extracted
wiring and the PCells' own metal. The model's own estimate adds more, 58 fF at tt, so the
schematic's input resonance sits lower than the drawn core's. With Lg at 6.8 nH the drawn core's
match has its minimum at 2.61 GHz at tt and 2.70 GHz at fast (doc/pad.md), above the band, and
S11 over the band is at its worst at fast, -10.93 dB in high gain and -10.42 dB in low gain.

With the fingers apart, the input resistance falls to 0.77-0.85 of the signed-off netlist's and
the noise figure reads 0.08-0.15 dB better, while gm stays within 0.3%: a comparison of gm and
noise figure alone would not see it.

Rows gate_cin_ratio (0.98-1.10), gate_rin_ratio (0.85-1.25) and gate_gm_ratio (0.98-1.02) hold the
netlist that signs off to the schematic at pre_layout=0 at every corner: 1.070-1.082, 1.098-1.208
and 0.990-0.998 in `make signoff` on commit 0728060. Magic's netlist with the fingers apart reads a
gate_cin_ratio of 1.13-1.16 at tt, slow_cold and fast and fails that row at each, and a
gate_rin_ratio of 0.79 at fast, which fails that row too.

## 4. Wiring capacitance

signoff prints each block's whole extracted wiring as BLOCK.wiring_fF (the table at the top). The
tables below give each net's sum, every coupling counted on both of its nets (`python3
layout/net_caps.py build/extracted/BLOCK.spice`, Magic's netlist, on the build of commit
4592bb8), against the plan's wiring budget per side.

The core:

| net | extracted (fF) | budget (fF) | largest parts (as read on commit e69d3f3) |
|---|---|---|---|
| gp, gn | 33.2 | 20 | to vss 18, to the source 9-12, to the drain 6 |
| sp, sn | 48.0-48.1 | 15 | to the drain 29 (the rfnmos stripes), to vss 9 |
| dp, dn | 60.6 | 10 | to the source 29, to the output 12; the steering fingers since |
| outp, outn | 48.5-48.8 | 25 | to vss 15-19, to the drain 12, to the other output 7 |
| replica, rgate | 5.7, 7.2 | - | the replica's drain and gate, DC nets of the bias loop |

Magic counts the PCells' metal as wiring: a seven-finger rfnmos alone extracts 7.15 fF from drain
to source on its stripes, and the 28-finger cascode 10.0 fF. The joining wires themselves carried
about 7, 8, 5 and 21 fF of these sums on commit e69d3f3 (each PCell extracted alone, outside CI,
and its share taken off). Every row holds with the whole extracted capacitance (design failures,
note 18).

The buffer, whose budget is its input within 10 fF beyond the gate stopper and its output within
15 fF beside the mixer's 250 fF:

| net | extracted (fF) | the PCells' own (fF) | budget (fF) |
|---|---|---|---|
| gate_p, gate_n | 17.8, 17.3 | 5.7 | 10 |
| mixp, mixn | 48.4, 47.2 | 28.0 | 15 |

The PCells' share is a Magic extraction of the followers' and sinks' PCells alone, their stripes
labelled by net. The output's stripes alone exceed its budget, so the budget is missed and stands
open in signoff/pending (buffer_wiring_budget) with both attempts: the outputs beside their own
gate lines with vdd_f between as a shield (mixp 52.1 to 48.4 fF, kept), and the followers folded
into two mirrored rows with both gate lines between them (gate 15.5 fF, output 41.9-43.9 fF, not
kept: the two gate lines side by side doubled the gate-to-gate coupling, so the tank's load rose
and its peak fell 1.0 MHz at tt, and the DC output tracks narrowed to 0.2 um). The buffer's own
row, its gain from the tank's source impedance into 250 fF, and every row of the amplifier are
judged with the whole extracted capacitance.

In the bias block, the gate feeds leave the feed resistors on short stubs: gp and gn carry 1.4 and
1.0 fF there, within the core's 20 fF for the gate net. The loop's nodes carry more: replica 177
fF (beside its 8.1 pF of compensation) and rgate 49 fF; row bias_phase_margin is judged with them
(56.1 deg at slow_cold in the CI run of 9e5ab48, against 65.4 deg with the bias block as its
schematic on a run of the bias_loop bench on the redrawn core).
