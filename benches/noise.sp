* duclna noise bench: noise figure over 2.40-2.48 GHz, 290 K source
* ---------------------------------------------------------------------------
* noise.sp  noise figure with its known answer
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=1n start=1 vs_peak=0 tone_start=0
.include benches/fixture.inc
.include benches/source.inc

* known-answer stage: a noisy 100 ohm at 290 K into a noiseless sense
Vka ka 0 DC 0 AC 1
Rka ka kb 100
Eka kc 0 kb 0 1
Rkl kc 0 1k noisy=0

.control
set num_threads=1
.include benches/trim_select.inc

* known answer, 3.01 dB
let ka_dtemp = 16.85 - $temp
alter rka dtemp = $&ka_dtemp
noise v(kc) Vka lin 3 2.40e9 2.48e9
setplot previous
let nf_known = vecmax(10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)))
echo "nf_known_db = $&nf_known"

* amplifier, input-referred to Vs
noise v(mixp, mixn) Vs lin 17 2.40e9 2.48e9
setplot previous
let nf_max = vecmax(10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)))
echo "trim_code = $&trim_code"
echo "nf_max_db = $&nf_max"

* low gain at the same code: printed for the datasheet, bound by no row
alterparam pin_lg = 1
reset
noise v(mixp, mixn) Vs lin 17 2.40e9 2.48e9
setplot previous
let nf_max_low = vecmax(10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)))
echo "nf_max_low_db = $&nf_max_low"
alterparam pin_lg = 0
reset

* noise figure curve for the datasheet
noise v(mixp, mixn) Vs lin 51 2.2e9 2.7e9
setplot previous
let nf_curve = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
wrdata nf_curve.dat nf_curve
.endc
.end
