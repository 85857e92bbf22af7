* ---------------------------------------------------------------------------
* duclna_split.inc  the top level with a supply pin for each block
* ---------------------------------------------------------------------------
* A copy of cells/duclna.spice whose blocks each take vdd on a pin of their
* own, so that a bench can read each block's supply current through a 0 V
* source: the bias block, the core (the steering cascodes' drains), the
* buffer (the followers' header, the sink diode's follower, its en inverter),
* the decoupling and the load's centre tap (the tank, and through it the
* cascodes and the input pair). Nothing else differs: tests/test_off.py
* compares it with the top level, line by line.
.subckt duclna_split rfin_p rfin_n mixp mixn iref t0 t1 t2 en lg vdd_bias vdd_core vdd_buf vdd_decap vdd_load vss kload=0.6

* dc blocks
XCbp rfin_p lgp cap_cmim w=82u l=82u
XCbn rfin_n lgn cap_cmim w=82u l=82u

* gate and source inductors
XLgp lgp gp gate_inductor l=6.8n
XLgn lgn gn gate_inductor l=6.8n
XLsp sp vss source_inductor l=0.75n
XLsn sn vss source_inductor l=0.75n

* blocks
Xbias iref gp gn vcas vcas_hg vcas_lg ibsf vmid replica rgate en lg vdd_bias vss bias
Xcore gp gn sp sn outp outn vcas vcas_hg vcas_lg t0 t1 t2 vmid replica rgate vdd_core vss lna_core
Xbuf outp outn mixp mixn ibsf en vdd_buf vss sf_buffer
Xdecap vdd_decap vss decap

* load
Xload outp outn vdd_load load_inductor k={kload}

* tank shunt
XRshunt outp outn vss rsil w=1u l=174u b=0

* wire loads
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
.ends duclna_split
