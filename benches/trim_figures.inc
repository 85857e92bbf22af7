* ---------------------------------------------------------------------------
* trim_figures.inc  one gain mode's trim figures: peaks, steps, range, error
* ---------------------------------------------------------------------------
* Control-section include, after trim_select.inc. Takes every code's peak in
* fig_peaks (Hz), the chosen code in fig_code and its distance from 2.44 GHz
* in fig_best (Hz), and the mode's suffix in the variable fig_sfx, set before
* the include ("" for high gain, _low for low gain). The suffix follows the
* quantity, before its unit or code: step_min_mhz, step_min_low_mhz.
* .include inside .control is inlined where it stands when the deck is read,
* so each include runs with the vectors and suffix set just before it.

* peaks and steps; the step of code k is its peak below code k - 1's
let fig_err = fig_best / 1e6
let fig_step_min = 1e12
let fig_step_max = 0
let fig_k = 0
while fig_k < 8
  let fig_peak = fig_peaks[fig_k] / 1e9
  echo "peak_ghz{$fig_sfx}_code$&fig_k = $&fig_peak"
  if fig_k > 0
    let fig_step = (fig_peaks[fig_k - 1] - fig_peaks[fig_k]) / 1e6
    echo "step_mhz{$fig_sfx}_code$&fig_k = $&fig_step"
    if fig_step < fig_step_min
      let fig_step_min = fig_step
    end
    if fig_step > fig_step_max
      let fig_step_max = fig_step
    end
  end
  let fig_k = fig_k + 1
end

* trim range margin: the band centre lies between codes 0 and 7
let fig_margin_low = (fig_peaks[0] - 2.44e9) / 1e6
let fig_margin_high = (2.44e9 - fig_peaks[7]) / 1e6
let fig_margin = fig_margin_low
if fig_margin_high < fig_margin
  let fig_margin = fig_margin_high
end
echo "trim_code{$fig_sfx} = $&fig_code"
echo "trim_range_margin{$fig_sfx}_mhz = $&fig_margin"
echo "step_min{$fig_sfx}_mhz = $&fig_step_min"
echo "step_max{$fig_sfx}_mhz = $&fig_step_max"
echo "peak_err{$fig_sfx}_mhz = $&fig_err"
