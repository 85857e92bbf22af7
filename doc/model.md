# duclna real-number model

model/duclna_model.sv is a passband model of the amplifier for the chip's simulations in
SystemVerilog real numbers. It runs in Icarus (`iverilog -g2012 -Wall`, no warning). Its
parameters are read per corner from a file that the model bench (model/bench.py) writes from
short block benches on transistors. Its gain is compared with the whole circuit's at every
corner (row model_gain).

## Ports and use in a chip simulation

| port | type | meaning |
|---|---|---|
| vin | input real | the port's incident voltage, differential (V): Vs/2, with Vs the open-circuit voltage behind 100 ohm |
| t | input logic [2:0] | trim code, static; an unknown bit holds vout at zero |
| vout | output real | voltage on the mixer load, v(mixp) - v(mixn) (V) |

| parameter | default | meaning |
|---|---|---|
| PARAMETERS | "duclna_model.par" | the parameters file of the corner |
| STEP_PS | 20.0 | the fixed time step, at most 1/(20 x 2.48 GHz) = 20.16 ps |
| NOISE | 1 | input-referred noise on (1) or off (0) |
| SEED | 1 | seed of the noise, fixed |

```systemverilog
duclna_model #(.PARAMETERS("duclna_model_tt.par")) lna (.vin(vin), .t(trim), .vout(mixer));
```

The model samples vin every STEP_PS from time zero and updates vout at the same instants. The
caller changes vin off those instants (model/duclna_model_tb.sv changes it half a step later), so
that the two processes do not race. The parameters file is `build/signoff/.../duclna_model.par` of
the model bench's run at the corner wanted (`make model-check CORNER=... VDD=... TEMP=...`); it is
read once at time zero. A missing file, a line that is not `name = number` (or a comment), a name
unknown, given twice or missing, a value that is not finite or out of its range (a1, b1 > 0;
a3, b3 < 0; a centre of 1-5 GHz; Q of 0.5-100; nf_est_db of 0-20 dB) stops the simulation with
`$fatal` and a non-zero exit. model/parameters.py reads the same file by the same rules.

## Equations

At each step n (time step T = STEP_PS):

    u[n]    = vin[n] + e[n]                     e: input-referred noise
    x[n]    = a1 u + a3 u^3                     input stage, incident voltage to tank
    v[n]    = H_t(x)                            tank of code t
    vout[n] = b1 v + b3 v^3                     buffer, tank to mixer load

    H_t(s)  = peak_t (w_t / q_t) s / (s^2 + (w_t / q_t) s + w_t^2),   w_t = 2 pi centre_t

- Each cubic is held at its peak value beyond its turning point, u = sqrt(-a1 / (3 a3)), so an
  overdriven stage saturates instead of folding back.
- H_t is discretised by the bilinear transform, prewarped so that the centre maps exactly:
  v[n] = feed (x[n] - x[n-2]) - back1 v[n-1] - back2 v[n-2]. At 20 ps a step the model's
  single-tone gain with tests/cases/model_parameters.par (code 3) lies within 0.011 dB of
  a1 b1 |H_t| from 2.40 to 2.48 GHz; tests/test_model.py holds it within 0.2% at two centres.
- e is white Gaussian noise from `$dist_normal` with the fixed seed, one-sided density
  (F - 1) k T0 100 ohm at the incident voltage, F from nf_est_db, T0 = 290 K; its variance per
  sample is that density times 1/(2T). `$dist_normal` returns an integer, so it is drawn with a
  deviation of 1e6 and scaled. The source's own noise is the caller's, on vin.

## Parameters and where each comes from

All from the model bench at the corner that signoff gives, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the extracted lna_core, the bias and sf_buffer netlists), never from the whole
circuit's bench that the model is compared with.

| parameter | meaning | block bench and reading |
|---|---|---|
| centre_hz_code0..7, q_code0..7 | tank centre and Q of each code | input stage (benches/fixture.inc with its port: Cb, Lg, Ls, core, load, bias, loaded by sf_buffer and the mixer loads) read at the tank outp - outn; .ac at each code, 2.0-2.9 GHz, 5 MHz steps; a second-order band-pass fitted (least squares in dB) within 100 MHz of the peak. Within 2.40-2.48 GHz the fit departs from the transistors' curve by at most 0.15 dB at any code at tt |
| peak_code0..7 | each code's peak gain over that of the best code | the same fits |
| a1 | input stage gain, incident voltage to tank, at the best code's centre | .ac of the input stage at 2.44 GHz at the best code (benches/trim_select.inc), divided by the best code's fitted band-pass at 2.44 GHz |
| a3 | input stage cubic | two-tone transient of the input stage, 2.43 and 2.45 GHz, 5 ps steps, read over 6-56 ns (one period of the 20 MHz spacing) at the tank; each third-order product (2.41, 2.47 GHz) referred to the input through the .ac transfer at its frequency: (3/4) a3 x1^2 x2* = product / (T(f) / a1) |
| b1 | buffer gain, tank to mixer load, 2.44 GHz | sf_buffer alone with the bias block, from the tank's source resistance (half of Re Z of the tank across outp - outn at 2.44 GHz, from the input stage's .ac, a side) into the 250 fF mixer loads and the top level's 10 fF wire loads, gates at vdd like the tank's; .ac ratio of mixer to tank |
| b3 | buffer cubic | two-tone transients of the same bench, the least of eight source levels 1 dB apart (0.30-0.67 V a tone) that compresses by 1%; the products less what the linear path passes of the products already at the buffer's input |
| nf_est_db | noise figure, an estimate | .noise of the input stage at the tank at the best code, referred to Vs, at 2.44 GHz: F = 1 + inoise^2 / (4 k 290 K 100 ohm). It leaves out the buffer's noise and the band's edges: it reads 0.09-0.26 dB under the noise bench's nf_max_db of the README's CI run at the four corners |

Two-tone drive. Each two-tone run compresses its fundamental, against the .ac gain at the same
tone, by at least 1% (100 times reltol); the bench prints each compression and fails under 1%.
The input stage is driven first at a small-signal tank swing of 0.5 V a side; outside 1-6% it is
run again, up to three times, each at a level scaled by (2.5% / compression)^(1/5), held within
0.7-1.6 times. Under the trim-weight fault at fast (best code 7, its tank 50 MHz above the tones)
all three were used, and the last compressed by 2.8%.

Sign and size of the cubics. At tt the products lag their in-phase position: the buffer's by
about 44 degrees (its distortion current charges the 250 fF load), the input stage's by 15 and
33 degrees. A real cubic fitted to the in-phase part alone gives the model's buffer 2.7 dB less
third-order product than the transistors' (doc/failures.md); each cubic takes the mean magnitude
of the two products, signed by their real part (compressive at every corner).

## The model bench

`signoff sim signoff/duclna.toml model --corner C --samples 0` (or `make model-check CORNER=...`)
runs model/bench.py in build/signoff/duclna.sim.model/spec/model/C/. It runs, at most two at a
time: the input stage's small-signal deck (.ac at every code, trim search, source impedance,
.noise) beside the whole circuit's .ac (as benches/ac.sp: trim search, 2.40-2.48 GHz in 1 MHz
steps); then the input stage's two-tone transient beside the buffer's deck; writes
duclna_model.par; then runs the model twice in Icarus (NOISE = 0):

- single tones of -50 dBm at 2.400-2.480 GHz in 5 MHz steps at the best code, each read by a
  DFT over 200 ns after 20 ns; `gain_err_db` is the most, over those 17 tones, of |model gain -
  transistor .ac gain|;
- a single tone at 2.44 GHz from -45 to 0 dBm in 1 dB steps: `p1db_dbm`, the input level where
  the gain has fallen 1 dB, interpolated;
- two tones at 2.43 and 2.45 GHz, each at the 1 dB point less 10 dB, rounded down to a whole
  dBm (`iip3_tone_dbm`), read over 100 ns: `iip3_low_dbm` and `iip3_high_dbm` from the
  fundamental and the product on each side, tone + (P_fundamental - P_product) / 2;
  `iip3_dbm` is the lesser.

It prints the trim tuning (`tune_mhz_code0..7`, `tune_step_min_mhz`, the least of
centre(k-1) - centre(k)), the parameters, the drive and compression of each two-tone run, the
gain at 2.44 GHz of the model and of the transistors, and the figures above, each once.

## Results

Each column is one run of `signoff sim signoff/duclna.toml model budget ac noise trim --corner
tt,slow,slow_cold,fast --samples 0` on the sources of commit 7e308fb, on
build/extracted/lna_core_rf.spice (the extracted core) with the schematic bias, sf_buffer and
decap.

| figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| trim_code (transistors' best, benches/trim_select.inc) | 3 | 1 | 1 | 6 |
| gain_err_db (row model_gain, at most 1 dB) | 0.020 | 0.017 | 0.023 | 0.014 |
| gain_244_model_db | 22.341 | 20.905 | 23.515 | 22.593 |
| gain_244_transistor_db | 22.341 | 20.904 | 23.515 | 22.593 |
| p1db_dbm (model) | -15.10 | -14.04 | -17.09 | -14.61 |
| iip3_tone_dbm | -26 | -25 | -28 | -25 |
| iip3_dbm (row iip3_stretch, at least -10 dBm) | -5.76 | -4.73 | -7.77 | -5.22 |
| tune_step_min_mhz | 26.12 | 26.11 | 26.23 | 25.75 |
| a1 | 15.89 | 13.81 | 17.97 | 16.00 |
| a3 (1/V^2) | -242.7 | -109.8 | -321.5 | -243.7 |
| b1 | 0.8243 | 0.8060 | 0.8360 | 0.8424 |
| b3 (1/V^2) | -0.0332 | -0.0512 | -0.0586 | -0.0237 |
| q_tank (best code) | 7.23 | 7.37 | 7.87 | 6.53 |
| nf_est_db (estimate from .noise) | 2.17 | 3.14 | 1.55 | 1.51 |
| stage_tone_dbm, stage_compression_pct | -19.35, 2.15 | -21.81, 1.33 | -21.96, 1.69 | -19.03, 2.04 |
| buffer_source_ohm (a side; tank's Re Z / 2 at 2.44 GHz) | 273 | 278 | 298 | 246 |
| buffer_tone_v, buffer_compression_pct | 0.446, 1.22 | 0.356, 1.27 | 0.315, 1.03 | 0.504, 1.10 |

The trim tuning, each code's fitted tank centre in MHz (tune_mhz_code0..7), and the steps
between neighbours:

| corner | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | steps, code 1 to 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2546.5 | 2511.9 | 2476.2 | 2445.0 | 2407.6 | 2379.0 | 2348.3 | 2322.2 | 34.6 35.7 31.2 37.4 28.6 30.7 26.1 |
| slow | 2462.3 | 2427.4 | 2391.7 | 2360.3 | 2323.5 | 2294.8 | 2264.4 | 2238.2 | 34.9 35.8 31.4 36.8 28.7 30.4 26.1 |
| slow_cold | 2464.7 | 2429.8 | 2393.9 | 2362.5 | 2325.5 | 2296.7 | 2266.1 | 2239.9 | 34.9 35.9 31.5 37.0 28.8 30.5 26.2 |
| fast | 2636.0 | 2602.4 | 2567.2 | 2536.7 | 2499.2 | 2471.1 | 2440.5 | 2414.8 | 33.7 35.2 30.5 37.5 28.1 30.5 25.8 |

The model meets model_gain with a wide margin at every corner, and iip3_stretch at every corner
(-7.77 dBm least, at slow_cold, where the gain is highest).

## IIP3 against the transistors

`make iip3-check` runs the bench at one corner (tt unless CORNER names another), then
model/iip3_check.py on its folder: a two-tone transient of the whole circuit (the benches'
fixture, the port with two tones), at the model's tones, level and code, read at the mixer load
over 6-56 ns with 5 ps steps.

| corner, code | tones | IIP3, lower product | IIP3, upper product | IIP3, lesser |
|---|---|---|---|---|
| tt, 3, model (bench) | 2.43 and 2.45 GHz, -26 dBm each | -5.74 dBm | -5.76 dBm | -5.76 dBm |
| tt, 3, transistors (iip3_check.py) | the same | -3.14 dBm | -3.35 dBm | -3.35 dBm |
| slow_cold, 1, model (bench) | 2.43 and 2.45 GHz, -28 dBm each | -7.77 dBm | -7.74 dBm | -7.77 dBm |
| slow_cold, 1, transistors (iip3_check.py) | the same | -6.89 dBm | -7.07 dBm | -7.07 dBm |

Made by `make iip3-check` and `make iip3-check CORNER=slow_cold` on the sources of commit
7e308fb, on build/extracted/lna_core_rf.spice; each took about a minute. The model reads its
intercept 2.4 dB low at tt and 0.7 dB low at slow_cold, on the safe side. Its input cubic is
taken where the input stage compresses 1-6%, above the two-tone level, where the stage's
products are larger, against its drive cubed, than at the two-tone level.

## The planted fault

tests/faults/model_centre_bit.patch (fault_model, fails spec:model_gain) makes the tank of each
code take its centre from the code whose bit 2 is that code's bit 0. On a copy of the tree with
the patch applied, model/bench.py run with the tt and fast headers of signoff and the extracted
core's netlist:

| corner | gain_err_db, fault | gain_244_model_db, fault | gain_244_transistor_db | gain_err_db, without |
|---|---|---|---|---|
| tt (code 3 tuned as code 7) | 2.94 | 20.83 | 22.85 | 0.019 |
| fast (code 6 tuned as code 2) | 3.38 | 21.91 | 24.52 | 0.021 |

The copy was made with `tar` of the tree less build/ and .git into a scratch folder and
`patch -p1 < tests/faults/model_centre_bit.patch`; each run took about a minute. At slow (code 0)
the fault changes nothing, and at slow_cold it tunes code 1 as code 5. tests/test_model.py fails
on the patched copy too (test_model_gain_at_each_centre_is_the_chain_gain).

## Limits

- The cubics are fitted at 1-6% compression, as the bench must drive above reltol. The input
  stage's products do not grow as the cube of the drive (its own intercept reads about -4 dBm at
  -37 dBm a tone and +0.5 dBm at -27 dBm), so the model's intercept differs from the
  transistors' at other levels; the check above gives its size at the level the bench uses.
- The model's band shape is the tank's second-order fit; the input match and the buffer's pole
  are folded into it and into b1.
- The noise is white at the input with the density at 2.44 GHz.
