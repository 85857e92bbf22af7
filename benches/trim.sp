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

* peaks and steps
let peak_err = trim_best / 1e6
let step_min = 1e12
let step_max = 0
let k = 0
while k < 8
  let peak_ghz = trim_peaks[k] / 1e9
  echo "peak_ghz_code$&k = $&peak_ghz"
  if k > 0
    let step = (trim_peaks[k - 1] - trim_peaks[k]) / 1e6
    echo "step_mhz_code$&k = $&step"
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let k = k + 1
end
* trim range margin: the band centre lies between codes 0 and 7
let margin_low = (trim_peaks[0] - 2.44e9) / 1e6
let margin_high = (2.44e9 - trim_peaks[7]) / 1e6
let range_margin = margin_low
if margin_high < range_margin
  let range_margin = margin_high
end
echo "trim_code = $&trim_code"
echo "trim_range_margin_mhz = $&range_margin"
echo "step_min_mhz = $&step_min"
echo "step_max_mhz = $&step_max"
echo "peak_err_mhz = $&peak_err"

* low gain's peaks, steps and range
let peak_err_low = best_low / 1e6
let step_min_low = 1e12
let step_max_low = 0
let k = 0
while k < 8
  let peak_ghz = peaks_low[k] / 1e9
  echo "peak_ghz_low_code$&k = $&peak_ghz"
  if k > 0
    let step = (peaks_low[k - 1] - peaks_low[k]) / 1e6
    if step < step_min_low
      let step_min_low = step
    end
    if step > step_max_low
      let step_max_low = step
    end
  end
  let k = k + 1
end
let margin_low = (peaks_low[0] - 2.44e9) / 1e6
let margin_high = (2.44e9 - peaks_low[7]) / 1e6
let range_margin_low = margin_low
if margin_high < range_margin_low
  let range_margin_low = margin_high
end
echo "trim_code_low = $&code_low"
echo "trim_range_margin_low_mhz = $&range_margin_low"
echo "step_min_low_mhz = $&step_min_low"
echo "step_max_low_mhz = $&step_max_low"
echo "peak_err_low_mhz = $&peak_err_low"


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
