* ---------------------------------------------------------------------------
* trim_select.inc  trim search: code whose gain peak is nearest 2.44 GHz
* ---------------------------------------------------------------------------
* Control-section include. Needs `.param code` driving the trim pins and the
* outputs mixp and mixn. Leaves the chosen code applied (alterparam, reset) in
* trim_code and every code's peak frequency in trim_peaks. Search results
* are echoed without an equals sign so that they never read as figures.

let trim_peaks = vector(8)
let trim_code = -1
let trim_best = 1e12
let trim_k = 0
while trim_k < 8
  alterparam code = $&trim_k
  reset
  ac lin 141 2.1e9 2.8e9
  let trim_g = db(abs(v(mixp) - v(mixn)))
  let trim_f = real(frequency)
  let trim_n = length(trim_g)
  let trim_m = 0
  let trim_i = 1
  while trim_i < trim_n
    if trim_g[trim_i] > trim_g[trim_m]
      let trim_m = trim_i
    end
    let trim_i = trim_i + 1
  end
  let trim_pk = trim_f[trim_m]
  if trim_m > 0
    if trim_m < trim_n - 1
      let trim_y0 = trim_g[trim_m - 1]
      let trim_y1 = trim_g[trim_m]
      let trim_y2 = trim_g[trim_m + 1]
      let trim_d = 0.5 * (trim_y0 - trim_y2) / (trim_y0 - 2 * trim_y1 + trim_y2)
      let trim_pk = trim_f[trim_m] + trim_d * (trim_f[1] - trim_f[0])
    end
  end
  let trim_peaks[trim_k] = trim_pk
  let trim_err = abs(trim_pk - 2.44e9)
  if trim_err < trim_best
    let trim_best = trim_err
    let trim_code = trim_k
  end
  echo "trim search: code $&trim_k peak $&trim_pk Hz"
  destroy
  let trim_k = trim_k + 1
end
alterparam code = $&trim_code
reset
