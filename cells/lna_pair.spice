* ---------------------------------------------------------------------------
* lna_pair.spice  inductively degenerated cascode differential pair
* ---------------------------------------------------------------------------
.subckt lna_pair gp gn sp sn dp dn outp outn vcas vcas_hg vcas_lg replica rgate vdd vss

* input devices
* 4 x 7 fingers of 3.5 um a side: 2.8 mA at Vgs near 0.63 V, gm about 26 mS, Cgg 0.12 pF
* The RF model gives each instance about 41 ohm of gate resistance whatever its
* size, so each side is four instances in parallel (about 10 ohm) to keep the
* input loop's noise low.
XM1p1 dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1p2 dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1p3 dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1p4 dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1n1 dn gn sn vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1n2 dn gn sn vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1n3 dn gn sn vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XM1n4 dn gn sn vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1

* gate-source extension
* Cgs + Cex near 0.5 pF, the noise optimum of a Q = 10 input loop at 26 mS
XCexp gp sp cap_cmim w=16u l=16u
XCexn gn sn cap_cmim w=16u l=16u

* cascodes
* same geometry as M1, so Vgs2 stays low enough for M1 at 1.08 V
* Split 7 + 21 fingers for the gain step: the 7 on vcas always feed the tank,
* the 21 on vcas_hg only in high gain.
XM2pa outp vcas    dp vss sg13_lv_nmos w=24.5u l=0.13u ng=7
XM2pb outp vcas_hg dp vss sg13_lv_nmos w=73.5u l=0.13u ng=21
XM2na outn vcas    dn vss sg13_lv_nmos w=24.5u l=0.13u ng=7
XM2nb outn vcas_hg dn vss sg13_lv_nmos w=73.5u l=0.13u ng=21

* steering cascodes, low gain
* In low gain they replace the 21 fingers on vcas_hg, at the same gate voltage
* and Vds, so M1 sees the same 28 fingers and keeps its bias and match; their
* 21/28 of the current goes to vdd: the step is 20 log(28/7) = 12.0 dB. Off in
* high gain, each adds its source junction and overlap (about 0.06 pF) to dp,
* a quarter of what a steering device beside all 28 fingers would.
XM2ps vdd vcas_lg dp vss sg13_lv_nmos w=73.5u l=0.13u ng=21
XM2ns vdd vcas_lg dn vss sg13_lv_nmos w=73.5u l=0.13u ng=21

* replica of the pair for the bias loop
* Seven fingers of M1 under seven of M2, drawn on the axis of M1's row between
* the two sides, with M1's PCell, pitch and orientation and a dummy either
* side, so that the loop sets M1's current from a device beside it. The bias
* block feeds 700 uA into replica and drives rgate until the replica carries
* it: 100 uA a finger, as M1's 2.8 mA over 28. The source is on vss, not on
* an Ls: at DC the pair's sources sit at vss through Ls too.
XMr1 gate_tap rgate   vss      vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 ; seven fingers of M1
XMr2 replica  vcas    gate_tap vss sg13_lv_nmos w=24.5u l=0.13u ng=7          ; seven fingers of M2 on vcas: the replica's drain sits at vdd - Vgs2 like M1's
.ends lna_pair
