* duclna largest safe input: device voltages against a stepped tone, in each gain mode
* ---------------------------------------------------------------------------
* safe_input.sp  the largest input tone within the devices' ratings
* ---------------------------------------------------------------------------
* Run outside CI by `make safe-input` (signoff/extra/safe_input.toml), at fast
* and slow_cold. A tone at 2.44 GHz is stepped up in 2 dB steps in high gain
* and then in low gain, at the code that the high-gain search chose. At each
* level the transient's largest |Vgs| or |Vgd| (thin oxide, at most 1.65 V) and
* |Vds| (at most 2.0 V, the 10 x 0.13 um nmos's BVDSS) of every signal device is
* read from node voltages (SG13G2 Process Specification, sections 2.1 and 2.2).
* The largest safe input is where the first of the two crosses its rating,
* interpolated in dB between the two levels around the crossing.
* Available power from 100 ohm: Vs = 2 sqrt(2 R P) peak.
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include benches/fixture.inc
.include benches/source.inc

* ground as a saved node: the sinks' sources
Vground ground 0 DC 0

.control
set num_threads=1
.include benches/trim_select.inc

* the same devices and nets as the compression bench
.include benches/stress_nets.inc

* 16 periods settle the tank, the next 16 are read at 64 points a period
let tone_step = 1 / (2.44e9 * 64)
let tone_read = 16 / 2.44e9
let tone_stop = 2 * tone_read
let first_dbm = -24
let levels = 18
let gate_limit = 1.65
let ds_limit = 2.0

let safe_at = vector(2)
let mode = 0
while mode < 2
  alterparam pin_lg = $&mode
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
    save $stress_nodes
    tran $&tone_step $&tone_stop $&tone_read $&tone_step
.include benches/stress.inc
    echo "mode $&mode level $&dbm dBm: gate $&stress_most V ($stress_by), drain-source $&stress_ds_most V ($stress_ds_by)"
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
  end
  let safe_at[mode] = safe
  if mode = 0
    set high_by = "$safe_by"
  else
    set low_by = "$safe_by"
  end
  let mode = mode + 1
end
let safe_high = safe_at[0]
let safe_low = safe_at[1]
echo "safe_input_high_dbm = $&safe_high"
echo "safe_input_high limited by $high_by"
echo "safe_input_low_dbm = $&safe_low"
echo "safe_input_low limited by $low_by"
echo "trim_code = $&trim_code"
.endc
.end
