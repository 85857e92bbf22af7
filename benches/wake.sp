duclna wake: from en rising to the gain within 1 dB of its settled value
* ---------------------------------------------------------------------------
* wake.sp  wake-up from power-down, read by a tone in short windows
* ---------------------------------------------------------------------------
* The supply comes up with en low and no reference current; at ton en rises
* with a real edge (the chip's logic through its 1 kohm) and the chip's
* 100 uA rises with it (design review P1). A -40 dBm tone at 2.44 GHz is on
* only in short windows, 8 ns ending every 100 ns from ton + 0.1 us to
* ton + 2.5 us, and in two late windows, 4 and 4.3 us after en, that give the
* settled gain; between windows the step grows to 1 ns, so the wake-up is not
* held at a tone's step throughout (design review P5). Each window's gain is
* read by a DFT over its last 12 periods (4.9 ns), from the port's incident
* voltage (Vs/2) to the mixer load, as the tran bench defines it. The tank
* (loaded Q near 10) settles within 1.3 ns a neper, so the window's first 3 ns
* carry no reading; what settling is left reads the same in every window
* (0.08 dB under the .ac gain at tt) and cancels against the late windows.
*
* wake_up_us is the end of the first window from which every later window lies
* within 1 dB of the settled gain, less ton: a bound, within the 100 ns between
* windows. If the window 2.5 us after en is still outside, it is the first late
* window, 4 us. The mode is pin_lg (0, high gain, unless changed); the trim
* search runs in high gain whatever the mode, since a radio steps its gain
* without trimming again.

.param code=4 kload=0.6 tup=100n start=0 ton=1u vs_peak=8.94m
.param tlast={ton+2.5u} tref1={ton+4u} tref2={ton+4.3u}

* the fixture: the supply from zero; en low until ton, then the chip's logic
* edge, and the reference with it. DC values are the on state, for the trim
* search's .ac.
.include benches/fixture.inc
.param pin_en=1 ten={ton}

* windows: 8 ns of tone ending at ton + 0.1 us, + 0.2 us, ... + 2.5 us, then
* two late windows ending at tref1 and tref2
Vrep   rep   0 DC 0 PWL(0 0 91.9n 0 92n 1 99.9n 1 100n 0) r=0 td={ton}
Vstop  stop  0 DC 0 PWL(0 1 {tlast} 1 {tlast+0.1n} 0)
Vlate  late  0 DC 0 PWL(0 0 {tref1-8n} 0 {tref1-7.9n} 1 {tref1-0.1n} 1 {tref1} 0 {tref2-8n} 0 {tref2-7.9n} 1 {tref2-0.1n} 1 {tref2} 0)
Bgate  gate  0 V = v(rep) * v(stop) + v(late)

* 100 ohm differential port: -40 dBm available, Vs = 8.94 mV peak, in the
* windows; AC 1 for the trim search
Btone  tone  0 V = {vs_peak} * v(gate) * sin(2 * pi * 2.44e9 * time)
Vs     vs    tone DC 0 AC 1
Esp    vsp   0 vs 0 0.5
Esn    vsn   0 vs 0 -0.5
Rsp    vsp   rfin_p 50
Rsn    vsn   rfin_n 50

.options method=gear reltol=1e-4
.csparam ton={ton}
.csparam mode={pin_lg}
.csparam tlast={tlast}
.csparam tref1={tref1}
.csparam tref2={tref2}

.control
set num_threads=1

* the trim search in high gain, whatever the mode run: a radio steps its gain
* without trimming again
* (.csparam values are evaluated again at each reset: keep the mode's first)
set lgmode = $&mode
alterparam pin_lg = 0
reset
.include benches/trim_select.inc
alterparam pin_lg = $lgmode
reset

save v(vs) v(mixp) v(mixn)
tran 5p $&tref2 0 1n
linearize v(vs) v(mixp) v(mixn)
let step = time[1] - time[0]
let w = 2 * pi * 2.44e9
let span = floor(12 / 2.44e9 / step)
let vout = v(mixp) - v(mixn)

* each window's gain, by a DFT over its last 12 periods
let ends = vector(27)
let k = 0
while k < 25
  let ends[k] = ton + (k + 1) * 100n - 0.1n
  let k = k + 1
end
let ends[25] = tref1 - 0.1n
let ends[26] = tref2 - 0.1n
let g = vector(27)
let k = 0
while k < 27
  let b = floor((ends[k] - time[0]) / step)
  let a = b - span
  let tw = time[a, b - 1]
  let ow = vout[a, b - 1]
  let sw = v(vs)[a, b - 1]
  let oc = mean(ow * cos(w * tw))
  let os = mean(ow * sin(w * tw))
  let sc = mean(sw * cos(w * tw))
  let ss = mean(sw * sin(w * tw))
  let g[k] = 20 * log10(sqrt(oc^2 + os^2) / (sqrt(sc^2 + ss^2) / 2))
  let k = k + 1
end
let settled = (g[25] + g[26]) / 2
let settlecheck = abs(g[26] - g[25])

* the last window outside 1 dB; the wake-up ends at the next one (at tref1
* if the last regular window is still outside)
let wakeend = ends[0]
let k = 0
while k < 25
  if abs(g[k] - settled) > 1
    let wakeend = ends[k + 1]
  end
  let k = k + 1
end
let wakeup = (wakeend + 0.1n - ton) * 1e6
let k = 0
while k < 25
  let gk = g[k]
  let tk = (ends[k] - ton) * 1e6
  echo "window: ends $&tk us after en, gain $&gk dB"
  let k = k + 1
end
let g1 = g[9] - settled
let g2 = g[19] - settled

echo "trim_code = $&trim_code"
echo "wake_up_us = $&wakeup"
echo "wake_gain_db = $&settled"
echo "wake_gain_1us_db = $&g1"
echo "wake_gain_2us_db = $&g2"
echo "wake_settled_db = $&settlecheck"
.endc
.end
