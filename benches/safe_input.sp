* duclna largest safe input: device voltages against a stepped tone, in each gain mode and in power-down
* ---------------------------------------------------------------------------
* safe_input.sp  the largest input tone within the devices' ratings
* ---------------------------------------------------------------------------
* Run outside CI by `make safe-input` (signoff/extra/safe_input.toml), at fast
* and slow_cold. A tone at 2.44 GHz is stepped up in 2 dB steps in high gain,
* then in low gain, then in power-down, at the code that the high-gain search
* chose. At each level the transient's largest |Vgs| or |Vgd| (thin oxide, at
* most 1.65 V) and |Vds| (at most 2.0 V, the 10 x 0.13 um nmos's BVDSS) of
* every signal device is read from node voltages (SG13G2 Process
* Specification, sections 2.1 and 2.2). The largest safe input is where the
* first of the two crosses its rating, interpolated in dB between the two
* levels around the crossing. Each state is stepped up to its first crossing.
* Available power from 100 ohm: Vs = 2 sqrt(2 R P) peak.
*
* Power-down is the state in which the strongest tone reaches the port: the
* radio turns the amplifier off while it transmits, and its own leakage
* arrives. en is low (through the logic's 1 kohm, as in every bench) and the
* chip's reference is off: Ioff takes back the fixture's 100 uA, so that no
* current enters iref, as benches/off.sp holds it after en's edge. Each
* transient starts from the operating point of that state, the settled level
* of the nets that only leakage sets (dp, dn, the cascode nodes).
* The trim pins keep their code: the chip's logic still drives them.
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0 iref_off=0
.include benches/fixture.inc
.include benches/source.inc

* the chip's reference off in power-down: 0 or the fixture's 100 uA taken back
Ioff iref vdd DC {iref_off}

* ground as a saved node: the sinks' sources
Vground ground 0 DC 0

.control
set num_threads=1
.include benches/trim_select.inc

* the same devices and nets as the compression bench
.include benches/stress_nets.inc

* and the bias devices that the port's tone reaches through the gate feeds:
* gp and gn are fed through 10 kohm each from the filter node (the feeds' far
* end, 5.4 pF to vss), which reaches rgate through 2.5 kohm; in power-down
* the hold pulls rgate to vss, and the loop's driver sits on it too. Read in
* all three states; the groups' indices in stress.inc stay as they were.
set stress_device = ( $stress_device gate_hold loop_driver )
set stress_gate = ( $stress_gate xdut.xbias.en_b xdut.xbias.mirror )
set stress_drain = ( $stress_drain xdut.rgate xdut.rgate )
set stress_source = ( $stress_source ground ground )
set stress_nodes = ( $stress_nodes xdut.xbias.en_b xdut.xbias.mirror xdut.rgate xdut.xbias.filtered )

* 16 periods settle the tank, the next 16 are read at 64 points a period
let tone_step = 1 / (2.44e9 * 64)
let tone_read = 16 / 2.44e9
let tone_stop = 2 * tone_read
let first_dbm = -24
let levels = 18
let gate_limit = 1.65
let ds_limit = 2.0

* mode 0 high gain, 1 low gain, 2 power-down (en low, lg low, reference off)
let safe_at = vector(3)
let mode = 0
while mode < 3
  if mode < 2
    alterparam pin_lg = $&mode
    alterparam pin_en = 1
    alterparam iref_off = 0
    set integration = trap
  else
    alterparam pin_lg = 0
    alterparam pin_en = 0
    alterparam iref_off = 1e-4
    * in power-down the trapezoidal rule stopped near M1's rating (slow_cold,
    * +6 dBm: timestep too small at vdd's branch, 4 ns in); Gear's rule runs
    * it (set after each reset, which takes the options back to the netlist's)
    set integration = gear
  end
  let level = 0
  let safe = first_dbm + 2 * (levels - 1)
  set safe_by = "no device: the top level is within the ratings"
  let found = 0
  let last_gate = gate_limit
  let last_ds = ds_limit
  while level < levels
    let dbm = first_dbm + 2 * level
    let peak = 2 * sqrt(200 * 10 ^ ((dbm - 30) / 10))
    alterparam vs_peak = $&peak
    reset
    option method=$integration
    save $stress_nodes
    tran $&tone_step $&tone_stop $&tone_read $&tone_step
.include benches/stress.inc
    * a transient that stops leaves no vectors, and stress.inc reads 0 V: say so,
    * and if no rating was crossed yet, the level before is the most that is known
    if stress_most = 0
      echo "mode $&mode level $&dbm dBm: the transient stopped, no reading"
      if found = 0
        let found = 1
        let safe = dbm - 2
        set safe_by = "no device up to the level before; the transient stopped at the next"
      end
    else
      echo "mode $&mode level $&dbm dBm: gate $&stress_most V ($stress_by), drain-source $&stress_ds_most V ($stress_ds_by)"
      * the gate feeds' far end and the held gate: how much of the tone gets past the feeds
      let feed_far = vecmax(abs(v(xdut.xbias.filtered)))
      let feed_across = vecmax(abs(v(xdut.gp) - v(xdut.xbias.filtered)))
      let held_gate = vecmax(abs(v(xdut.rgate)))
      let bias_most = max(stress_each[16], stress_each[17])
      echo "mode $&mode level $&dbm dBm: feeds' far end $&feed_far V, across a feed $&feed_across V, rgate $&held_gate V, gate hold and driver $&bias_most V"
    end
    * each rating's margin; at the first level past either, interpolate from the level before
    let gate_margin = gate_limit - stress_most
    let ds_margin = ds_limit - stress_ds_most
    if found = 0
      let crossed = 0
      let at_gate = dbm
      let at_ds = dbm
      if gate_margin < 0
        let crossed = 1
        let at_gate = dbm - 2
        if level > 0
          let at_gate = dbm - 2 + 2 * last_gate / (last_gate - gate_margin)
        end
      end
      if ds_margin < 0
        let crossed = 1
        let at_ds = dbm - 2
        if level > 0
          let at_ds = dbm - 2 + 2 * last_ds / (last_ds - ds_margin)
        end
      end
      if crossed = 1
        let found = 1
        if at_gate <= at_ds
          let safe = at_gate
          set safe_by = "gate oxide: $stress_by"
        else
          let safe = at_ds
          set safe_by = "drain-source: $stress_ds_by"
        end
      end
    end
    let last_gate = gate_margin
    let last_ds = ds_margin
    destroy
    let level = level + 1
    * past the first crossing no level adds to the figure: the state ends there
    if found = 1
      let level = levels
    end
  end
  let safe_at[mode] = safe
  if mode = 0
    set high_by = "$safe_by"
  end
  if mode = 1
    set low_by = "$safe_by"
  end
  if mode = 2
    set off_by = "$safe_by"
  end
  let mode = mode + 1
end
let safe_high = safe_at[0]
let safe_low = safe_at[1]
let safe_off = safe_at[2]
echo "safe_input_high_dbm = $&safe_high"
echo "safe_input_high limited by $high_by"
echo "safe_input_low_dbm = $&safe_low"
echo "safe_input_low limited by $low_by"
echo "safe_input_off_dbm = $&safe_off"
echo "safe_input_off limited by $off_by"
echo "trim_code = $&trim_code"
.endc
.end
