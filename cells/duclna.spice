* ---------------------------------------------------------------------------
* duclna.spice  top level: blocks, inductor models and wire loads
* ---------------------------------------------------------------------------
.subckt duclna rfin_p rfin_n mixp mixn iref t0 t1 t2 en lg vdd vss kload=0.6

* dc blocks
* 82 um squares: 10 pF, 6.5 ohm at 2.44 GHz, part of the input resonance
XCbp rfin_p lgp cap_cmim w=82u l=82u
XCbn rfin_n lgn cap_cmim w=82u l=82u

* gate and source inductors
* Lg with Cgs + Cex (and Cb) sets the input's series resonance; Ls sets Re Zin to 50 ohm with the loop loss
* 6.8 nH: on the extracted core the match's minimum lies at 2.61 GHz (tt) to 2.70 GHz (fast), above
* the band, and S11 over it is -10.4 dB or less in both gain modes at the four corners
* (doc/extraction.md, section 3)
XLgp lgp gp gate_inductor l=6.8n
XLgn lgn gn gate_inductor l=6.8n
XLsp sp vss source_inductor l=0.75n
XLsn sn vss source_inductor l=0.75n

* blocks
Xbias iref gp gn vcas vcas_hg vcas_lg ibsf vmid replica rgate en lg vdd vss bias
Xcore gp gn sp sn outp outn vcas vcas_hg vcas_lg t0 t1 t2 vmid replica rgate vdd vss lna_core
Xbuf outp outn mixp mixn ibsf en vdd vss sf_buffer
Xdecap vdd vss decap

* load
* fitted measured inductor, centre tap to the supply
Xload outp outn vdd load_inductor k={kload}

* tank shunt
* 1.20 kohm differential at 27 C; sets the gain near 22 dB at tt
* rsil's +3100 ppm/K offsets the load's Q, which is highest cold: 0.6 dB less gain at
* slow_cold and 0.8 dB more at slow than an rppd shunt of the same value (ac bench)
XRshunt outp outn vss rsil w=1u l=174u b=0

* wire loads
* Wires from the core's edge to the inductors, the buffer and the mixer; the core's own
* wiring is in its extracted netlist.
XCwgp gp vss cparasitic c=20f
XCwgn gn vss cparasitic c=20f
XCwsp sp vss cparasitic c=10f
XCwsn sn vss cparasitic c=10f
XCwop outp vss cparasitic c=15f
XCwon outn vss cparasitic c=15f
XCwmp mixp vss cparasitic c=10f
XCwmn mixn vss cparasitic c=10f
* the replica's drain and gate, bias to core: about 150 um of Metal3 each
XCwrep replica vss cparasitic c=20f
XCwrg rgate vss cparasitic c=20f
.ends duclna
