duclna design review
====================

The plan was reviewed before any circuit existed, by reading and hand calculation. A second
reading of the plan and the specification added two cases (S1, S2), and a review of the first
circuit, with scratch simulations, added C1-C9, a review of the built amplifier and of the
next steps added A1-A4 and P1-P5, a review of the low-supply amplifier added D1-D3, and a
review of the drawn-blocks step added E1-E5. Each row keeps the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. "Row X" names a row of
``signoff run signoff/duclna.toml``, judged at the four corners tt, slow, slow_cold and fast on
the extracted core (since section 6, on all four extracted blocks) unless the row says
otherwise. No requirement was eased.

1. Review of the plan
---------------------

The findings below are numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Bank given the whole remainder of the tank: one LSB near 0.14 pF, steps of 130-240 MHz
     - high
     - Fixed Cfix inside trim_bank, unit of about 24 fF differential
     - trim bench prints every code's peak and step; rows trim and trim_step
   * - R2
     - No trim reach upward at the fast corner
     - high
     - Steps of 26-38 MHz; on the extracted core 2.44 GHz lies between codes 3 and 4 at tt, so
       the reach left is about equal at slow and fast
     - trim bench at every corner; rows trim, trim_step and trim_range_margin (20.2 MHz least, at
       fast, in ``make signoff`` on commit 0728060); ``make crossings`` (doc/crossings.md,
       18.7 MHz least)
   * - R3
     - Gain budget did not follow from its parts (31 dB to the tank)
     - medium
     - Gain set by a differential rppd across the tank (Rshunt in the top level)
     - ac bench, row gain; headroom bench (least Vds over saturation of the cascode and the
       buffer sink during a -30 dBm tone), rows cascode_headroom and sink_headroom; the sink row
       is met since the buffer change of design failures, note 24 (0.143 V at slow_cold)
   * - R4
     - Input match left out the loop resistance and Cb
     - high
     - Lg, Ls and Cb sized together; Cb 10 pF; Lg re-centred to 6.8 nH on the extracted core
     - sparam bench, row s11 (-14.5 dB most, at fast)
   * - R5
     - Power lines did not add up
     - medium
     - Pair, buffer and bias currents re-budgeted
     - power bench prints every branch current; row power
   * - R6
     - Noise figure reference undefined, factor-of-4 slip possible
     - high
     - Vs defined once (benches/source.inc), port resistors noiseless,
       F = 1 + inoise^2/(4 k 290 K 100 ohm)
     - noise bench's known-answer stage, row nf_known_answer (3.01 dB); tests/test_rf.py
       catches the 0.97 dB slip
   * - R7
     - .sp ports pulled the buffer off its operating point
     - high
     - Output ports through 1 nF bench capacitors; inputs are behind Cb
     - sparam bench prints its supply current; rows supply_sparam and supply_power with goal
       supply_current_ratio (within 1%)
   * - R8
     - Trim search could print under the figures' names
     - medium
     - Search in .control under scratch names (benches/trim_select.inc), echoed without an
       equals sign
     - every bench prints trim_code; tests/test_benches.py checks that each figure name is
       printed once in each deck
   * - R9
     - Bias mirror did not see M1's drain voltage
     - high
     - Replica stack with a regulating loop in bias: the replica's drain sits at vdd - Vgs2
       like M1's
     - power bench prints each branch current, read in the source inductors; rows
       pair_current_p and pair_current_n (2.8 mA within 10%)
   * - R10
     - A common-mode oscillation above 10 GHz would pass every locked row
     - high
     - Kick bench on the bare 250 fF loads; rppd gate stoppers in sf_buffer
     - kick bench, rows ring_dm, ring_cm, ring_dm_k03, ring_cm_k03
   * - R11
     - Extracted input pair could lose the RF model
     - high
     - The extracted rfnmos fingers are joined back into the PCells' instances of seven
       fingers (layout/regroup_rf.py), rfmode=1 kept, Magic's capacitances kept; the amplifier
       signs off on that netlist (the ``extracted`` key)
     - gate bench (Y11 at the gates, signed-off netlist against schematic), rows gate_cin_ratio,
       gate_rin_ratio and gate_gm_ratio; doc/extraction.md
   * - R12
     - Inductor fit under-determined where the tank is sensitive
     - medium
     - Table also types the series and shunt branches; no more free parameters than figures
     - tests/test_fit.py recovers known models from several starts; rows fit_l, fit_q, fit_srf.
       A table of notable values alone (L, peak Q, self-resonance) leaves the split free again:
       the fitter holds it by stated defaults, and two listed misses in tests/test_fit.py show
       the differential impedance of such a fit 1.4% and 4% off for two of four known models
   * - R13
     - Inductor models did not change with temperature
     - medium
     - Series resistances carry 3800 ppm/K from 27 C
     - tests/test_fit.py checks the 1.30 ratio at 105 C in ngspice; noise and gain rows at slow

2. Second reading of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - The drawn core (pair, cascodes, bank) is never assembled, checked or extracted as one
       layout
     - high
     - One core cell, lna_core, drawn by layout/lna_core.py, with DRC, LVS and C-only
       extraction; cparasitic loads kept only for the wires from the core to the inductors and
       the buffer
     - ``signoff run signoff/lna_core.toml`` (drc, lvs, pex and the trim row on the core); every
       row of signoff/duclna.toml on the extracted core; layout/rules.py for the wide-line
       spacing, which the kit's deck misses (signoff/pending, drc_wide_line_spacing); faults
       fault_layout and fault_layout_min_space
   * - S2
     - Common-mode stability gated only at k = 0.6; at k = 0.3 the common-mode tank falls to
       about 7.3 GHz, inside the K sweep
     - high
     - K, Delta and the kick at k = 0.3 made binding rows of the project's configuration
     - sparam bench rows k_dm_k03, delta_dm_k03, k_cm_k03, delta_cm_k03; kick bench rows
       ring_dm_k03, ring_cm_k03

3. Review of the first circuit
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - CI failed on a fresh machine: the rebuilt load model differed from the committed one in
       the seventh digit under newer numpy and scipy, and a byte-for-byte diff stopped the run
     - high
     - Python packages pinned in scripts/setup.sh; the byte-for-byte diff dropped from .ci/run
     - tests/test_fit.py compares the rebuilt model's parameters with the committed ones within
       1e-4; ``.ci/run`` on a clean clone with an empty HOME
   * - C2
     - The trim range only just reached at the fast corner (code 7 at 2.438 GHz)
     - high
     - trim bench prints trim_range_margin_mhz; Cfix (13.75 um) and the unit (5.9 um)
       re-centred on the extracted core
     - row trim_range_margin (at least 0 MHz) at every corner, 20.2 MHz least (``make signoff``
       on commit 0728060); ``make crossings`` (doc/crossings.md), 18.7 MHz least
   * - C3
     - power.sp and headroom.sp probed devices inside the core, which the extraction renumbers
     - high
     - Pair currents read in the source inductors' windings; the cascode's saturation voltage
       read on its replica in the bias block, its Vds from node voltages (both since read on
       stand-ins in the benches, P2)
     - power and headroom benches at every corner on the extracted core; rows pair_current_p,
       pair_current_n, power_op_agrees, cascode_headroom, sink_headroom
   * - C4
     - A gm-and-NF comparison cannot see the finger-by-finger RF model (Cgg +30%, Re(1/Y11)
       a third)
     - high
     - As R11: the signed-off netlist keeps each rfnmos PCell as one instance
     - gate bench rows gate_cin_ratio, gate_rin_ratio, gate_gm_ratio at every corner; Y11, S11
       and the noise figure of the schematic, of Magic's netlist and of the signed-off netlist
       at tt and slow_cold in doc/extraction.md
   * - C5
     - The model's third-order term left out the buffer
     - medium
     - The buffer gets its own cubic (b1, b3) from its own block bench, sf_buffer alone from
       the tank's source resistance into 250 fF; every two-tone run compresses its fundamental
       by at least 1% or the model bench fails
     - Model bench (rows model_gain, iip3_stretch) at every corner. Once outside CI, ``make
       iip3-check`` at tt: the model's IIP3 -7.09 dBm against the transistors' -5.34 dBm at
       -27 dBm a tone (doc/model.md)
   * - C6
     - The planted noise fault failed nothing that gates
     - medium
     - The circuit fault is Cex's bottom plate wired to vss instead of the source
     - fault entry fault_circuit in signoff/duclna.toml (schematic and layout patched alike),
       which fails row s11 at every corner (-6.8 dB at tt, -5.7 dB at slow_cold)
   * - C7
     - The main-function transient held a 5 ps step through the whole power-up
     - medium
     - Power-up at up to 1 ns a step; a tight truncation tolerance holds the step near 5 ps
       while the tone runs
     - tran bench at every corner on the extracted core: 32 s alone at tt, 36-39 s a corner
       within the whole sign-off run (117 s at tt on the schematic before); design failures,
       note 16
   * - C8
     - The trim-weight fault cannot be shown to move a model figure
     - medium
     - The model bench prints its trim tuning (tune_mhz_code0-7, each code's tank centre from
       the input-stage bench) and its least step; row model_tune_step_min holds that step at
       0 MHz or more
     - Fault entry fault_circuit_model_tuning (the trim-weight fault, row model_tune_step_min).
       At fast on the extracted core, in a patched copy: code 4 tuned to 2586.4 MHz above code
       3's 2550.6 MHz, least step -35.8 MHz, against +25.95 MHz without the fault
   * - C9
     - The trim-step row passes a bank whose steps run backwards
     - medium
     - Row trim_step_min holds the least step between neighbouring codes at 0 MHz or more,
       beside trim_step
     - Row trim_step_min at every corner. The trim-weight fault (bit 2 with two units a side,
       schematic and layout alike) run in a patched copy with ``signoff sim signoff/duclna.toml
       trim --corner fast,tt`` on its extracted core: least step -36.0 MHz at fast and -35.7 MHz
       at tt, trim 53.9 MHz at fast, largest step 36.6 MHz (trim_step still met). Fault entries
       fault_circuit_model (row trim) and fault_circuit_model_step (row trim_step_min)

4. Review of the built amplifier
--------------------------------

Held once the specification was built, on the extracted amplifier (A1-A4) and on the plan's next
steps (P1-P5). P1, P3 and P5 belong to the modes (power-down and low gain), built since: their rows
name the CI run of the modes (.ci/run on a clean clone, recorded in the README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - A1
     - The buffer set the compression point at the low end of the supply: 1.53 dB of compression
       at -18 dBm at slow_cold, the follower's output resting at 0.36 V, the sink 0.086 V over
       saturation at -30 dBm
     - high
     - Tank shunt of rsil (positive temperature coefficient: less gain cold), follower 168 um,
       sink at L 0.2 um, Cfix re-centred; the buffer's output DC level printed at every corner
       (design failures, notes 24 and 26)
     - Compression bench, row compression_18dbm (0.66 dB at slow_cold, the most); row
       sink_headroom (0.143 V at slow_cold); row iip3_stretch met at every corner (-7.8 dBm at
       slow_cold, model); ``make iip3-check`` at tt and slow_cold (doc/model.md); ``make
       crossings`` (doc/crossings.md)
   * - A2
     - Common-mode stability rested on ideal supplies: through 1 nH and 0.5 nH of bond wire K cm
       fell to 0.71 at fast (0.32 at k = 0.3), and bare decoupling made it negative
     - high
     - Damped decoupling block, cells/decap.spice: 33.7 pF of cap_cmim behind 6.6 ohm of rppd
       (design failures, note 27)
     - Package bench benches/sparam_pkg.sp, rows k_dm_pkg, delta_dm_pkg, k_cm_pkg, delta_cm_pkg,
       k_cm_pkg_k03, delta_cm_pkg_k03 at every corner; fault entry fault_circuit_decap (the
       damping resistor shorted) fails k_cm_pkg
   * - A3
     - The trim bank's off switches conducted at large swing (off nodes at -0.47 V at -18 dBm,
       fast, code 6)
     - medium
     - Each branch's resistors return to the complement of its bit, from an inverter per bit in
       trim_bank, so an off switch's nodes sit at vdd; the core redrawn, DRC, LVS and
       extraction passed, Cfix re-centred (design failures, notes 25 and 26)
     - Row compression_18dbm at fast (0.11 dB); trim rows at every corner; ``signoff run
       signoff/lna_core.toml``
   * - A4
     - The trim code depended on the bench: the s-parameter bench chose code 0 at slow_cold
       where every other bench chose code 1
     - medium
     - The s-parameter benches search with their output ports switched out, on the mixer load
       alone, and run at that code (design failures, note 28)
     - scripts/trim_codes.py, run by ``make signoff`` after the sign-off, fails where two
       benches chose different codes at a corner (tests/test_trim_codes.py); the datasheet's
       trim section shows the codes side by side
   * - P1
     - Power-down would leave the reference current flowing and lift iref past the thin oxide's
       rating
     - high
     - The reference now enters an nmos diode (D2), so it cannot lift iref; in power-down
       footers open both of its diodes and a pmos holds iref at vdd, so that a chip's current
       source there carries nothing. The off and wake benches drop and raise Iref with a real
       edge together with en
     - Row iref_off at every corner at -40 and 105 C (benches/off.sp): iref stays within
       4.0 mV above vdd and 0.515 V, its on level, at the edge; margin to the -0.05 V / vdd +
       0.05 V window at least 0.046 V. Row off_current excludes Iref and says so
   * - P2
   * - P2
     - Drawing the bias and buffer would void the headroom bench, which probed their devices
     - high
     - Saturation voltages from one cascode finger and one sink finger in the bench, held at
       their devices' node voltages; branch currents from stand-ins too (design failures,
       note 29)
     - tests/test_benches.py fails on any device probe under xdut in the benches and checks
       that each stand-in is one finger of its device; headroom and power benches at every
       corner
   * - P3
     - The low-gain intercept row asked for more than cutting the gain after M1 can give
     - medium
     - Own row iip3_rise_low asks at least 5 dB, as the review says; low gain cuts after M1 by
       steering 21 of each side's 28 cascode fingers to vdd (step 12.3-12.6 dB)
     - Row iip3_rise_low at every corner (model bench in both gain modes): 8.4-12.6 dB, least
       at slow; row model_gain_low (within 0.027 dB); ``model/iip3_check.py`` on transistors
       gives 8.4-15.3 dB (doc/model.md)
   * - P4
     - An isolated p-well follower would fail LVS and lose its junction
     - medium
     - No isolated well: the follower stays in the substrate and was made wider instead (A1)
     - sf_buffer.spice has no isolbox device; LVS of the buffer comes with its layout, not
       built yet
   * - P5
     - A wake-up bench at a 5 ps step over 2 us would outrun signoff's 30 minutes
     - medium
     - benches/wake.sp reads a -40 dBm tone in 8 ns windows every 100 ns at a fine step, with
       steps of up to 1 ns between them, and takes the end of the first window from which every
       later one is within 1 dB of two settled windows at 4 and 4.3 us
     - Row wake_up at every corner: 0.6-1.1 us (slow_cold the slowest); the bench took 97-99 s
       a corner on the extracted core in the CI run of f7b580f, with eight runs at once

5. Review of the low-supply amplifier
-------------------------------------

Held once the low-supply work had landed, on the extracted amplifier at the four corners: the
thin oxide's rating (SG13G2 Process Specification, sections 2.1 and 2.2: VGS at most 1.65 V)
against the voltages at a -18 dBm tone, and the bias currents under mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - With the bank's off nodes at vdd (A3), an off switch's gate at 0 V saw vdd plus the
       tank's swing: 1.67 V at fast and 1.59 V at tt during a -18 dBm tone, past the rating
       about 8 dB before the cascode
     - high
     - The bank's inverters sit on vmid, half the supply from a 200 kohm rppd divider with 1 pF
       in the bias block, 6-7 uA; an off switch's nodes rest there. The core's vdd pin became
       vmid, redrawn, DRC, LVS and extraction passed (design failures, note 30)
     - Row stress_18dbm at every corner: the compression bench reads every signal device's
       gate-to-drain and gate-to-source voltage from node voltages during its -18 dBm tone and
       prints the device that set the largest. The same bench on the old design read 1.673 V
       at fast and 1.594 V at tt, as the review found. Fault entry fault_circuit_stress (the
       divider's lower resistor taken out, vmid at vdd) fails it at fast (1.69 V)
   * - D2
     - One-finger references spoilt the low-supply yield: at slow_cold over 40 samples the
       pair current spread over 2.465-3.076 mA and the sink current over 1.61-2.36 mA, and
       only gate voltages reached M1 and M4
     - high
     - The 100 uA reference enters a low-voltage cascode diode; a pmos mirror passes 700 uA to
       a seven-finger replica (1:4 to each side) and 400 uA to an eight-finger sink diode
       inside sf_buffer (1:10), whose drain a follower finger set holds at mixp's level
       (design failures, notes 31-34)
     - Rows pair_current_mc, pair_current_mc_n and compression_18dbm_mc at slow_cold with 40
       fixed-seed samples; the power bench prints each sample's sink currents (datasheet,
       section 9); rows pair_current_p, pair_current_n, bias_phase_margin and bias_start_up at
       every corner
   * - D3
     - Power-down as planned misses its 1 uA row about 100 times: the rppd feeds from vdd
       and the followers, whose gates the load holds at vdd
     - high
     - The cascode gates are fed from logic outputs that fall to vss, the loop's pull-up has a
       pmos switch in series (L 0.3 um) and its gate node a hold to vss, the mid-supply divider
       hangs from the en inverter, and a pmos header (310/0.3 um, 15 ohm) opens the followers'
       drains (design failures, note 37)
     - Row off_current at every corner at -40 and 105 C, from a transient, both gain modes,
       printed branch by branch (benches/off.sp): 0.923 uA at fast and 105 C, the most (bias
       0.290, buffer 0.287, load's centre tap 0.243, steering drains 0.097 uA), 0.235 uA at tt
       and 105 C; rows wake_up and bias_start_en (the pair current after en rises on a powered
       supply, 2.83-2.88 mA)

6. Review of the drawn-blocks step
----------------------------------

Held once the modes had landed, before the bias block, the buffer and the decoupling were drawn:
the plan's step 6, the cells, the configurations, the fault patches and the benches that read
nets inside blocks, with scratch runs of bias and buffer written one finger per device. E4 and E5
were taken up in the issue after the drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - Extracting bias and sf_buffer finger by finger would triple every run (about 580 MOS
       instances instead of 169; CI about 54 minutes)
     - high
     - Each block signs off through the ``extracted`` key on a netlist that
       layout/join_fingers.py writes at build time: fingers sharing all four nets joined into one
       device with Magic's capacitances, except where the joined form moves a figure (E3). The
       signed netlists hold 134 MOS in the core, 32 in bias (228 split) and 11 in the buffer,
       whose followers keep Magic's one-finger form written once with m;
       bias_sink reads the same currents joined and split to five digits at the four corners
     - tests/test_join_fingers.py on a known netlist; each bench timed at slow_cold on the
       extracted set before CI, the followers then split (tran 60 s, kick 57 s, bias_loop 61 s, wake 160 s, the others
       20-41 s, six cores); the CI run of 9e5ab48 took 1457 s (top-level rows 763 s, faults 542 s)
   * - E2
     - fault_circuit_stress and fault_circuit_decap edited only the schematics, so on the
       extracted blocks neither would be caught
     - high
     - tests/faults/vmid_on_vdd.patch and decap_damping_shorted.patch now change the schematic
       and the layout script together, and their entries rebuild the block (``make
       netlist-bias``, ``make netlist-decap``)
     - On patched copies with the blocks extracted: stress_18dbm 1.667 V at fast (1.341 V clean,
       limit 1.65 V), k_cm_pkg -1.01 at tt (limit 1); both caught in the faults check of the CI run of 9e5ab48 (8 of 8)
   * - E3
     - The follower's netlist form moves the tank more than its wiring budget
     - high
     - The followers keep Magic's one-finger form in the buffer's signed netlist, alike fingers
       written once with m (joined, the kit's model gives a
       48-finger instance 134.5 fF of Cgg against 200.1 fF for 48 one-finger devices, and the
       tank peaked 29 MHz higher at tt); every other buffer device is joined. Cfix was then
       re-centred once on the final netlists, 13.4 to 13.2 um a plate
     - trim bench at the four corners on the final form (doc/extraction.md, section 2): worst
       trim error 12.80 MHz over the corners and both gain modes (15.5 MHz in the CI run of ad363e6),
       trim_range_margin 22.78 MHz at slow; rows trim and trim_low in the CI run of 9e5ab48
   * - E4
     - No safe input is stated for power-down
     - medium
     - ``make safe-input`` also steps the tone with en low and the chip's reference off, at
       fast and slow_cold, reading the signal devices and the bias devices on rgate, and each
       state stops at its first crossing
     - doc/safe_input.md (``make safe-input`` on 5d7ca9e): power-down's limit is +5.0 dBm (fast)
       and +5.4 dBm (slow_cold), set by M1p's gate to source, above both gain modes' (-7.1 and
       -5.9 dBm in high gain); datasheet section 9
   * - E5
     - The crossings predate the modes: off and wake were never run there
     - medium
     - ``make crossings`` runs every bench of signoff/duclna.toml at the five crossings in one
       run, and the off bench at each crossing's own temperature
     - doc/crossings.md, re-run on the four drawn blocks (``make crossings`` on commit 0728060):
       every row met at every crossing in both gain modes, off current 0.80 uA at most
       (fast_hot_low), wake-up 0.6-0.8 us
   * - E6
     - Joined RF instances lacked pre_layout=0: gate capacitance counted twice, S11 stated up to
       4 dB too well
     - low
     - join_fingers.py writes the fingers' pre_layout; the gate bench compares like for like
     - test_join_fingers; rows gate_cin_ratio, gate_rin_ratio; doc/pad.md
