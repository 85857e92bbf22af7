# duclna design failures

Each note gives what failed, its cause and the fix. They are in the order met.

## 1. Load tank resonated at 5.5 GHz
The first tank, built with a hand-made centre-tapped load, peaked at 5.5 GHz instead of near
2.4 GHz. Cause: the second half-winding was written from the far end to the centre tap, so the
coupling subtracted and the differential inductance was 2 La (1 - k) instead of 2 La (1 + k).
Fix: both halves are oriented along the differential current (p to centre tap, centre tap to n),
as the generated load model does; its AC test compares the differential impedance with the fit at
k = 0.6 and 0.3.

## 2. Noise figure 0.5 dB high from the RF transistor model
With each input device as one instance of 28 fingers, the noise figure at tt read 2.75 dB. Cause:
the kit's RF model adds about 41 ohm of gate resistance per instance whatever its width or finger
count (doc/kit-noise.md), which alone adds about 0.8 to F - 1 against a 50 ohm half source.
Fix: each input device is four instances of 7 fingers in parallel (about 10 ohm); the noise
figure at tt fell to about 2.2 dB.

## 3. Inductor fit stalled
The first fitter located the Q peak with a scalar maximiser, too coarse for the fit's Jacobian, and
the least-squares fit stopped far from the table. Fix: the peak is found as the zero of a central
difference of Q.

## 4. Generated model left unreadable to others
The fitter wrote the model through a temporary file that kept mode 0600. Fix: the mode is set from
the umask before the rename.

## 5. Measure results read as figures
In the kick bench, `meas` results (printed as "name = value" with extra fields) were read by the
sign-off as figures, once per run of the loop. Fix: windows are taken by vector slicing on a
linearized grid, and every figure is echoed once after the loop; tests/test_benches.py forbids
`meas` and `print` in the decks and figures printed inside loops.

## 6. Bias latched off in its operating point
The first regulated replica bias had a second DC solution: the ideal reference lifted iref to
about 9 V, where gate tunnelling of the sense PMOS sank the 100 uA and the pair stayed off; the
operating point found it at tt and slow_cold. Fix: a diode-connected clamp from iref to vdd, off
in operation; the power bench's row power_op_agrees compares the operating point with the
power-up transient at every corner.

## 7. Follower ringing near 12 GHz
Into 250 fF the follower's input conductance is about -1 mS near the load's common-mode
resonance, which tripled the ring time of a common-mode kick in a block bench. Fix: rppd gate
stoppers in sf_buffer.

## 8. Noise from the gate stoppers
At 290 ohm the gate stoppers were the second largest noise source (beside the gate inductors'
loss), 0.34 dB of noise figure at the slow corner. Fix: about 70 ohm, where the kick rows and
the common-mode K rows at k = 0.6 and 0.3 still hold with wide margins.

## 9. Slow start-up through the input blocks
With 20 kohm gate feeds behind a 20 kohm filter resistor, each 10 pF input block charged with a
time constant near 0.6 us, and the transient at 1.2 us read the gain 5 dB low while the power
bench's current was 17% short at 2 us. Fix: 10 kohm feeds and a 5 kohm filter resistor; the
transient tone starts at 1.2 us and the power bench averages from 2.7 to 3 us.

## 10. Buffer sink headroom at the slow corners
The headroom bench (a -30 dBm tone at full gain) read the sink's least Vds over saturation at
0.009 V at slow_cold against the 0.1 V of the row sink_headroom. Cause: at 1.08 V the follower's Vgs with
body effect (about 0.78 V) leaves the output near 0.30 V, and the sink's Vdsat is 0.18 V.
Attempts, each with the headroom bench at the four corners:
1. M3 42 um, M4 100 um (first cut): 0.009 V at slow_cold.
2. M3 63 um, M4 150 um with 3.75 um fingers: 0.063 V.
3. As 2 with M4 at L = 0.2 um: 0.075 V, but the buffer current rose to 2.41 mA a side at fast,
   over the 2.3 mA budget; not kept.
4. M3 84 um, M4 150 um at L = 0.3 um (kept): 0.084 V at slow_cold, 0.12 V at slow; the tank
   was re-centred with a smaller Cfix. The row sink_headroom stays pending.

On the extracted core the sink keeps 0.088 V at slow_cold (the buffer itself is not drawn).
The buffer change of note 24 closed the row: 0.143 V at slow_cold.

## 11. Operating point after a transient
In the power bench an operating point computed after the power-up transient settled on a false
solution at slow_cold (amperes in the bias), while the transient and every other bench's
operating point agreed within 0.1%. Fix: the power bench takes its operating point before the
transient, and the row power_op_agrees holds the two within 1% at every corner.

## 12. Cascode nodes lost in the extracted netlist
The headroom bench read the cascode's Vds as v(outp) - v(xdut.xcore.xpair.dp). On the extracted
core the run was void ("no such vector"): the extracted netlist is flat, and the net is named
xpair_dp there. Fix: dp and dn are ports of lna_pair and nets of lna_core, so both netlists name
them xdut.xcore.dp and xdut.xcore.dn. The pair currents are read in the source inductors'
windings and the cascode's saturation voltage on its replica in the bias block, outside the core.

## 13. RF fingers extracted apart
Magic extracts each rfnmos PCell of seven fingers as seven one-finger devices, each with the RF
model's own gate resistance. The gate bench (Y11 at the gates at 2.44 GHz, tt) read 1.04 ohm of
input resistance on that netlist against 1.98 ohm on the schematic. Fix: layout/regroup_rf.py
joins the fingers back into instances of seven, as the schematic has them, and keeps Magic's
capacitances; the configurations sign off on that netlist. Rows gate_cin_ratio, gate_rin_ratio and
gate_gm_ratio hold it to the schematic (doc/extraction.md).

## 14. Trim range lost at the slow corner after extraction
The extracted core moved every trim code down by about 44 MHz at tt: each output carries about
46 fF of extracted wiring and device metal, against the 15 fF wire load of the schematic. At slow,
code 0 peaked at 2.421 GHz: trim 19.2 MHz and a trim range margin of -19 MHz. Fix: Cfix from
14.0 to 13.75 um a side and the bank unit from 5.8 to 5.9 um, so that 2.44 GHz lies between codes
3 and 4 at tt with equal reach left at slow and fast; the steps are 26-38 MHz.

## 15. Input match after extraction
The extracted core adds about 38 fF at each gate (the PCells' own metal, the gate wiring and its
coupling to the source). The input resonance fell: S11 rose to -11.6 dB at slow_cold (-14.7 dB on
the schematic) and the noise figure at slow to 3.59 dB, over the 3.5 dB stretch. Fix: Lg from 7.5
to 6.8 nH.

## 16. Transient gain low with a coarse step
With the power-up at up to 1 ns a step, the step while the tone runs grew to about 17 ps, and the
trapezoidal rule's frequency warping of the tank read the gain 0.09 dB low. Fix: `option
trtol=0.1` before the transient keeps the step near 5 ps while the tone runs. The bench took
117 s at tt on the schematic with 5 ps throughout, 10 s after the fix, and 32 s on the extracted
core.

## 17. Layout fault missed by the kit's DRC deck
The planted trunk fault, the outn trunk 0.22 um from outp on Metal3-Metal5 (3.2 um wide over
28.9 um, against the 0.24 um of M3.e-M5.e), gave no DRC item. The kit's deck reports the plain
minimum spacing below 0.21 um but no wide-line item at 0.22 um. Fix: layout/rules.py measures
the wide-line spacing rules on the GDS in CI and catches the fault; signoff/pending keeps the
tool row. A second fault at 0.20 um is caught by signoff's DRC.

## 18. Wiring over its budget
Extracted per side, gp carries 33 fF, sp 48 fF, dp 50 fF and outp 46 fF, against budgets of 20, 15,
10 and 25 fF. Cause: Magic counts the PCells' own metal as wiring. Each bare seven-finger rfnmos
extracts 7.15 fF from drain to source on its stripes, and the 28-finger cascode 10.0 fF (each PCell
extracted alone, outside CI). With the bare PCells' share taken off, the joining wires carry about 7, 8, 5 and 21 fF. No fix: every row
holds with the whole extracted capacitance, and Lg and Cfix were re-centred on it (notes 14, 15).

## 19. Model's third-order product low with an in-phase cubic
The first cut of the model bench took each cubic from the real part of the third-order products
referred to the stage's input. At tt the buffer's products lag that position by about 44 degrees
(the follower's distortion current charges the 250 fF load) and the input stage's by 15 and 33,
so the model's buffer gave 2.7 dB less product than sf_buffer on transistors. Fix: each cubic
takes the two products' mean magnitude, signed by their real part; the model's intercept at tt is
then -7.1 dBm against the transistors' -5.3 dBm (doc/model.md).

## 20. One two-tone level for the input stage at every corner
A two-tone drive that gives the tank a small-signal swing of 0.5 V a side compressed the input
stage by 1.6% at tt and 2.8-2.9% at slow and slow_cold, but by 0.2% at fast, under the 1% that the
model bench demands. Cause: the compression grows about as the fifth power of the drive and sets
in at different swings over the corners. Fix: outside 1-6% the bench runs the stage once more at a
drive scaled by (2.5% / compression)^(1/5), within 0.7-1.6 times; fast then reads 3.7%. With the
trim-weight fault at fast the one retry reached only 0.28% and the bench stopped: with the tank
50 MHz above the tones the compression grows more slowly. The bench now retries up to three
times (all three used there, 2.8%).

## 21. Noise over the budget the design started from
The budget bench on the extracted core at 2.44 GHz reads F - 1 = 0.689 at tt (2.28 dB) against the
plan's F of at most 1.57 (2.0 dB), and 1.17 at slow (3.36 dB) against 3.0 dB. M1 carries 0.270
against 0.20 (channel 0.151, induced gate 0.033, gate resistance 0.058, bulk network 0.027), the
input loop 0.236 against 0.22 (mostly Lg's winding at Q = 10, 0.108 a side), and cascode, bank and
buffer together 0.077 against 0.05 (the buffer 0.053). Cause: the plan counted neither the
rfnmos model's bulk network nor the load winding's own loss (0.037), and the buffer's gate
stoppers and sink add 0.038. No fix: the binding 4.5 dB keeps 1.1 dB at slow, the worst corner,
and the 3.5 dB stretch holds (3.39 dB over the band); the datasheet gives the budget against the
plan at tt and slow.

## 22. Intercept under the stretch at slow_cold
The model's IIP3 is -10.38 dBm at slow_cold against the -10 dBm stretch row (-7.1 dBm at tt,
-7.0 dBm at slow, -8.4 dBm at fast; model bench, extracted core). Cause: slow_cold has the most
gain (24.8 dB at 2.44 GHz), and the buffer's sink the least headroom of any corner (note 10), so
the tank swing and the buffer's compression are largest there. No fix: the row is a stretch row,
printed and gating nothing; less gain at that corner would buy it back.
The change of note 24 took 1.3 dB of gain at 2.44 GHz from slow_cold: -7.8 dBm there, met at every corner.

## 23. A planted fault's build failed at random in CI
One CI run of f586f71 here (and, most likely, the CI run of ee6c17c that did not land) failed with
fault_circuit_model_step's build: KLayout stopped in the kit's PCell library on
"No such file or directory: '/tmp/ntap1_code_pre.py'". Cause: the library writes each
preprocessed PCell to a fixed name in the temporary folder and deletes it after loading, and
signoff builds the three trim-weight faults side by side, so one KLayout deleted the file another
was loading. Fix: `make gds` gives KLayout a temporary folder inside the build folder of its own
checkout (each fault's copy has its own).


## 24. Gain compression at the low end of the supply
A tone stepped at the mixer load's input showed 1.53 dB of compression at -18 dBm at slow_cold
(compression bench, extracted core), against 0.37-0.48 dB at the other corners; the sink kept
0.086 V over saturation at -30 dBm (note 10). Of the 1.53 dB the tank gave 0.41 dB and the buffer
the rest. Cause: at 1.08 V the follower's output rests at 0.36 V, and slow_cold carries 4.2 dB
more gain than slow, so the output swings 0.46 V a side at -18 dBm: below vss at the negative
peak, and at 2 mA the sink just carries the 250 fF load's current on the falling slope.
Attempts, each with the compression and headroom benches at slow_cold (tank shunt rsil unless
named):
1. Tank shunt of rsil instead of rppd, 1.38 kohm: its +3100 ppm/K takes 0.6 dB from slow_cold
   and gives 0.8 dB to slow. 1.16 dB; sink 0.095 V.
2. The same at 1.20 kohm: 0.90 dB; sink 0.103 V. At 1.05 kohm the noise figure at slow rose to
   3.40 dB, over the 3.39 dB the design had; not kept.
3. Follower at 126 and 168 um (84 um before): the output rests 31 and 53 mV higher; 0.83 and
   0.77 dB, sink 0.131 and 0.151 V.
4. Buffer current 0.8 times, follower 126 um: 1.32 dB. The output rests higher, but the sink
   no longer carries the load's current on the falling slope; not kept.
5. Sink fingers 1.5 and 2 times wider at the same current: 0.92 and 1.12 dB, the sink's drain
   capacitance adding to the load; not kept.
6. Sink at L 0.2 um and 100 um (150 um at L 0.3 before), follower 168 um, 1.20 kohm (kept):
   0.70 dB; sink 0.143 V.
Fix: attempt 6, then Cfix re-centred (note 26): 0.66 dB at slow_cold and 0.11-0.29 dB at the
other corners, sink 0.143 V at slow_cold, the model's IIP3 -7.8 dBm there. Row compression_18dbm
holds it; sink_headroom is met. The supply current at tt fell from 10.20 to 10.17 mA.

## 25. Trim switches conducting at large swing
At fast with code 6 the off bit-0 nodes, held at 0 V by their 20 kohm, swung to -0.47 V at
-18 dBm with the gate at 0 V, so the channel conducted on every negative half-cycle and the tank
compressed 0.12 dB there. Fix: each branch's resistors return to the complement of its bit, made
by an inverter per bit inside trim_bank, so an off switch's nodes sit at vdd and swing 0.87 to
1.77 V at -18 dBm; the tank's compression at fast fell to 0.05 dB, the rest not from the bank.
Drawing it met three slips: the first return line ran 0.6 um beside the n-side comb and loaded
those nodes 2-3 fF more than the p side (the line now runs above the inverter, 0.4-1.0 fF each
side); that wiring at first hid the codes' upward shift, which then flipped slow's code; and DRC
found M1.d and M2.d (pad areas) and NBL.e (the n-tap's buried layer beside a switch), mended by
larger pads and a 0.2 um move.

## 26. Trim range after the buffer change
The larger follower and the rsil shunt loaded the tank: every code fell about 55 MHz, and at
slow_cold code 0 peaked at 2.420 GHz (trim 19.9 MHz, trim range margin -19.9 MHz). Fix: Cfix
from 13.76 to 13.4 um a side; the reach left is 24.1 MHz at slow and 24.2 MHz at fast.

## 27. Common-mode instability through the package
With 1 nH of bond wire in vdd and 0.5 nH in vss, and ideal on-chip supplies, the common-mode K
fell to 0.71 at fast (0.32 at k = 0.3), under 1 from 3.5 to 7.2 GHz. Cause: the pair has no
tail, so every common-mode return runs through the bond wires. 33.75 pF of bare decoupling made
it worse, -1.25 at 0.84 GHz, a high-Q resonance with the 1.5 nH. Fix: the decap block, 33.7 pF
of cap_cmim behind 6.6 ohm of rppd (about sqrt(L/C)); K cm through the package is 6.2 or more
at every corner (5.4 at k = 0.3).

## 28. Trim code chosen by the s-parameter bench
At slow_cold the sparam bench chose code 0 where every other bench chose code 1: its 50 ohm
output ports beside the mixer loads pulled every peak down about 15 MHz. Fix: the bench runs the
search with its output ports switched out by a parameter and puts them back for the analyses;
scripts/trim_codes.py compares every bench's code at each corner after `make signoff`.

## 29. Cascode headroom read on the replica
The headroom bench read the cascode's saturation voltage on its replica in the bias block, whose
source sits 23 mV below dp at tt, so the margin read 12.5 mV low. Fix: one cascode finger and
one sink finger in the bench, held at their devices' node voltages, now give both saturation
voltages (the cascode's equals the real M2's, probed on a scratch copy).

## 30. Trim switches past the oxide's rating
With each off branch returned to vdd (note 25), an off switch's gate at 0 V saw vdd plus the
tank's swing: the compression bench's new stress figure, read from node voltages during its
-18 dBm tone, gave 1.67 V at fast (bit 0 off, code 6) and 1.59 V at tt (bit 2 off, code 3) on the
old design, against the thin oxide's 1.65 V (design review D1). Fix: the inverters' pmos, source
and well, sit on vmid, half the supply from a 2 x 100 kohm rppd divider with 1 pF in the bias
block (6-7 uA); an off switch's nodes rest there. The largest thin-oxide voltage at -18 dBm is now
1.12-1.34 V, set by an on switch's gate at vdd (row stress_18dbm); the trim rows moved by under
1 MHz. The core's vdd pin became vmid; DRC, LVS and extraction passed.

## 31. One-finger bias references
At slow_cold, 40 fixed-seed samples spread the pair current over 2.465-3.076 mA and the sink
current over 1.61-2.36 mA (design review D2): the replica and the sink reference were single
fingers, and only gate voltages reached M1 and M4. Fix: the 100 uA reference enters a diode and
a pmos mirror passes 700 uA to a replica of seven fingers of M1 and M2 (1:4 to each side) and
400 uA to a diode of eight M4 fingers inside sf_buffer (1:10). The clamp of note 6 went: iref
now enters a diode and cannot rise (0.52-0.63 V). The first cut met notes 32-34.

## 32. Reference copy 7-13 % high
The nmos copy of the reference diode gave 106.8 uA at tt and 113 uA at fast: its drain sat at the
pmos diode's gate, 0.3-0.45 V above the diode's Vds, and this kit's nmos moves about 1.3 % per
0.1 V of Vds even at L = 8 um. The pair current read 3.04 mA at fast. Fix: a low-voltage cascode
mirror, with iref shifted 0.15 V by 1.5 kohm so that both bottom devices see the same Vds; the
copy is 100.0-100.8 uA at every corner. The pmos diode's drain sits 0.15 V above its gate the same
way, so its Vsd matches the replica output's (the replica lost 2 % at L = 1 um without it).

## 33. Bias loop's phase margin with the larger replica
With seven replica fingers the loop's gain rose seven times: crossover at 185-380 MHz, near the
sense stage's diode pole, and 22-35 deg of phase margin at tt, slow_cold and fast. A 96 kohm
pull-up with a half-size driver cut the gain but charged the pair's gates and dc blocks (about
27 pF) through 4-9 uA, so at slow_cold the power bench's transient had not settled by 2.7 us
(its operating point 30 % away); 5-10 kohm of sense degeneration drove the replica cascode into
triode at fast. Fix: 4 kohm in the sense's source and the gate filter at 2.5 kohm with 5.4 pF (the
same 12 MHz zero): crossover 40-89 MHz, 66-69 deg.

## 34. Sink current low at slow_cold
The sink diode's drain, 250 ohm under its gate, sat at 0.51 V at slow_cold where the sinks sit at
mixp's 0.42 V; at L = 0.2 um the current moves about 5 % per 0.1 V of Vds, so the sinks carried
1.90 mA. Fix: ten follower fingers (gate on vdd, as the followers' gates sit at the tank's centre
tap) hold the diode's drain at mixp's level: 2.03 mA at slow_cold, 2.16 mA at tt (2.32 before).

## 35. A steering cascode beside all 28 fingers
The first plan for the gain step put a steering device of three times M2's width (294 um a side)
on dp beside M2, off in high gain. Off, its source junction and overlap added to dp, and the
schematic's noise figure at slow rose from 3.277 to 3.366 dB (noise bench, tt and slow), 0.13 dB
from the 3.5 dB stretch before extraction. Fix: M2 split 7 + 21 fingers, and 21 steering fingers
replace the 21 in low gain, so dp carries a quarter of the extra device; extracted, the noise
figure at slow is 3.411 dB (was 3.384).

## 36. Low gain's off cascode fingers at vss
With the 21 fingers on vcas_hg held at vss in low gain, their gates saw vdd plus the tank's swing:
at fast the largest safe input was -8.4 dBm in low gain against -2.2 dBm in high gain
(benches/safe_input.sp on the schematic), so the mode for strong signals took less than the other.
Fix: the driver of vcas_hg pulls down to vmid, not vss. dp sits at vdd less a Vgs, so the fingers
stay off (Vgs under 0.1 V at slow_cold) and their gate-drain voltage falls by vdd/2; on the
schematic at fast no device then passed its rating up to the bench's top level, +4 dBm, and on the
extracted core low gain's limit is +4.5 dBm at fast, set by M1's gate-source (doc/safe_input.md).

## 37. Off current over 1 uA at fast and 105 C
The first power-down read 1.034 uA from vdd at fast and 105 C (off bench, schematic), where the
row allows 1 uA: the loop pull-up's series switch and the en_on inverter's pmos, both at
L = 0.13 um, leaked 133 and 27 nA. In this kit an lv pmos leaks 8 nA/um at L = 0.13 um and
1.2 nA/um at L = 0.3 um at fast and 105 C, for 1.8 times the on-resistance per um. Fix: both at
L = 0.3 um and the width that keeps their on-resistance (Xpullup_switch 40/0.3 um, Xon_p 8/0.3
um): 0.925 uA. The nmos holds and footers stay at L = 0.13 um, where the kit's nmos leaks least
(about 4 nA/um, against 11 at L = 0.2 um). The largest branches left are the followers' header
(258 nA) and the pair and cascode stacks under the load (about 240 nA with the followers' gate
leakage).

## 38. The stress fault's patch stopped applying
The first CI run of the modes (97c4a27) ended SIGNOFF FAIL on its faults check:
tests/faults/vmid_on_vdd.patch, which takes out the mid-supply divider's lower resistor, no
longer applied once the divider's upper resistor was fed from the en inverter instead of vdd.
signoff reported it as an error, not as a pass. Fix: the patch made again against the present
bias block, its text saying what the divider is fed from; on a patched copy stress_18dbm reads
1.673 V at fast (1.59 V at tt), over the 1.65 V limit, as before.

## 39. CI over 25 minutes with the modes
The first CI run of the modes took about 29 minutes (spec 856 s, faults 551 s, against 346 s and
318 s before): the steering fingers added 42 devices to the extracted core (154 in all, 28 of them
end dummies tied to vss), which slowed every run by about 1.6 times, and the low-gain parts added
runs. Fix: the end dummies are left out of the netlist that signs off (they carry no current or
charge; the trim and ac figures read the same), the ac bench writes no low-gain curve, and the
bias_loop bench's start-up from power-down takes steps of up to 1 ns instead of 0.2 ns. Joining
the cascode fingers into devices of 7 and 21 was tried and dropped: it moved the tank's peak by
16 MHz at tt (doc/extraction.md).

## 40. A figure cut by an ngspice note
The second CI run of the modes (f7b580f) failed one fault entry: under the trim fault, the model
bench at tt read no source_x_ohm, because its log line read "source_x_ohm = 26.6154Note: Starting
dynamic gmin stepping". model/bench.py ran ngspice with stderr merged into stdout; ngspice buffers
stdout when it is piped but not stderr, so a note could land inside a figure's line. It had been
so since the bench was written, and showed once the fault's operating point needed gmin stepping.
Fix: the two streams are captured apart and figures read from stdout alone, as benches/gate.py and
benches/budget.py do; on a patched copy the model bench at tt then read model_tune_step_min at
-35.0 MHz, failing as the fault entry expects.

## 41. The replica's sources on its gate
When the pair's replica (XMr1) was drawn on the core's axis, its sources were first tied with
the same Metal1 boxes that tie the row's dummies. Those boxes join the stripes to the rfnmos gate
ring, harmless for a dummy whose four terminals are vss; LVS found port rgate with a source or drain
on it and vss one short. Fix: the replica's sources cross the gate ring on Metal2 to a Via1 on the
guard rings shared with the inner dummies, and its drains rise on Metal3 bars.

## 42. Minimum-area errors on small via stacks
Via stacks of 1 x 1 and 1 x 2 cuts used as landing pads in the redrawn core left Metal2-Metal4
pads of 0.058 and 0.14 um2, under the kit's 0.144 um2 (M2.d-M4.d); in the buffer an isolated
Metal1-Metal3 stack left 0.09 um2 of Metal2. Fix: stacks of 1 x 3 or 3 x 1 cuts in the core, and
a 0.30 x 0.52 um Metal2 pad in the buffer.

## 43. The bias block's first drawing: implant spacing, via arrays past their lines, nets touching
The first drawing of layout/bias.py failed DRC 98 times: separate pmos units 0.6 um apart left
their pSD 0.24 um apart (pSD.b asks 0.31 um; 75 errors), and via arrays on the wide channel
tracks stood past the ends of their Metal3 lines (M3.c1, 23 errors, which also put LEF pins off
their nets). The nmos mode logic first stood where pmos pins and resistor lines come down, joining
Metal3 lines of different nets. Fix: the units 0.7 um apart; each vertical line runs half its
track's width past the track; the logic moved to a free place, and the script prints any two
lines of different nets that meet.

## 44. The gate feeds' tracks over the core's budget
On the bias block's 200 um channel tracks, gp and gn carried 40.8 fF each of extracted wiring,
twice the core's 20 fF budget for the gate net. Fix: gp and gn leave the feed resistors on short
Metal2 stubs to the block's edge: 1.4 and 1.0 fF.

## 45. Inner labels made LEF pins
Labelling the buffer's inner nets (vdd_f, gate_p, gate_n, en_b) failed the lef check, "PIN gate_p
is no port of the schematic": layout/lef.tcl ran Magic's `port makeall`, which makes every label
a port. Fix: lef.tcl makes a port of each of the schematic's ports only (the Makefile passes the
.subckt line's ports, and a port with no label fails the build).

## 46. Joined followers under-count their gate capacitance
Written as one 48-finger instance per side (pre_layout=0, as the joining script writes plain
devices), the kit's model gives a follower 134.5 fF of Cgg at tt and 2.44 GHz, against 200.1 fF
for Magic's 48 one-finger devices and 196.4 fF for the schematic's device (Cgd 61.8, 95.5 and
89.8 fF). The tank then peaked 29 MHz higher than with the followers split (trim bench at tt,
code 4: 2.4591 against 2.4301 GHz, best code 5 against 4), more than the 10 fF wiring budget is
worth. Fix: the followers keep Magic's one-finger form in the buffer's signed netlist, each alike
set written once with m (`--copies gate_p gate_n`; the trim bench reads the same as with them
split); every other device of the buffer and of the bias block is joined (design review E3,
doc/extraction.md).

## 47. The decoupling fault's first remake did not extract
The damping-shorted fault was first remade with the layout's resistor heads joined but the
schematic's resistor left between vdd and damped: Magic drops a resistor whose ends are one net,
so LVS found no rppd in the layout and a damped net with one resistor end in the schematic, and
`make netlist-decap` stopped. Fix: the patched schematic puts both of the resistor's ends on vdd,
as the layout does; the extracted copy then holds the five caps on vdd and the fault is caught by
k_cm_pkg (-1.01 at tt on a scratch run).

## 48. The blocks' own sign-offs left out of `make signoff`
The first CI run with every block drawn (c8fe0e9) ran only signoff/duclna.toml: the Makefile set
CONFIGS with `:=` from BLOCKS, which it assigns further down, so the list of configurations held
the top level alone and the blocks' own DRC, LVS, LEF, rows and faults were not judged in CI. Fix:
CONFIGS is expanded where it is used (`=`); `make -n signoff` lists all five configurations.

## 49. Two core faults stopped applying after the redraw
In the first CI run with every block drawn (c8fe0e9), fault_circuit_mode's patch failed to apply
(its hunks named the core's old label lines and the pair's old comment) and signoff counted it as
no catch; trim_bit2_half.patch applied only with fuzz, after the Cfix comment grew. Fix: both made
again against the redrawn core; on a patched copy the mode fault reads 7.82 dB at slow and
9.18 dB at tt on the ac bench, under the gain row's 12 dB.

## 50. CI over 30 minutes with the followers split
The first CI run with every block drawn (c8fe0e9, the blocks' own configurations left out by
note 48) took about 33 minutes: the top level's rows 1030 s and its faults 815 s. The buffer's
96 follower fingers, written one device each so that the tank sees their edge capacitance
(note 46), made every run that holds the buffer slower; the model bench took 263-314 s a corner.
Fix: layout/join_fingers.py writes each set of alike follower fingers once with m (--copies), the
same fingers to the model in 11 devices instead of 103: the trim bench reads the same errors, and
the model bench took 128 s at tt on two cores.

## 51. A stopped transient read as a safe level
The first run of the safe-input bench with power-down (7fdb865) stopped its power-down transient
with "timestep too small" at +10 dBm at fast and at +8 and +10 dBm at slow_cold, past the crossing
(M1's gate above 2 V there), and `make safe-input` failed. Reading why showed a worse fault:
benches/stress.inc took the vectors of a transient that had stopped as 0 V, which the bench would
have judged within the ratings. Fix: each state is stepped only up to its first crossing, and a
transient that stops is reported as such; where one stops before any crossing, the level before
it is given as the most that is known (doc/safe_input.md).

## 52. The buffer's second wiring attempt loaded the tank more
To bring the buffer's wiring toward its budget, the followers were folded into two mirrored rows
with both gate lines in the gap. The nets' sums fell (gate_p 17.8 to 15.5 fF, mixp 48.4 to
41.9 fF), but the two gate lines side by side raised the gate-to-gate coupling from 1.3 to 3.1 fF,
which the differential tank sees twice, so its load rose by about 0.8 fF a side and its peak fell
1.0 MHz at tt; the output tracks also narrowed to 0.2 um while carrying DC. Widening the gap
further first ran the holder's gate bar into the header (the extraction's match caught the short).
Fix: the attempt was not kept; the budget stands open in signoff/pending (buffer_wiring_budget).

## 53. Cfix's first re-centring overshot
Re-centred by the code steps' own sensitivity, Cfix's first new size (13.165 um a plate) moved
the tank 1.2 times further than that estimate: the worst trim error rose to 16.7 MHz (low gain,
tt) where 12.5 MHz was aimed at. The plates' extracted wiring and bottom-plate load scale with
their size too. Fix: the step was scaled by the measured ratio, to 13.2 um, and the trim bench at
the four corners read 12.80 MHz worst (doc/extraction.md, section 2).

## 54. The signed core counted the input devices' layout capacitance twice
layout/join_fingers.py wrote the nine joined RF instances of the core (M1, four a side, and the
replica's input device) without pre_layout, where Magic writes pre_layout=0 on every finger. The
kit's model then took its default, 1, and added its own estimate of the layout's parasitics to
the capacitances that Magic extracts. The gate rows compared that netlist with the schematic,
which carries the same estimate, so the ratio did not show it, and the extra capacitance was read
as wiring. Every row still held, but S11 and the pad allowance were stated too well: S11 at fast
read -14.88 dB in the CI run of 2055c69 and reads -10.93 dB on the corrected core, and the pad
allowance falls from 300 fF a side to 225 fF. Lg's move to 6.8 nH (note 15) was made on the double
count; the match's minimum now lies at 2.61-2.70 GHz, above the band. Found in a review (issue
26). Fix: the script writes the fingers' pre_layout on the joined instances (a test holds it),
and the gate bench compares like for like, the schematic's RF devices at pre_layout=0 too.
In the same issue `make safe-input` stopped in power-down at slow_cold (+6 dBm, timestep too
small): power-down's transients now use Gear's rule.
