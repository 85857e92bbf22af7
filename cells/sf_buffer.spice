* ---------------------------------------------------------------------------
* sf_buffer.spice  source-follower buffer into the mixer load
* ---------------------------------------------------------------------------
.subckt sf_buffer outp outn mixp mixn ibsf en vdd vss

* gate stoppers
XRgp        outp   gate_p vss  rppd w=4u l=0.8u b=0                 ; about 70 ohm, see below
XRgn        outn   gate_n vss  rppd w=4u l=0.8u b=0                 ; as XRgp

* Into 250 fF the follower's input conductance is about -1 mS near the
* load's common-mode resonance (10-12 GHz). The stoppers take part of it
* back. At 290 ohm their noise cost 0.34 dB of noise figure at the slow
* corner, so they are kept near 70 ohm, where the kick and common-mode K
* rows still hold with a wide margin.

* followers
XM3p        vdd_f  gate_p mixp vss sg13_lv_nmos w=168u l=0.13u ng=48  ; wide for a low Vgs: mixp rests at 0.41 V at slow_cold (0.36 V at 84 um)
XM3n        vdd_f  gate_n mixn vss sg13_lv_nmos w=168u l=0.13u ng=48  ; as XM3p

* power-down header
* The followers' gates are the tank, which the load holds at vdd, so they stay
* on with their sinks off unless their drains open (design review D3). One
* header serves both: the differential drain currents cancel on vdd_f, so it
* carries the 4 mA and the common mode alone. A footer under the sinks would
* take from their 0.14 V of headroom; the followers have about 0.67 V of Vds
* at slow_cold, of which the header takes 60 mV. L = 0.3 um: the least
* off-state leakage for its on-resistance (1.2 nA/um at fast and 105 C, against
* 8 nA/um at L = 0.13).
Xheader     vdd_f  en_b   vdd  vdd sg13_lv_pmos w=310.4u l=0.3u ng=32 ; 15 ohm at slow_cold; 9.7 um fingers (310u/32 is off the 5 nm grid)
Xen_n       en_b   en     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; inverter: en_b is vdd in power-down
Xen_p       en_b   en     vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sinks
* 2 mA is what the 250 fF load draws at the negative slope of a -18 dBm tone at
* slow_cold; at 1.6 mA the buffer slews and the gain compresses 1.3 dB there.
XM4p        mixp   ibsf   vss  vss sg13_lv_nmos w=100u l=0.2u ng=40   ; 40 fingers, 2 mA; L 0.2 for less drain capacitance than at L 0.3
XM4n        mixn   ibsf   vss  vss sg13_lv_nmos w=100u l=0.2u ng=40   ; as XM4p

* sink diode
* The bias block passes 400 uA in, not a gate voltage: the diode is eight fingers
* of M4 beside the sinks, 1:10 to the 80 of both sides. The sinks' Vds is mixp,
* vdd less the follower's Vgs, 0.42 V at slow_cold and 0.59 V at tt; at L = 0.2 um
* M4's current moves about 5 % per 0.1 V of Vds, so the diode's drain is held
* the same way: XM3d, a follower finger set at M3's current density with its
* gate on vdd as M3's is (the tank's centre tap), puts the diode's drain at
* mixp's level wherever the diode's Vgs leaves room (slow and cold, where the
* 2 mA binds); at tt and fast it runs in triode and the drain sits near the
* diode's Vgs, a little under mixp, so the sinks carry a little more there.
XM3d        ibsf   vdd    diode vss sg13_lv_nmos w=35u l=0.13u ng=10   ; ten fingers of M3 at 400 uA: 40 uA a finger, M3's 2 mA over 48
XM4d        diode  ibsf   vss  vss sg13_lv_nmos w=20u l=0.2u ng=8     ; eight fingers of M4, 400 uA

.ends sf_buffer
