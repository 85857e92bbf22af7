* ---------------------------------------------------------------------------
* bias.spice  replica-stack bias for input pair and buffer, mid-supply level
* ---------------------------------------------------------------------------
.subckt bias iref gp gn vcas ibsf vmid vdd vss

* The chip's 100 uA enters a cascoded diode and leaves as currents: 700 uA
* into the replica stack and 400 uA into the buffer's sink diode, which sits
* in sf_buffer beside the sinks it sets. Each reference is sized by area, so
* that mismatch moves the pair and sink currents by a few percent.

* reference input: a low-voltage cascode mirror
* iref drops 0.15 V across Xlv_shift, so the bottom devices' gates sit 0.15 V
* below the cascodes' gates and both bottom devices see the same Vds (0.18 to
* 0.24 V, at the edge of saturation) whatever the copy's drain does: the copy
* is 100.0-100.8 uA at every corner (106.8 uA at tt and 113 uA at fast with the
* copy's drain at the pmos diode's gate and no cascode). The pin sits at 0.52 V
* (fast) to 0.63 V (slow_cold), 0.45 V under the 1.08 V supply.
Xlv_shift        iref          ref_top       vss      rppd w=0.5u l=2.9u b=0                ; 1.5 kohm, 0.15 V at 100 uA
Xref_cascode     ref_top       iref          ref_mid  vss sg13_lv_nmos w=48u l=1u ng=8     ; wide and 1 um long: low Vgs, gm ro enough to hold ref_mid
Xref_diode       ref_mid       ref_top       vss      vss sg13_lv_nmos w=32u l=2u ng=4     ; 100 uA; 64 um2 against mismatch
Xcopy_cascode    pmirror       iref          copy_mid vss sg13_lv_nmos w=48u l=1u ng=8     ; as Xref_cascode: takes the pmos diode's 0.5-0.8 V off the copy
Xcopy            copy_mid      ref_top       vss      vss sg13_lv_nmos w=32u l=2u ng=4     ; 1:1 copy of Xref_diode into the pmos diode

* pmos mirror: one 100 uA unit, seven for the replica, four for the sink diode
* The diode's drain sits 0.15 V above its gate (Xp_shift), so its Vsd, 0.36-0.45 V,
* is the replica output's, 0.35-0.46 V: with the diode at its full Vsg the
* replica lost 2 % at L = 1 um.
Xp_shift         pdiode        pmirror       vss      rppd w=0.5u l=2.9u b=0                ; 1.5 kohm, 0.15 V at 100 uA
Xp_diode         pdiode        pmirror       vdd      vdd sg13_lv_pmos w=60u l=1u ng=12    ; unit, 60 um2
Xp_replica       replica       pmirror       vdd      vdd sg13_lv_pmos w=420u l=1u ng=84   ; seven units, 700 uA
Xp_sink          ibsf          pmirror       vdd      vdd sg13_lv_pmos w=240u l=1u ng=48   ; four units, 400 uA to the sink diode in sf_buffer

* replica stack
Xreplica_cascode replica       vcas          gate_tap vss sg13_lv_nmos w=24.5u l=0.13u ng=7 ; seven fingers of M2, so the M1 replica drain sits at vdd - Vgs2 like M1's
Xreplica_input   gate_tap      gate          vss      vss sg13_lv_nmos w=24.5u l=0.13u ng=7 ; seven fingers of M1, 1:4 of each side's 28

* loop compensation
* The replica's 7 fingers give it 7 times the gm of one. The rest of the loop
* is set to a third to a quarter of its old gain above the filter's zero (the
* sense stage degenerated, the filter resistor halved and its capacitor
* doubled): the crossover falls from 120-380 MHz to 40-90 MHz, under the sense
* stage's diode pole, and the phase margin rises from 22-48 to 66-69 deg.
Xcompensation1   replica vdd cap_cmim w=30u l=30u                                           ; 8.1 pF in six: dominant pole on the replica drain
Xcompensation2   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation3   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation4   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation5   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation6   replica vdd cap_cmim w=30u l=30u                                           ; one of six

* sense and drive, two inversions
* Above the filter's zero the gain from the replica drain to the gate is the
* sense stage's gm, times the driver's copy ratio, times the pull-up in
* parallel with the filter resistor. The 4 kohm degeneration drops 26-57 mV
* (the replica drain keeps 0.35-0.46 V from vdd, the replica cascode 0.26-0.35 V
* of Vds over its 0.19-0.22 V of saturation) and divides the weakly inverted
* sense gm by 1.6 at slow to 2.9 at fast, where it is largest.
Xsense_degen     vdd           sense_src     vss      rppd w=0.5u l=7.7u b=0                ; 4 kohm
Xsense           mirror        replica       sense_src vdd sg13_lv_pmos w=64u l=0.3u ng=16  ; wide, weakly inverted: a low Vsg keeps the replica cascode saturated
Xdiode           mirror        mirror        vss      vss sg13_lv_nmos w=2u l=0.5u ng=1     ; low-impedance load, its pole far above crossover
Xdriver          gate          mirror        vss      vss sg13_lv_nmos w=4u l=0.5u ng=2     ; 1:2 copy of the sense current
Xpullup          vdd           gate          vss      rppd w=0.5u l=46u b=0                 ; 24 kohm: 14 to 35 uA over the corners, which also charges the pair's gates and dc blocks (27 pF) within 1 us at start-up

* gate filter and feeds
Xfilter_series   gate          filtered      vss      rppd w=0.5u l=4.75u b=0               ; 2.5 kohm: with the 24 kohm pull-up it sets the loop's gain above 12 MHz
Xfilter1         filtered      vss           cap_cmim w=30u l=30u                           ; 5.4 pF in four: the 12 MHz zero with the 2.5 kohm, under the crossover
Xfilter2         filtered      vss           cap_cmim w=30u l=30u                           ; one of four
Xfilter3         filtered      vss           cap_cmim w=30u l=30u                           ; one of four
Xfilter4         filtered      vss           cap_cmim w=30u l=30u                           ; one of four
Xfeed_p          filtered      gp            vss      rppd w=0.5u l=19.5u b=0               ; 10 kohm gate feed, charges Cb in about 0.2 us
Xfeed_n          filtered      gn            vss      rppd w=0.5u l=19.5u b=0               ; 10 kohm gate feed

* cascode gate at vdd
Xcascode_feed    vdd           vcas          vss      rppd w=0.5u l=39u b=0                 ; 20 kohm, no DC current
Xcascode_bypass1 vcas          vss           cap_cmim w=30u l=30u                           ; 5.4 pF in four: 12 ohm at 2.44 GHz
Xcascode_bypass2 vcas          vss           cap_cmim w=30u l=30u                           ; one of four
Xcascode_bypass3 vcas          vss           cap_cmim w=30u l=30u                           ; one of four
Xcascode_bypass4 vcas          vss           cap_cmim w=30u l=30u                           ; one of four

* mid-supply level for the trim bank's off switches
Xmid_upper       vdd           vmid          vss      rppd w=0.5u l=192u b=0                ; 100 kohm: 6-7 uA through the divider
Xmid_lower       vmid          vss           vss      rppd w=0.5u l=192u b=0                ; 100 kohm, vmid = vdd/2 by ratio
Xmid_bypass      vmid          vss           cap_cmim w=26u l=26u                           ; 1 pF: 50 kohm source to a 3 MHz corner

.ends bias
