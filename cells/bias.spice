* ---------------------------------------------------------------------------
* bias.spice  replica-loop bias for input pair and buffer, mid-supply level,
*             power-down (en) and the cascode gates of the gain step (lg)
* ---------------------------------------------------------------------------
.subckt bias iref gp gn vcas vcas_hg vcas_lg ibsf vmid replica rgate en lg vdd vss

* The chip's 100 uA enters a cascoded diode and leaves as currents: 700 uA
* into the replica stack and 400 uA into the buffer's sink diode, which sits
* in sf_buffer beside the sinks it sets. Each reference is sized by area, so
* that mismatch moves the pair and sink currents by a few percent.
* The replica stack (seven fingers of M1 under seven of M2) is drawn in the
* core, in M1's row, so that the loop matches M1 to a device beside it: this
* block passes the 700 uA into its drain (replica) and drives its gate (rgate);
* the sense stage and the 8.1 pF compensation stay here, on replica.

* reference input: a low-voltage cascode mirror
* iref drops 0.15 V across Xlv_shift, so the bottom devices' gates sit 0.15 V
* below the cascodes' gates and both bottom devices see the same Vds (0.18 to
* 0.24 V, at the edge of saturation) whatever the copy's drain does: the copy
* is 100.0-100.8 uA at every corner (106.8 uA at tt and 113 uA at fast with the
* copy's drain at the pmos diode's gate and no cascode). The pin sits at 0.52 V
* (fast) to 0.63 V (slow_cold), 0.45 V under the 1.08 V supply.
Xlv_shift        iref          ref_top       vss      rppd w=0.5u l=2.9u b=0                ; 1.5 kohm, 0.15 V at 100 uA
Xref_cascode     ref_top       iref          ref_mid  vss sg13_lv_nmos w=48u l=1u ng=8     ; wide and 1 um long: low Vgs, gm ro enough to hold ref_mid
Xref_diode       ref_mid       ref_top       ref_foot vss sg13_lv_nmos w=32u l=2u ng=4     ; 100 uA; 64 um2 against mismatch
Xcopy_cascode    pmirror       iref          copy_mid vss sg13_lv_nmos w=48u l=1u ng=8     ; as Xref_cascode: takes the pmos diode's 0.5-0.8 V off the copy
Xcopy            copy_mid      ref_top       copy_foot vss sg13_lv_nmos w=32u l=2u ng=4    ; 1:1 copy of Xref_diode into the pmos diode
* Power-down cuts the reference under both bottom devices. The two footers are
* alike and carry the same 100 uA, so each lifts its device's source by the
* same 10-20 mV and the copy stays 1:1; both gates and the pin rise with it.
Xref_foot        ref_foot      en_on         vss      vss sg13_lv_nmos w=5u l=0.13u ng=1    ; 190 ohm at slow_cold; L 0.13: the kit's shortest nmos leaks least
Xcopy_foot       copy_foot     en_on         vss      vss sg13_lv_nmos w=5u l=0.13u ng=1    ; as Xref_foot
* Off, iref is held at vdd (design review P1): a chip's current source whose
* output sits at its own supply carries nothing, and the pin stays within the
* supply; the footers keep the held pin from drawing current through the diode.
Xiref_hold       iref          en_on         vdd      vdd sg13_lv_pmos w=10u l=0.13u ng=2   ; 250 ohm: 25 mV above vdd if the chip's 100 uA keeps flowing

* pmos mirror: one 100 uA unit, seven for the replica, four for the sink diode
* The diode's drain sits 0.15 V above its gate (Xp_shift), so its Vsd, 0.36-0.45 V,
* is the replica output's, 0.35-0.46 V: with the diode at its full Vsg the
* replica lost 2 % at L = 1 um.
Xp_shift         pdiode        pmirror       vss      rppd w=0.5u l=2.9u b=0                ; 1.5 kohm, 0.15 V at 100 uA
Xp_diode         pdiode        pmirror       vdd      vdd sg13_lv_pmos w=60u l=1u ng=12    ; unit, 60 um2
Xp_replica       replica       pmirror       vdd      vdd sg13_lv_pmos w=420u l=1u ng=84   ; seven units, 700 uA
Xp_sink          ibsf          pmirror       vdd      vdd sg13_lv_pmos w=240u l=1u ng=48   ; four units, 400 uA to the sink diode in sf_buffer
Xpmirror_hold    pmirror       en_on         vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; off: the mirror's gates at vdd, every copy shut
Xibsf_hold       ibsf          en_b          vss      vss sg13_lv_nmos w=1u l=0.13u ng=1    ; off: the buffer's sink gates at vss

* replica drain (the stack is in the core)
Xreplica_hold    replica       en_on         vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; off: the sense pmos's gate at its source, no sense current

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
Xdriver          rgate         mirror        vss      vss sg13_lv_nmos w=4u l=0.5u ng=2     ; 1:2 copy of the sense current
Xpullup_switch   pullup_top    en_b          vdd      vdd sg13_lv_pmos w=40u l=0.3u ng=8    ; 123 ohm at slow_cold, 0.5 % of the pull-up; opens in power-down (D3)
*                L 0.3 for the off row: 37 nA off at fast and 105 C, against 133 nA at 20/0.13 um for the same on-resistance
Xpullup          pullup_top    rgate         vss      rppd w=0.5u l=46u b=0                 ; 24 kohm: 14 to 35 uA over the corners, which also charges the pair's gates and dc blocks (27 pF) within 1 us at start-up
Xgate_hold       rgate         en_b          vss      vss sg13_lv_nmos w=1u l=0.13u ng=1    ; off: the gate, and through the filter and feeds gp and gn, at vss

* gate filter and feeds
Xfilter_series   rgate         filtered      vss      rppd w=0.5u l=4.75u b=0               ; 2.5 kohm: with the 24 kohm pull-up it sets the loop's gain above 12 MHz
Xfilter1         filtered      vss           cap_cmim w=30u l=30u                           ; 5.4 pF in four: the 12 MHz zero with the 2.5 kohm, under the crossover
Xfilter2         filtered      vss           cap_cmim w=30u l=30u                           ; one of four
Xfilter3         filtered      vss           cap_cmim w=30u l=30u                           ; one of four
Xfilter4         filtered      vss           cap_cmim w=30u l=30u                           ; one of four
Xfeed_p          filtered      gp            vss      rppd w=0.5u l=19.5u b=0               ; 10 kohm gate feed, charges Cb in about 0.2 us
Xfeed_n          filtered      gn            vss      rppd w=0.5u l=19.5u b=0               ; 10 kohm gate feed

* cascode gates at vdd
* Each cascode gate is fed through 20 kohm from a logic output at vdd: no DC
* current flows, so the gate sits at vdd, and the logic's nmos holds it at vss
* when its part is off. The cascode's 28 fingers a side are split 7 + 21 in
* the core: the 7 on vcas always carry current to the tank; in high gain the
* 21 on vcas_hg do too, and in low gain the 21 steering fingers on vcas_lg take
* that share to vdd, so the tank gets 7/28 of the pair's current: 12.0 dB less.
* Both parts keep M1's drain at the same level, so the match holds. Each gate's
* bypass is in proportion to its fingers, 1.35 pF per seven fingers a side as
* the 5.4 pF on all 28 before: the common mode sees the same gate impedance.
Xcascode_feed    en_on         vcas          vss      rppd w=0.5u l=39u b=0                 ; 20 kohm, no DC current; 27 ns with its bypass
Xcascode_bypass  vcas          vss           cap_cmim w=30u l=30u                           ; 1.35 pF for the seven fingers a side
Xhg_feed         drive_hg      vcas_hg       vss      rppd w=0.5u l=39u b=0                 ; 20 kohm; 81 ns with its bypass
Xhg_bypass1      vcas_hg       vss           cap_cmim w=30u l=30u                           ; 4.05 pF in three for 21 fingers a side
Xhg_bypass2      vcas_hg       vss           cap_cmim w=30u l=30u                           ; one of three
Xhg_bypass3      vcas_hg       vss           cap_cmim w=30u l=30u                           ; one of three
Xlg_feed         drive_lg      vcas_lg       vss      rppd w=0.5u l=39u b=0                 ; 20 kohm
Xlg_bypass1      vcas_lg       vss           cap_cmim w=30u l=30u                           ; 4.05 pF in three: the steering fingers' gates at RF ground, so they steer at 2.44 GHz as at DC
Xlg_bypass2      vcas_lg       vss           cap_cmim w=30u l=30u                           ; one of three
Xlg_bypass3      vcas_lg       vss           cap_cmim w=30u l=30u                           ; one of three

* mid-supply level for the trim bank's off switches
Xmid_upper       en_on         vmid          vss      rppd w=0.5u l=192u b=0                ; 100 kohm: 6-7 uA through the divider, fed by the en_on inverter so that it opens in power-down
Xmid_lower       vmid          vss           vss      rppd w=0.5u l=192u b=0                ; 100 kohm, vmid = vdd/2 by ratio
Xmid_bypass      vmid          vss           cap_cmim w=26u l=26u                           ; 1 pF: 50 kohm source to a 3 MHz corner

* mode logic, static
* en and lg come from the chip's logic at vdd or vss. Every output is a rail:
* en_b and en_on switch the holds, footers and feeds; drive_hg is en and not lg,
* drive_lg is en and lg. Near-minimum devices but for en_on's pmos, which
* carries the divider's 6-7 uA with a 20 mV drop at slow_cold.
Xen_n            en_b          en            vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xen_p            en_b          en            vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xon_n            en_on         en_b          vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xon_p            en_on         en_b          vdd      vdd sg13_lv_pmos w=8u l=0.3u ng=2     ; 615 ohm at slow_cold, under the divider's 6.5 uA
*                L 0.3 for the off row: 7 nA off at fast and 105 C, against 27 nA at 4/0.13 um for the same on-resistance
Xlg_n            lg_b          lg            vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlg_p            lg_b          lg            vdd      vdd sg13_lv_pmos w=1u l=0.13u ng=1
* drive_hg = nor(en_b, lg), its low level at vmid
* In low gain the 21 cascode fingers on vcas_hg are off with the tank on their
* drains: a gate at vss would see vdd plus the tank's swing (1.65 V at -8 dBm,
* fast). At vmid they stay off (Vgs under 0.1 V, dp sits at vdd less a Vgs)
* and their gate-drain voltage falls by vdd/2. vmid falls to vss in power-down.
Xhg_n1           drive_hg      en_b          vmid     vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhg_n2           drive_hg      lg            vmid     vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhg_p1           hg_mid        en_b          vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xhg_p2           drive_hg      lg            hg_mid   vdd sg13_lv_pmos w=2u l=0.13u ng=1
* drive_lg = nor(en_b, lg_b)
Xlgd_n1          drive_lg      en_b          vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlgd_n2          drive_lg      lg_b          vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlgd_p1          lg_mid        en_b          vdd      vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xlgd_p2          drive_lg      lg_b          lg_mid   vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends bias
