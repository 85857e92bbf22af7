* duclna ac bench: gain, output imbalance and the low-gain step over 2.40-2.48 GHz
* ---------------------------------------------------------------------------
* ac.sp  gain, output imbalance and the gain step
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include benches/fixture.inc
.include benches/source.inc

.control
set num_threads=1
.include benches/trim_select.inc

* band
ac lin 81 2.40e9 2.48e9
let gain = db(abs(v(mixp) - v(mixn)) / 0.5)
let imbalance = abs(db(abs(v(mixp))) - db(abs(v(mixn))))
let gain_min = vecmin(gain)
let imbalance_max = vecmax(imbalance)
echo "trim_code = $&trim_code"
echo "gain_min_db = $&gain_min"
echo "imbalance_max_db = $&imbalance_max"

* low gain at the same code: the chip trims once, and lg changes the gain alone
* The step is read point by point over the band, high-gain gain less low-gain gain.
set high_plot = $curplot
alterparam pin_lg = 1
reset
ac lin 81 2.40e9 2.48e9
let gain_low = db(abs(v(mixp) - v(mixn)) / 0.5)
let step = {$high_plot}.gain - gain_low
let gain_low_min = vecmin(gain_low)
let step_min = vecmin(step)
let step_max = vecmax(step)
echo "gain_low_min_db = $&gain_low_min"
echo "gain_step_min_db = $&step_min"
echo "gain_step_max_db = $&step_max"
alterparam pin_lg = 0
reset

* gain curve for the datasheet
ac lin 401 1e9 5e9
let gain_curve = db(abs(v(mixp) - v(mixn)) / 0.5)
wrdata gain_curve.dat gain_curve
.endc
.end
