* ---------------------------------------------------------------------------
* lna_pair.spice  inductively degenerated cascode differential pair
* ---------------------------------------------------------------------------
.subckt lna_pair gp gn sp sn dp dn outp outn vcas vss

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
XM2p outp vcas dp vss sg13_lv_nmos w=98u l=0.13u ng=28
XM2n outn vcas dn vss sg13_lv_nmos w=98u l=0.13u ng=28
.ends lna_pair
