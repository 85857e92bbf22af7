* ---------------------------------------------------------------------------
* sf_buffer.spice  source-follower buffer into the mixer load
* ---------------------------------------------------------------------------
.subckt sf_buffer outp outn mixp mixn vbsf vdd vss

* gate stoppers
XRgp        outp   gate_p vss  rppd w=2u l=2u b=0                   ; 290 ohm, see below
XRgn        outn   gate_n vss  rppd w=2u l=2u b=0                   ; as XRgp

* Into 250 fF the follower's input conductance is about -1 mS near the
* load's 12 GHz common-mode resonance, which tripled the ring time of a
* kick. The stoppers turn it to +1.7 mS without lowering the 2.44 GHz gain.

* followers
XM3p        vdd    gate_p mixp vss sg13_lv_nmos w=42u l=0.13u ng=12  ; Cgg 55 fF, gm 15 mS at 2 mA
XM3n        vdd    gate_n mixn vss sg13_lv_nmos w=42u l=0.13u ng=12  ; as XM3p

* sinks
XM4p        mixp   vbsf   vss  vss sg13_lv_nmos w=100u l=0.3u ng=40   ; 40 replica fingers, 2 mA; L 0.3 for output resistance at 0.3 V
XM4n        mixn   vbsf   vss  vss sg13_lv_nmos w=100u l=0.3u ng=40   ; as XM4p

.ends sf_buffer
