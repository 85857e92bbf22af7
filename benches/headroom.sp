* duclna headroom bench: cascode and buffer sink under a -30 dBm tone
* ---------------------------------------------------------------------------
* headroom.sp  least Vds over saturation at -30 dBm
* ---------------------------------------------------------------------------
* -30 dBm available from 100 ohm: Vs = 28.3 mV peak
.param code=4 kload=0.6 tup=1n start=1 vs_peak=28.3m tone_start=0
.include benches/fixture.inc
.include benches/source.inc

* stand-ins: saturation voltages, read outside the amplifier
* One finger of the cascode and one of the sink, each held by unit-gain
* controlled sources at the node voltages of its device on the p side. Their
* geometry is here alone: it follows M2 (cells/lna_pair.spice) and M4
* (cells/sf_buffer.spice).
* ---- stand-in geometry ----
Xsat_cascode sat_cd sat_cg sat_cs 0 sg13_lv_nmos w=3.5u l=0.13u ng=1    ; one of M2's 28 fingers, as XM2pa and XM2pb (w=73.5u l=0.13u ng=21)
Xsat_sink    sat_sd sat_sg 0      0 sg13_lv_nmos w=2.5u l=0.2u ng=1     ; one of M4's 40 fingers (w=100u l=0.2u ng=40)
* ---- end of stand-in geometry ----
Esat_cd sat_cd 0 xdut.outp 0 1
Esat_cg sat_cg 0 xdut.vcas 0 1
Esat_cs sat_cs 0 xdut.xcore.dp 0 1
Esat_sd sat_sd 0 mixp 0 1
Esat_sg sat_sg 0 xdut.ibsf 0 1

.control
set num_threads=1
.include benches/trim_select.inc

* saturation voltages at the operating point, on the stand-ins
* Drawn blocks' devices are renumbered, so no device under xdut is probed.
op
let sat_cascode = @n.xsat_cascode.nsg13_lv_nmos[vdss]
let sat_sink = @n.xsat_sink.nsg13_lv_nmos[vdss]
set sat_cascode_text = $&sat_cascode
set sat_sink_text = $&sat_sink

* 20 ns of tone from the operating point, last 10 ns on a 5 ps grid
save v(xdut.outp) v(xdut.outn) v(xdut.xcore.dp) v(xdut.xcore.dn) v(mixp) v(mixn)
tran 5p 20n 9.9n
linearize v(xdut.outp) v(xdut.outn) v(xdut.xcore.dp) v(xdut.xcore.dn) v(mixp) v(mixn)
let first = (10n - time[0]) / 5p
let last = length(time) - 1
let cascode_p = v(xdut.outp) - v(xdut.xcore.dp)
let cascode_n = v(xdut.outn) - v(xdut.xcore.dn)
let cascode_least = vecmin(cascode_p[first, last])
if vecmin(cascode_n[first, last]) < cascode_least
  let cascode_least = vecmin(cascode_n[first, last])
end
let sink_least = vecmin(v(mixp)[first, last])
if vecmin(v(mixn)[first, last]) < sink_least
  let sink_least = vecmin(v(mixn)[first, last])
end
let cascode_margin = cascode_least - $sat_cascode_text
let sink_margin = sink_least - $sat_sink_text
echo "trim_code = $&trim_code"
echo "cascode_margin_v = $&cascode_margin"
echo "sink_margin_v = $&sink_margin"
.endc
.end
