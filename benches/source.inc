* ---------------------------------------------------------------------------
* source.inc  100 ohm differential port source
* ---------------------------------------------------------------------------
* Vs is the differential open-circuit voltage behind 100 ohm, split by an
* ideal bench balun; the incident voltage is Vs/2. The port resistors are
* noiseless, so the deck adds the 290 K source term itself.
Vs vs 0 DC 0 AC 1 SIN(0 {vs_peak} 2.44e9 {tone_start})
Esp vsp 0 vs 0 0.5
Esn vsn 0 vs 0 -0.5
Rsp vsp rfin_p 50 noisy=0
Rsn vsn rfin_n 50 noisy=0
