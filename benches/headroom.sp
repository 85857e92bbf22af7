* duclna headroom bench: cascode and buffer sink under a -30 dBm tone
* ---------------------------------------------------------------------------
* headroom.sp  least Vds over saturation at -30 dBm
* ---------------------------------------------------------------------------
* -30 dBm available from 100 ohm: Vs = 28.3 mV peak
.param code=4 kload=0.6 tup=1n start=1 vs_peak=28.3m tone_start=0
.include benches/fixture.inc
.include benches/source.inc

.control
set num_threads=1
.include benches/trim_select.inc

* saturation voltages at the operating point
* The cascode's is read on its replica in the bias block, one of its fingers at
* the same current, because the drawn core's extracted devices are renumbered.
op
let sat_cascode = @n.xdut.xbias.xreplica_cascode.nsg13_lv_nmos[vdss]
let sat_sink = @n.xdut.xbuf.xm4p.nsg13_lv_nmos[vdss]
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
