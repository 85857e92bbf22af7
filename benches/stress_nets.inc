* ---------------------------------------------------------------------------
* stress_nets.inc  the signal devices whose voltages benches/stress.inc reads
* ---------------------------------------------------------------------------
* Control-section include, before the transient: each device's gate, drain and
* source nets, in the groups' order that stress.inc expects (trim switches,
* input devices, cascodes, followers and their header, sinks), and the nets to
* save. The compression and safe-input benches read the same devices. Needs
* the node ground, a zero-volt source's node at the sinks' sources.
set stress_device = ( "bit 0 switch" "bit 1 switch" "bit 2 switch" M1p M1n M2pa M2na M2pb M2nb M2ps M2ns )
set stress_device = ( $stress_device M3p M3n header M4p M4n )
set stress_gate = ( t0 t1 t2 xdut.gp xdut.gn xdut.vcas xdut.vcas xdut.vcas_hg xdut.vcas_hg )
set stress_gate = ( $stress_gate xdut.vcas_lg xdut.vcas_lg xdut.xbuf.gate_p xdut.xbuf.gate_n )
set stress_gate = ( $stress_gate xdut.xbuf.en_b xdut.ibsf xdut.ibsf )
set stress_drain = ( xdut.xcore.x0a xdut.xcore.x1a xdut.xcore.x2a xdut.xcore.dp xdut.xcore.dn )
set stress_drain = ( $stress_drain xdut.outp xdut.outn xdut.outp xdut.outn vdd vdd )
set stress_drain = ( $stress_drain xdut.xbuf.vdd_f xdut.xbuf.vdd_f xdut.xbuf.vdd_f mixp mixn )
set stress_source = ( xdut.xcore.x0b xdut.xcore.x1b xdut.xcore.x2b xdut.sp xdut.sn )
set stress_source = ( $stress_source xdut.xcore.dp xdut.xcore.dn xdut.xcore.dp xdut.xcore.dn )
set stress_source = ( $stress_source xdut.xcore.dp xdut.xcore.dn mixp mixn vdd ground ground )
set stress_nodes = ( t0 t1 t2 xdut.gp xdut.gn xdut.vcas xdut.vcas_hg xdut.vcas_lg )
set stress_nodes = ( $stress_nodes xdut.xbuf.gate_p xdut.xbuf.gate_n xdut.xbuf.en_b xdut.ibsf )
set stress_nodes = ( $stress_nodes xdut.xcore.x0a xdut.xcore.x1a xdut.xcore.x2a xdut.xcore.x0b )
set stress_nodes = ( $stress_nodes xdut.xcore.x1b xdut.xcore.x2b xdut.xcore.dp xdut.xcore.dn )
set stress_nodes = ( $stress_nodes xdut.outp xdut.outn xdut.sp xdut.sn vdd mixp mixn ground )
set stress_nodes = ( $stress_nodes xdut.xbuf.vdd_f )
