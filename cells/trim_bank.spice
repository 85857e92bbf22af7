* ---------------------------------------------------------------------------
* trim_bank.spice  fixed tank capacitor and 3-bit switched bank
* ---------------------------------------------------------------------------
.subckt trim_bank outp outn t0 t1 t2 x0a x0b x1a x1b x2a x2b vmid vss
* The switches' nodes x0a-x2b are ports, so that they are nets of lna_core and the
* compression bench finds them under the same names in the extracted netlist.

* fixed part
* 0.52 pF differential in all; sized on the extracted blocks (the buffer's followers split) so
* that the worst trim error over the four corners and both gain modes is the least the 3-bit
* steps allow: there the high gain at slow and the low gain at tt sit equally far from a code
* (doc/extraction.md, section 2)
* Two plates facing opposite ways, so each side carries half the bottom-plate load.
XCfixp outp outn cap_cmim w=13.2u l=13.2u
XCfixn outn outp cap_cmim w=13.2u l=13.2u

* bit 0
* one 52 fF unit a side, 26 fF differential in series: steps of 26-38 MHz on the extracted core
* switch Ron 130-190 ohm, far below the 2.5 kohm of the branch
* 20 kohm returns to the bit's complement, 15 times the branch reactance: an on switch's nodes
* sit at 0 V, an off switch's at vmid, about vdd/2: a side must swing vmid plus a threshold
* below 0 V before the channel conducts, and vmid plus the swing stays under the gate oxide's
* 1.65 V (at vdd the off gate saw 1.67 V at -18 dBm, fast)
XC0a outp x0a cap_cmim w=5.9u l=5.9u
XC0b outn x0b cap_cmim w=5.9u l=5.9u
XS0 x0a t0 x0b vss sg13_lv_nmos w=5u l=0.13u ng=2
XR0a x0a b0 vss rppd w=0.5u l=38u b=0
XR0b x0b b0 vss rppd w=0.5u l=38u b=0

* bit 1
* two units a side, switch twice as wide
XC1a1 outp x1a cap_cmim w=5.9u l=5.9u
XC1a2 outp x1a cap_cmim w=5.9u l=5.9u
XC1b1 outn x1b cap_cmim w=5.9u l=5.9u
XC1b2 outn x1b cap_cmim w=5.9u l=5.9u
XS1 x1a t1 x1b vss sg13_lv_nmos w=10u l=0.13u ng=4
XR1a x1a b1 vss rppd w=0.5u l=38u b=0
XR1b x1b b1 vss rppd w=0.5u l=38u b=0

* bit 2
* four units a side, switch four times as wide
XC2a1 outp x2a cap_cmim w=5.9u l=5.9u
XC2a2 outp x2a cap_cmim w=5.9u l=5.9u
XC2a3 outp x2a cap_cmim w=5.9u l=5.9u
XC2a4 outp x2a cap_cmim w=5.9u l=5.9u
XC2b1 outn x2b cap_cmim w=5.9u l=5.9u
XC2b2 outn x2b cap_cmim w=5.9u l=5.9u
XC2b3 outn x2b cap_cmim w=5.9u l=5.9u
XC2b4 outn x2b cap_cmim w=5.9u l=5.9u
XS2 x2a t2 x2b vss sg13_lv_nmos w=20u l=0.13u ng=8
XR2a x2a b2 vss rppd w=0.5u l=38u b=0
XR2b x2b b2 vss rppd w=0.5u l=38u b=0

* complements of the bits, between vmid and vss
* Static, and each output feeds only two 20 kohm returns, which carry no DC current:
* near-minimum devices. The pmos sits on vmid, source and well, so an off bit's return rests
* at vmid; its Vsg of vdd/2 is near threshold at slow_cold, enough for a node with nothing
* but leakage to carry.
XN0 b0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0 b0 t0 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
XN1 b1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 b1 t1 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
XN2 b2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 b2 t2 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
.ends trim_bank
