* duclna transient bench: power-up, then a -40 dBm tone at 2.44 GHz
* ---------------------------------------------------------------------------
* tran.sp  power-up and a -40 dBm tone
* ---------------------------------------------------------------------------
* -40 dBm available from 100 ohm: Vs = 8.94 mV peak, incident 4.47 mV
.param code=4 kload=0.6 tup=100n start=0 vs_peak=8.94m
.param tone_start=1.2u
.include benches/fixture.inc
.include benches/source.inc

.control
set num_threads=1
.include benches/trim_select.inc

* power-up and tone
* The power-up takes steps of up to 1 ns. A tight truncation tolerance then
* holds the step near 5 ps while the tone runs: at the default the step grows
* to about 17 ps, the tank's resonance warps, and the gain reads 0.09 dB low.
save v(vs) v(mixp) v(mixn) v(vdd)
option trtol=0.1
tran 5p 1.225u 1.19u 1n
* last 10 ns: 24.4 cycles, peak to peak on a 5 ps grid
linearize v(vs) v(mixp) v(mixn)
let first = (1.215u - time[0]) / 5p
let last = length(time) - 1
let vout = v(mixp) - v(mixn)
let vout_window = vout[first, last]
let vs_window = v(vs)[first, last]
let out_pp = vecmax(vout_window) - vecmin(vout_window)
let vs_pp = vecmax(vs_window) - vecmin(vs_window)
let gain = 20 * log10(out_pp / (vs_pp / 2))
echo "trim_code = $&trim_code"
echo "gain_db = $&gain"
.endc
.end
