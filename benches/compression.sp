* duclna compression bench: gain at a -18 dBm tone against a -40 dBm tone
* ---------------------------------------------------------------------------
* compression.sp  gain compression at -18 dBm, buffer output level, oxide stress
* ---------------------------------------------------------------------------
* Available power from 100 ohm: Vs = 2 sqrt(2 R P) peak, 8.94 mV at -40 dBm
* and 112.6 mV at -18 dBm; the incident voltage is Vs/2.
.param code=4 kload=0.6 tup=1n start=1 vs_peak=8.94m tone_start=0
.include benches/fixture.inc
.include benches/source.inc

* ground as a saved node: the sinks' sources
Vground ground 0 DC 0

.control
set num_threads=1
.include benches/trim_select.inc

* two transients from the operating point, same grid: -40 dBm, then -18 dBm
* 16 periods settle the tank, the next 16 are read at 64 points a period.
let tone_step = 1 / (2.44e9 * 64)
let tone_read = 16 / 2.44e9
let tone_stop = 2 * tone_read
let tone_level = 0
let tone_gain = vector(2)

* Thin-oxide stress during the -18 dBm tone: each signal device's gate against its
* drain and its source, from node voltages (no device under xdut is probed).
* Devices: the trim switches, the input devices, the cascodes (high-gain,
* low-gain-only, steering), the followers and their header, and the sinks,
* gate, drain and source nets in that order.
.include benches/stress_nets.inc

* buffer output level at the operating point
op
set mixp_dc = $&v(mixp)
set mixn_dc = $&v(mixn)
destroy

while tone_level < 2
  if tone_level = 1
    alterparam vs_peak = 112.6m
    reset
  end
  save v(vs) v(mixp) v(mixn)
  if tone_level = 1
    save $stress_nodes
  end
  tran $&tone_step $&tone_stop $&tone_read $&tone_step
  if tone_level = 1
.include benches/stress.inc
  end
  linearize v(vs) v(mixp) v(mixn)
  let points = 16 * 64
  let phase = 2 * pi * 2.44e9 * time[0, points - 1]
  let vout = v(mixp)[0, points - 1] - v(mixn)[0, points - 1]
  let vin = v(vs)[0, points - 1] / 2
  let out_amp = 2 * sqrt(mean(vout * cos(phase))^2 + mean(vout * sin(phase))^2)
  let in_amp = 2 * sqrt(mean(vin * cos(phase))^2 + mean(vin * sin(phase))^2)
  let tone_gain[tone_level] = 20 * log10(out_amp / in_amp)
  destroy
  let tone_level = tone_level + 1
end
let gain_small = tone_gain[0]
let gain_large = tone_gain[1]
let compression = gain_small - gain_large
echo "trim_code = $&trim_code"
echo "mixp_dc_v = $mixp_dc"
echo "mixn_dc_v = $mixn_dc"
echo "gain_40dbm_db = $&gain_small"
echo "gain_18dbm_db = $&gain_large"
echo "compression_18dbm_db = $&compression"
echo "stress_switch_v = $&stress_switch"
echo "stress_input_v = $&stress_input"
echo "stress_cascode_v = $&stress_cascode"
echo "stress_follower_v = $&stress_follower"
echo "stress_sink_v = $&stress_sink"
echo "stress_18dbm_v = $&stress_most"
echo "stress_18dbm set by $stress_by"
echo "stress_ds_18dbm_v = $&stress_ds_most"
echo "stress_ds_18dbm set by $stress_ds_by"
.endc
.end
