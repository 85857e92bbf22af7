# duclna design review

The plan was reviewed before any circuit existed, by reading and hand calculation. A second
reading of the plan and the specification added two cases (S1, S2). This table keeps each
failing case with its severity, the fix, and the test or run that now covers it. Rows are
judged by `signoff run signoff/duclna.toml`; "row X" names a row of that configuration.

## 1. Findings

The findings below are numbered as in the review; none eased a requirement.

| # | failing case | severity | fix | test or run that covers it |
|---|---|---|---|---|
| R1 | Bank given the whole remainder of the tank: one LSB near 0.14 pF, steps of 130-240 MHz | high | Fixed Cfix inside trim_bank, unit of about 24 fF differential | trim bench prints every code's peak and step; rows trim and trim_step at every corner |
| R2 | No trim reach upward at the fast corner | high | Steps near 30-37 MHz; code 4 below 2.44 GHz at tt | trim bench at tt, slow, slow_cold and fast; rows trim and trim_step |
| R3 | Gain budget did not follow from its parts (31 dB to the tank) | medium | Gain set by a differential rppd across the tank (Rshunt in the top level) | ac bench, row gain at every corner; headroom bench (least Vds over saturation of the cascode and the buffer sink during a -30 dBm tone), rows cascode_headroom and sink_headroom; the sink row is not met at slow_cold and is pending |
| R4 | Input match left out the loop resistance and Cb | high | Lg, Ls and Cb sized together; Cb 10 pF | sparam bench, row s11 at every corner |
| R5 | Power lines did not add up | medium | Pair, buffer and bias currents re-budgeted | power bench prints every branch current; row power |
| R6 | Noise figure reference undefined, factor-of-4 slip possible | high | Vs defined once (source.inc), port resistors noiseless, F = 1 + inoise^2/(4 k 290 K 100 ohm) | noise bench's known-answer stage, row nf_known_answer (3.01 dB); tests/test_rf.py catches the 0.97 dB slip |
| R7 | .sp ports pulled the buffer off its operating point | high | Output ports through 1 nF bench capacitors; inputs are behind Cb | sparam bench prints its supply current; rows supply_sparam and supply_power with goal supply_current_ratio (within 1%) |
| R8 | Trim search could print under the figures' names | medium | Search in .control under scratch names (benches/trim_select.inc), echoed without an equals sign | every bench prints trim_code; tests/test_benches.py checks that each figure name is printed once in each deck |
| R9 | Bias mirror did not see M1's drain voltage | high | Replica stack with a regulating loop in bias: the replica's drain sits at vdd - Vgs2 like M1's | power bench prints each branch current; rows pair_current_p and pair_current_n (2.8 mA within 10%) at every corner |
| R10 | A common-mode oscillation above 10 GHz would pass every locked row | high | Kick bench on the bare 250 fF loads; rppd gate stoppers in sf_buffer | kick bench, rows ring_dm, ring_cm, ring_dm_k03, ring_cm_k03 at every corner |
| R11 | Extracted input pair could lose the RF model | high | Compare schematic and extracted M1 (Cgg from .ac, gm, NF) | none yet: the core is not drawn; pending (drawn_core) |
| R12 | Inductor fit under-determined where the tank is sensitive | medium | Table also types the series and shunt branches; no more free parameters than figures | tests/test_fit.py recovers known models from several starts; rows fit_l, fit_q, fit_srf |
| R13 | Inductor models did not change with temperature | medium | Series resistances carry 3800 ppm/K from 27 C | tests/test_fit.py checks the 1.30 ratio at 105 C in ngspice; noise and gain rows at slow |

## 2. Second reading

| # | failing case | severity | fix | test or run that covers it |
|---|---|---|---|---|
| S1 | The drawn core (pair, cascodes, bank) is never assembled, checked or extracted as one layout; a short or spacing fault in the joining wires would pass, and the joining wires' capacitance (5-10 fF differential, 7-15 MHz of tuning) is in no extraction | high | One core cell holding lna_pair, trim_bank and their routing, with DRC, LVS and extraction; cparasitic loads kept for the wires from the core to the inductor and buffer | none yet: the core is not drawn; pending (drawn_core) |
| S2 | Common-mode stability gated only at k = 0.6; at k = 0.3 the common-mode tank falls to about 7.3 GHz, inside the K sweep | high | K, Delta and the kick at k = 0.3 made binding rows of the project's configuration | sparam bench rows k_dm_k03, delta_dm_k03, k_cm_k03, delta_cm_k03; kick bench rows ring_dm_k03, ring_cm_k03; every corner |
