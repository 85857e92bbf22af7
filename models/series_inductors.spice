* ---------------------------------------------------------------------------
* series_inductors.spice  gate and source inductors, series L and R
* ---------------------------------------------------------------------------
* Both are series L + R with Q = 10 at 2.44 GHz, R = 2 pi 2.44e9 l / 10 at 27 C.
* The resistance follows the top metal, 3800 ppm/K referred to 27 C (SG13G2
* Process Specification, section 2.13), so Q falls to about 7.7 at 105 C.

* gate inductor
* 6.8 nH default: with the source inductor it tunes the extracted core's gate, about 0.53 pF at tt, behind a 10 pF Cb to about 2.6 GHz, above the band (doc/extraction.md, section 3)
.subckt gate_inductor a b l=6.8n
.model winding_r r tc1=3.8e-3 tnom=27
l_g     a        mid      {l}
r_g     mid      b        winding_r r={6.283185307179586*2.44e9*l/10}
.ends gate_inductor

* source inductor
* 0.75 nH default: with the loop loss it gives a 50 ohm real input part at the noise-optimal Cgs + Cex
.subckt source_inductor a b l=0.75n
.model winding_r r tc1=3.8e-3 tnom=27
l_s     a        mid      {l}
r_s     mid      b        winding_r r={6.283185307179586*2.44e9*l/10}
.ends source_inductor
