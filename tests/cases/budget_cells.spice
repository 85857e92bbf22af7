* ---------------------------------------------------------------------------
* budget_cells.spice  small blocks named as extraction names them
* ---------------------------------------------------------------------------
.subckt lna_core gp gn sp sn outp outn vcas vcas_hg vcas_lg t0 t1 t2 vmid vdd vss
X0 x2a t2 x2b vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X1 outn x2b cap_cmim l=5.9u w=5.9u
X2 dn vcas outn vss sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u pre_layout=0
X8 gp sp cap_cmim l=16u w=16u
X9 vss vss vss vss sg13_lv_nmos ad=0.6825p pd=3.89u as=0.68496n ps=1.97952m w=3.5u l=0.13u pre_layout=0
X14 xtrim_b0 x0a vss rppd l=38u w=0.5u b=0
X21 vss t0 xtrim_b0 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X61 xtrim_b1 t1 vmid vmid sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X40 outp outn cap_cmim l=13.75u w=13.75u
Xrf0_0 dp gp sp vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
Xrf1_0 dn gn sn vss sg13_lv_nmos w=24.5u
+ l=0.13u ng=7 rfmode=1
C0 gp vss 1.79505e-14
Rfloat0 net_12_16_1 0 1e15
.ends lna_core

.subckt bias iref gp gn vcas vcas_hg vcas_lg ibsf vmid en lg vdd vss
Xreplica_input gate_tap gate vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ; one finger of M1
Xfeed_p        filtered gp   vss     rppd w=0.5u l=19.5u b=0         ; gate feed
Xcascode_feed  en_on    vcas vss     rppd w=0.5u l=39u b=0
Xcascode_bypass1 vcas   vss  cap_cmim w=30u l=30u
Xp_sink        ibsf     pmirror  vdd vdd sg13_lv_pmos w=240u l=1u ng=48
Xmid_upper     en_on    vmid vss     rppd w=0.5u l=192u b=0
.ends bias

.subckt sf_buffer outp outn mixp mixn ibsf en vdd vss
XRgp outp gate_p vss rppd w=4u l=0.8u b=0
XM3p vdd  gate_p mixp vss sg13_lv_nmos w=84u l=0.13u ng=24
.ends sf_buffer
