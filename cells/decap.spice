* ---------------------------------------------------------------------------
* decap.spice  damped supply decoupling, vdd to vss
* ---------------------------------------------------------------------------
.subckt decap vdd vss

* The package puts 1.5 nH of bond wire in the supply loop (1 nH in vdd, 0.5 nH
* in vss). Bare decoupling resonates with it at 0.8-0.9 GHz and, since the pair
* has no tail, pulls common-mode K below zero there. The series resistor sets
* that resonance's Q near 1: R = sqrt(L/C).

* damping
XRdamp   vdd    damped vss rppd w=40u l=0.75u b=0  ; 6.6 ohm (6.1-7.2 over the corners) = sqrt(1.5 nH / 33.7 pF); 40 um wide so the heads are a quarter of it

* decoupling
Xcap1    damped vss    cap_cmim w=67u l=67u        ; 33.7 pF in five: with the 6.6 ohm the supply seen from the IP stays under 10 ohm (7.2 ohm at 2.44 GHz against 23 ohm bare)
Xcap2    damped vss    cap_cmim w=67u l=67u        ; one of five, each 6.7 pF within the PCell's 8 pF
Xcap3    damped vss    cap_cmim w=67u l=67u        ; one of five
Xcap4    damped vss    cap_cmim w=67u l=67u        ; one of five
Xcap5    damped vss    cap_cmim w=67u l=67u        ; one of five

.ends decap
