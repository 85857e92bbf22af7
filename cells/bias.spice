* ---------------------------------------------------------------------------
* bias.spice  replica-stack bias for input pair and buffer
* ---------------------------------------------------------------------------
.subckt bias iref gp gn vcas vbsf vdd vss

* replica stack
Xreplica_cascode iref          vcas          gate_tap vss sg13_lv_nmos w=3.5u l=0.13u ng=1  ; one finger of M2, so the M1 replica drain sits at vdd - Vgs2 like M1's
Xreplica_input   gate_tap      gate          vss      vss sg13_lv_nmos w=3.5u l=0.13u ng=1  ; one finger of M1, 1:28

* loop compensation
Xcompensation1   iref vdd cap_cmim w=30u l=30u                                              ; 8.1 pF in six: dominant pole on the replica drain, 65 deg or more
Xcompensation2   iref vdd cap_cmim w=30u l=30u                                              ; one of six
Xcompensation3   iref vdd cap_cmim w=30u l=30u                                              ; one of six
Xcompensation4   iref vdd cap_cmim w=30u l=30u                                              ; one of six
Xcompensation5   iref vdd cap_cmim w=30u l=30u                                              ; one of six
Xcompensation6   iref vdd cap_cmim w=30u l=30u                                              ; one of six

* sense and drive, two inversions
Xsense           mirror        iref          vdd      vdd sg13_lv_pmos w=64u l=0.3u ng=16   ; wide, weakly inverted: Vsg under 0.44 V keeps the replica cascode saturated
Xdiode           mirror        mirror        vss      vss sg13_lv_nmos w=2u l=0.5u ng=1     ; low-impedance load, its pole far above crossover
Xdriver          gate          mirror        vss      vss sg13_lv_nmos w=4u l=0.5u ng=2     ; 1:2 copy of the sense current
Xpullup          vdd           gate          vss      rppd w=0.5u l=46u b=0                 ; 24 kohm: 15 to 30 uA over the corners
Xclamp           iref          iref          vdd      vss sg13_lv_nmos w=1u l=0.5u ng=1     ; off in operation, see below

* The ideal reference can lift iref far above vdd, where the sense gate's
* tunnelling current sinks it and the operating point latches with the pair
* off. The clamp diode holds iref within a threshold of vdd.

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

* buffer sink reference
Xbuffer_input    buffer_mirror gate          vss      vss sg13_lv_nmos w=3.5u l=0.13u ng=1  ; one finger of M1, 100 uA
Xbuffer_diode    buffer_mirror buffer_mirror vdd      vdd sg13_lv_pmos w=48u l=2u ng=8      ; Vsg near Vgs2, so this drain sits near the replica's
Xbuffer_out      vbsf          buffer_mirror vdd      vdd sg13_lv_pmos w=24u l=2u ng=4      ; half, 50 uA; long L against its drain-voltage spread
Xsink_drop       vbsf          sink_drain    vss      rppd w=0.5u l=4u b=0                  ; 2 kohm: replica Vds 0.1 V under Vgs, mid-range of the sinks' Vds
Xsink_replica    sink_drain    vbsf          vss      vss sg13_lv_nmos w=2.5u l=0.2u ng=1  ; one finger of M4, 1:40

.ends bias
