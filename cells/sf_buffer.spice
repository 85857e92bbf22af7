* ---------------------------------------------------------------------------
* sf_buffer.spice  source-follower buffer into the mixer load
* ---------------------------------------------------------------------------
.subckt sf_buffer outp outn mixp mixn vbsf vdd vss

* gate stoppers
XRgp        outp   gate_p vss  rppd w=4u l=0.8u b=0                 ; about 70 ohm, see below
XRgn        outn   gate_n vss  rppd w=4u l=0.8u b=0                 ; as XRgp

* Into 250 fF the follower's input conductance is about -1 mS near the
* load's common-mode resonance (10-12 GHz). The stoppers take part of it
* back. At 290 ohm their noise cost 0.34 dB of noise figure at the slow
* corner, so they are kept near 70 ohm, where the kick and common-mode K
* rows still hold with a wide margin.

* followers
XM3p        vdd    gate_p mixp vss sg13_lv_nmos w=84u l=0.13u ng=24  ; wide for a low Vgs, so the sink keeps headroom at 1.08 V
XM3n        vdd    gate_n mixn vss sg13_lv_nmos w=84u l=0.13u ng=24  ; as XM3p

* sinks
XM4p        mixp   vbsf   vss  vss sg13_lv_nmos w=150u l=0.3u ng=40   ; 40 replica fingers, 2 mA; wide for a low Vdsat, L 0.3 for output resistance
XM4n        mixn   vbsf   vss  vss sg13_lv_nmos w=150u l=0.3u ng=40   ; as XM4p

.ends sf_buffer
