* duclna trim bench: gain peak at every code, steps, best code's error
* ---------------------------------------------------------------------------
* trim.sp  gain peak of every trim code
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include benches/fixture.inc
.include benches/source.inc

.control
set num_threads=1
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
echo "trim_code = $&trim_code"
echo "step_min_mhz = $&step_min"
echo "step_max_mhz = $&step_max"
echo "peak_err_mhz = $&peak_err"
.endc
.end
