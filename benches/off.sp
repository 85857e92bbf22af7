duclna off: supply current in power-down, block by block, and the reference pin
* ---------------------------------------------------------------------------
* off.sp  power-down (en low): current from vdd, branch by branch, and iref
* ---------------------------------------------------------------------------
* The amplifier powers up with en high and the chip's 100 uA flowing; at toff
* en falls with a real edge (the chip's logic through its 1 kohm) and Iref
* falls to zero with an edge of its own at the same time (design review P1).
* The supply current is averaged 10-12 us after the edge (13-15 us), once
* settled: off_drift_ua is the same average 3 us earlier less it, positive
* while the current still falls (at fast and 105 C it moved by under 0.1 nA
* from 15 us to 200 us in a longer run). At -40 C the nodes that only
* leakage sets (the cascode nodes, mixp) take longer, but there the whole
* current is a few nA.
*
* Iref is excluded from the figure: it comes from the chip's supply (Vchip),
* not through Vdd, and it is zero in power-down. The pins' drivers (en, lg,
* t0-t2) are ideal sources, the chip's logic, whose current no supply carries.
*
* The fixture gives the edge and the chip's supply (ten, iref_chip). The port
* is 50 ohm to vss a side, no source: the fixture's port source with no tone
* (benches/source.inc) holds the same nodes through ideal sources, and in a
* scratch run at tt moved the figures in their sixth digit and the fA of the
* decoupling's current by 3%: solver noise, kept out.
*
* The top level has one vdd pin. To read each block's share, the deck holds a
* second copy of the top level (benches/duclna_split.inc, the same netlist with
* a supply pin for each block) behind 0 V sources: bias, core (the steering
* cascodes' drains), buffer (the followers' header, the sink diode's follower
* and the en inverter), decoupling, and the load's centre tap (the tank: the
* cascodes, the input pair and the followers' gates). The figure is the whole
* amplifier's (Xdut, from Vdd); the split copy's sum is printed beside it.
*
* Both gain modes are run: in power-down both cascode drives are low in either
* mode, and only the lg inverter and the two nor gates differ.
*
* The trim code is fixed: the bank's switches and returns reach no supply but
* vmid, which the en_on inverter drops to vss in power-down.
*
* Beside the current: iref's lowest level and its highest above vdd from en's
* edge on, and their distance inside -0.05 V .. vdd + 0.05 V (iref_off_margin_v);
* the lowest level and the highest above vdd of the nets that power-down leaves
* to holds or leakage, edge included (no junction forward); and the largest
* level left at the end on the held gates (gp, gn, vcas, vcas_hg, vcas_lg,
* ibsf), which must sit at vss.

.param code=4 kload=0.6 tup=100n start=0 toff=3u
.include benches/fixture.inc
* en falls at toff with the chip's 100 uA, which comes from Vchip
.param pin_en=0 ten={toff} iref_chip=1
Rsp    rfin_p 0 50
Rsn    rfin_n 0 50

* a second supply for the split copy
Vdds   vdds  0 DC {vdd} PWL(0 0 {tup} {vdd})

* split copy, a 0 V source in each block's supply
Rens   end   ens 1k
Rlgs   lgd   lgs 1k
Irefs  chip  irefs PWL(0 0 {tup} 100u {toff} 100u {toff+tedge} 0)
Rsps   rfin_ps 0 50
Rsns   rfin_ns 0 50
XCmixps mixps 0 cap_cmim w=12.9u l=12.9u
XCmixns mixns 0 cap_cmim w=12.9u l=12.9u
Vbias  vdds  vdd_bias  0
Vcore  vdds  vdd_core  0
Vbuf   vdds  vdd_buf   0
Vdecap vdds  vdd_decap 0
Vload  vdds  vdd_load  0
.include benches/duclna_split.inc
Xsplit rfin_ps rfin_ns mixps mixns irefs t0 t1 t2 ens lgs vdd_bias vdd_core vdd_buf vdd_decap vdd_load 0 duclna_split kload={kload}

.options method=gear reltol=1e-4
.csparam toff={toff}

.control
set num_threads=1

save i(Vdd) i(Vdds) i(Vbias) i(Vcore) i(Vbuf) i(Vdecap) i(Vload) v(vdd) v(iref) v(xdut.gp) v(xdut.gn) v(xdut.vcas) v(xdut.vcas_hg) v(xdut.vcas_lg) v(xdut.ibsf) v(xdut.vmid) v(xdut.outp) v(xdut.outn) v(xdut.sp) v(xdut.sn) v(xdut.xcore.dp) v(xdut.xcore.dn) v(mixp) v(mixn) v(xdut.xbuf.vdd_f) v(xdut.xcore.x0a) v(xdut.xcore.x0b) v(xdut.xcore.x1a) v(xdut.xcore.x1b) v(xdut.xcore.x2a) v(xdut.xcore.x2b)

* two runs, high gain then low gain; each figure is printed once, after both
let hg = vector(8)
let lgm = vector(8)
let node_low = 10
let node_high = -10
let iref_low = 10
let iref_high = -10
let held = 0
let mode = 0
while mode < 2
  alterparam pin_lg = $&mode
  reset
  * up to 10 ns a step; the edge itself sets finer steps
  tran 10n 15u 0 10n
  linearize
  let step = time[1] - time[0]
  let first = (13u - time[0]) / step
  let early = (10u - time[0]) / step
  let span = (2u) / step
  let last = length(time) - 1
  let whole = -i(Vdd) * 1e6
  let split = -i(Vdds) * 1e6
  let r = vector(8)
  let r[0] = mean(whole[first, last])
  let r[1] = mean(split[first, last])
  let r[2] = mean(i(Vbias)[first, last]) * 1e6
  let r[3] = mean(i(Vbuf)[first, last]) * 1e6
  let r[4] = mean(i(Vload)[first, last]) * 1e6
  let r[5] = mean(i(Vcore)[first, last]) * 1e6
  let r[6] = mean(i(Vdecap)[first, last]) * 1e6
  let r[7] = mean(whole[early, early + span]) - r[0]
  let j = 0
  while j < 8
    if mode = 0
      let hg[j] = r[j]
    else
      let lgm[j] = r[j]
    end
    let j = j + 1
  end
  * from en's edge to the end
  let edge = (toff - time[0]) / step
  let vd = v(vdd)[edge, last]
  let low = vecmin(v(iref)[edge, last])
  let high = vecmax(v(iref)[edge, last] - vd)
  if low < iref_low
    let iref_low = low
  end
  if high > iref_high
    let iref_high = high
  end
  foreach net xdut.gp xdut.gn xdut.vcas xdut.vcas_hg xdut.vcas_lg xdut.ibsf xdut.vmid xdut.outp xdut.outn xdut.sp xdut.sn xdut.xcore.dp xdut.xcore.dn mixp mixn xdut.xbuf.vdd_f xdut.xcore.x0a xdut.xcore.x0b xdut.xcore.x1a xdut.xcore.x1b xdut.xcore.x2a xdut.xcore.x2b
    let low = vecmin(v($net)[edge, last])
    let high = vecmax(v($net)[edge, last] - vd)
    if low < node_low
      let node_low = low
    end
    if high > node_high
      let node_high = high
    end
  end
  * the held nets' level at the end: gates and cascode gates at vss
  foreach net xdut.gp xdut.gn xdut.vcas xdut.vcas_hg xdut.vcas_lg xdut.ibsf
    let level = abs(v($net)[last])
    if level > held
      let held = level
    end
  end
  let mode = mode + 1
end

* iref's distance inside -0.05 V .. vdd + 0.05 V over both runs
let iref_margin = iref_low + 0.05
if 0.05 - iref_high < iref_margin
  let iref_margin = 0.05 - iref_high
end
let off = hg[0]
if lgm[0] > off
  let off = lgm[0]
end
let split_error = 100 * (hg[1] - hg[0]) / hg[0]
let settle = hg[7]
if lgm[7] > settle
  let settle = lgm[7]
end

let hgwhole = hg[0]
let lgwhole = lgm[0]
let hgsplit = hg[1]
let hgbias = hg[2]
let hgbuffer = hg[3]
let hgload = hg[4]
let hgcore = hg[5]
let hgdecap = hg[6]
let lgbias = lgm[2]
let lgbuffer = lgm[3]
let lgload = lgm[4]
let lgcore = lgm[5]
let lgdecap = lgm[6]
echo "off_current_ua = $&off"
echo "off_current_hg_ua = $&hgwhole"
echo "off_current_lg_ua = $&lgwhole"
echo "off_split_ua = $&hgsplit"
echo "off_split_error_pct = $&split_error"
echo "off_bias_ua = $&hgbias"
echo "off_buffer_ua = $&hgbuffer"
echo "off_load_ua = $&hgload"
echo "off_core_ua = $&hgcore"
echo "off_decap_ua = $&hgdecap"
echo "off_bias_lg_ua = $&lgbias"
echo "off_buffer_lg_ua = $&lgbuffer"
echo "off_load_lg_ua = $&lgload"
echo "off_core_lg_ua = $&lgcore"
echo "off_decap_lg_ua = $&lgdecap"
echo "off_drift_ua = $&settle"
echo "iref_off_min_v = $&iref_low"
echo "iref_off_over_vdd_v = $&iref_high"
echo "iref_off_margin_v = $&iref_margin"
echo "off_node_min_v = $&node_low"
echo "off_node_over_vdd_v = $&node_high"
echo "off_held_v = $&held"
.endc
.end
