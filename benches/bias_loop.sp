bias_loop: replica bias loop gain and start-up with the input pair
* ---------------------------------------------------------------------------
* bias_loop.sp  bias loop stability and pair start-up, with en high from the
*               supply ramp and with en rising after it
* ---------------------------------------------------------------------------

* supply and reference, ramped from zero
* late = 0: en high and the reference ramp with the supply (the start-up row);
* late = 1: the supply comes up with en low and no reference, and at ton en
* rises with a real edge (the chip's logic through its 1 kohm) and the chip's
* 100 uA with it
.param late=0 ton=1u tedge=100p
Vdd    vdd        0    DC {vdd} PWL(0 0 100n {vdd})
Vbias  vdd        bias_supply 0
Iref   bias_supply iref DC {100u*(1-late)} PWL(0 0 100n {100u*(1-late)})
Iref_late bias_supply iref DC {100u*late} PWL(0 0 {ton} 0 {ton+tedge} {100u*late})
Vsw    sw         0    DC 1 PWL(0 {1-late} {ton} {1-late} {ton+tedge} 1)
Ben    end        0    V = v(bias_supply) * v(sw)
Ren    end        en   1k
* test current into the loop's dominant node, the replica drain
Iloop  bias_supply replica DC 0 AC 1

* device under test and its loads
xbias  iref gp gn vcas vcas_hg vcas_lg ibsf vmid replica rgate en 0 bias_supply 0 bias
xbuf   vdd vdd mixp mixn ibsf en vdd 0 sf_buffer
xloadp mixp 0 cap_cmim w=12.9u l=12.9u
xloadn mixn 0 cap_cmim w=12.9u l=12.9u

* input pair and the loop's replica, sources grounded, drains straight to the supply, bank shorted
Vpair  vdd pair_supply 0
xcore  gp gn 0 0 pair_supply pair_supply vcas vcas_hg vcas_lg 0 0 0 vmid replica rgate vdd 0 lna_core

* the 10 pF dc blocks as the gates see them at start-up, the port's 50 ohm shorted:
* the pull-up charges them with the gates
xcbp   gp 0 cap_cmim w=82u l=82u
xcbn   gn 0 cap_cmim w=82u l=82u

* loop opener: with 1 F the replica gate is held at AC and the
* replica drain sees its open-loop impedance, so T = Zopen/Zclosed - 1
Chold  rgate 0 1e-18

.options method=gear reltol=1e-4

.control
set num_threads=1

* loop gain
ac dec 40 1k 10g
let closed = v(replica)
alter Chold c=1
ac dec 40 1k 10g
let loop = v(replica) / ac1.closed - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* first fall through 0 dB, interpolated
let n = length(loop_db)
let k = 1
let found = 0
while k < n
  if found = 0
    if loop_db[k] <= 0
      let found = k
    end
  end
  let k = k + 1
end
let fraction = loop_db[found - 1] / (loop_db[found - 1] - loop_db[found])
let unity = frequency[found - 1] + fraction * (frequency[found] - frequency[found - 1])
let phase = loop_deg[found - 1] + fraction * (loop_deg[found] - loop_deg[found - 1])
let margin = 180 + phase
let unity_mhz = real(unity) / 1e6
set margin_text = "$&margin"
set unity_text = "$&unity_mhz"

* start-up: pair current averaged over the last 0.5 us
alter Chold c=1e-18
tran 0.2n 3u
linearize i(Vpair)
let first = (2.5u - time[0]) / 0.2n
let last = length(time) - 1
let pair_ma = mean(i(Vpair)[first, last]) / 2 * 1000
set pair_text = "$&pair_ma"

* start-up from power-down: the supply with en low, then en and the reference
* at ton; pair current averaged over the last 0.5 us of the 3 us after en
* Steps of up to 1 ns: the bias settles over microseconds, and at 0.2 ns this
* run took longer than the rest of the bench on the extracted core.
alterparam late = 1
reset
tran 1n 4u
linearize i(Vpair)
let first = (3.5u - time[0]) / 1n
let last = length(time) - 1
let pair_en_ma = mean(i(Vpair)[first, last]) / 2 * 1000
set pair_en_text = "$&pair_en_ma"
* before en: the pair held off, averaged over 0.5-1 us
let before = (0.5u - time[0]) / 1n
let until = (1u - time[0]) / 1n
let pair_before_ua = mean(i(Vpair)[before, until]) / 2 * 1e6
set pair_before_text = "$&pair_before_ua"

echo "pair_current_ma = $pair_text"
echo "pair_current_en_ma = $pair_en_text"
echo "pair_current_before_en_ua = $pair_before_text"
echo "phase_margin_deg = $margin_text"
echo "unity_gain_mhz = $unity_text"
.endc
.end
