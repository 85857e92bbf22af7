* duclna pad sweep, noise: a capacitance from each input pin to vss
* ---------------------------------------------------------------------------
* pad_noise.sp  noise figure with the pad and its ESD devices, outside CI (make pad-sweep)
* ---------------------------------------------------------------------------
* The port source and the noise analysis are noise.sp's. Cpadp and Cpadn
* stand for the pad and its ESD devices: ideal, noiseless capacitors,
* cpad_ff a side, stepped 0 to 300 fF by 25 fF (13 steps, the list of
* pad_sparam.sp). At each step the search trims with the pad on, then the
* deck writes the input-referred noise over 2.40-2.48 GHz in high gain to
* noise_cN.dat (N in fF); benches/pad_post.py turns it into noise figures.
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0 cpad_ff=0
.include benches/fixture.inc
.include benches/source.inc

* the pad, one a side
Cpadp rfin_p 0 {cpad_ff * 1e-15}
Cpadn rfin_n 0 {cpad_ff * 1e-15}

.control
set num_threads=1

let pad_caps = vector(13) * 25
let pad_k = 0
while pad_k < 13
  let pad_c = pad_caps[pad_k]
  set pad_name = "$&pad_c"
  alterparam cpad_ff = $&pad_c
  .include benches/trim_select.inc
  echo "pad step: cpad $pad_name fF a side, trim code $&trim_code"

  * amplifier, input-referred to Vs (the port resistors are noiseless)
  noise v(mixp, mixn) Vs lin 17 2.40e9 2.48e9
  setplot previous
  set pad_file = noise_c{$pad_name}.dat
  wrdata $pad_file inoise_spectrum
  destroy all
  setplot const
  let pad_k = pad_k + 1
end

* the code at the last step, which the deck leaves applied; each step's code is in the log
echo "trim_code = $&trim_code"
.endc
.end
