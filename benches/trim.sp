* duclna trim bench: gain peak at every code, steps, best code's error
* ---------------------------------------------------------------------------
* trim.sp  gain peak of every trim code
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include benches/fixture.inc
.include benches/source.inc

.control
set num_threads=1

* low gain first: the tank's peaks with lg high
* The cascode fingers that low gain turns off leave the tank, so every peak
* moves up a little. The search runs in low gain, its results are kept, and the
* high-gain search that every bench runs comes last, so that the code left
* applied and printed as trim_code is the high-gain one; low gain's figures
* carry the suffix _low and its code is trim_code_low.
alterparam pin_lg = 1
.include benches/trim_select.inc
let peaks_low = trim_peaks
let best_low = trim_best
let code_low = trim_code
alterparam pin_lg = 0
.include benches/trim_select.inc

* high gain's figures, then low gain's with the suffix _low
let fig_peaks = trim_peaks
let fig_best = trim_best
let fig_code = trim_code
set fig_sfx = ""
.include benches/trim_figures.inc
let fig_peaks = peaks_low
let fig_best = best_low
let fig_code = code_low
set fig_sfx = _low
.include benches/trim_figures.inc

* every code's gain curve for the datasheet
set suffix = .dat
let k = 0
while k < 8
  alterparam code = $&k
  reset
  ac lin 181 2.0e9 2.9e9
  let trim_curve = db(abs(v(mixp) - v(mixn)) / 0.5)
  set curve_file = trim_curve_code$&k$suffix
  wrdata $curve_file trim_curve
  destroy
  let k = k + 1
end
.endc
.end
