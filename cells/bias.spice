* ---------------------------------------------------------------------------
* bias.spice  replica-stack bias for input pair and buffer, mid-supply level
* ---------------------------------------------------------------------------
.subckt bias iref gp gn vcas ibsf vmid vdd vss

* The chip's 100 uA enters a diode and leaves as currents: 700 uA into the
* replica stack and 400 uA into the buffer's sink diode, which sits in
* sf_buffer beside the sinks it sets. Each reference is sized by area, so
* that mismatch moves the pair and sink currents by a few percent.

* reference input
Xref_diode       iref          iref          vss      vss sg13_lv_nmos w=32u l=2u ng=4     ; 100 uA; 64 um2 against mismatch, holds iref at a Vgs
Xref_copy        pmirror       iref          vss      vss sg13_lv_nmos w=32u l=2u ng=4     ; 1:1 copy into the pmos diode

* pmos mirror: one 100 uA unit, seven for the replica, four for the sink diode
Xp_diode         pmirror       pmirror       vdd      vdd sg13_lv_pmos w=60u l=1u ng=12    ; unit, 60 um2: Vsd over saturation near 0.3 V leaves the outputs 0.4 V
Xp_replica       replica       pmirror       vdd      vdd sg13_lv_pmos w=420u l=1u ng=84   ; seven units, 700 uA
Xp_sink          ibsf          pmirror       vdd      vdd sg13_lv_pmos w=240u l=1u ng=48   ; four units, 400 uA to the sink diode in sf_buffer

* replica stack
Xreplica_cascode replica       vcas          gate_tap vss sg13_lv_nmos w=24.5u l=0.13u ng=7 ; seven fingers of M2, so the M1 replica drain sits at vdd - Vgs2 like M1's
Xreplica_input   gate_tap      gate          vss      vss sg13_lv_nmos w=24.5u l=0.13u ng=7 ; seven fingers of M1, 1:4 of each side's 28

* loop compensation
Xcompensation1   replica vdd cap_cmim w=30u l=30u                                           ; 8.1 pF in six: dominant pole on the replica drain
Xcompensation2   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation3   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation4   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation5   replica vdd cap_cmim w=30u l=30u                                           ; one of six
Xcompensation6   replica vdd cap_cmim w=30u l=30u                                           ; one of six

* sense and drive, two inversions
Xsense           mirror        replica       vdd      vdd sg13_lv_pmos w=64u l=0.3u ng=16   ; wide, weakly inverted: Vsg under 0.44 V keeps the replica cascode saturated
Xdiode           mirror        mirror        vss      vss sg13_lv_nmos w=2u l=0.5u ng=1     ; low-impedance load, its pole far above crossover
Xdriver          gate          mirror        vss      vss sg13_lv_nmos w=4u l=0.5u ng=2     ; 1:2 copy of the sense current
Xpullup          vdd           gate          vss      rppd w=0.5u l=46u b=0                 ; 24 kohm: 15 to 30 uA over the corners

* gate filter and feeds
Xfilter_series   gate          filtered      vss      rppd w=0.5u l=9.5u b=0                ; 5 kohm, keeps the filter capacitance off the loop node
Xfilter1         filtered      vss           cap_cmim w=30u l=30u                           ; 2.7 pF in two: 12 MHz corner with the 5 kohm
Xfilter2         filtered      vss           cap_cmim w=30u l=30u                           ; one of two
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
