bias_sink: the block's sink-diode current and replica current, block alone
* ---------------------------------------------------------------------------
* bias_sink.sp  current that the bias block passes into the buffer's sink
*               diode, with the core's replica stack on replica and rgate
* ---------------------------------------------------------------------------
* The load on ibsf is the buffer's own: eight fingers of M4 as a diode, its
* drain held by XM3d (ten M3 fingers, gate on vdd) as in cells/sf_buffer.spice.
* The diode's gate is ibsf, so the pmos sink feed sees the Vsd that it sees in
* the amplifier. A plain diode (drain on its gate) was tried on the extracted
* block: ibsf sits 1 to 10 mV lower (10 mV at slow_cold, where XM3d holds the
* drain lowest) and the current moves by 0.5 uA at most, so the load is kept as
* the buffer draws it. The replica stack is the core's XMr1 and XMr2;
* gp and gn carry the 10 pF dc blocks of bias_loop.sp. Zero-volt sources read
* the currents out of ibsf and replica; vmid, the trim bank's mid-supply level, is
* printed beside them.

Vdd    vdd      0    DC {vdd}
Iref   vdd      iref DC 100u
Ven    en       0    DC {vdd}
Vlg    lg       0    DC 0

xdut   iref gp gn vcas vcas_hg vcas_lg ibsf_out vmid replica_out rgate en lg vdd 0 bias

* sink diode, as in sf_buffer
Vsink  ibsf_out ibsf 0
XM3d   ibsf     vdd  diode 0 sg13_lv_nmos w=35u l=0.13u ng=10
XM4d   diode    ibsf 0     0 sg13_lv_nmos w=20u l=0.2u ng=8

* replica stack, as in lna_pair
Vrep   replica_out replica 0
XMr1   gate_tap rgate 0        0 sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
XMr2   replica  vcas  gate_tap 0 sg13_lv_nmos w=24.5u l=0.13u ng=7

* the pair's dc blocks on its gates
xcbp   gp 0 cap_cmim w=82u l=82u
xcbn   gn 0 cap_cmim w=82u l=82u

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let ibsf_ua = i(Vsink) * 1e6
let replica_ua = i(Vrep) * 1e6
let vibsf = v(ibsf)
let vreplica = v(replica)
let vmid_level = v(vmid)
set ibsf_text = "$&ibsf_ua"
set replica_text = "$&replica_ua"
set vibsf_text = "$&vibsf"
set vreplica_text = "$&vreplica"
set vmid_text = "$&vmid_level"
echo "ibsf_ua = $ibsf_text"
echo "replica_ua = $replica_text"
echo "ibsf_v = $vibsf_text"
echo "replica_v = $vreplica_text"
echo "vmid_v = $vmid_text"
.endc
.end
