# duclna real-number model

model/duclna_model.sv is a passband model of the amplifier for the chip's simulations in
SystemVerilog real numbers, in both gain modes and with power-down. It runs in Icarus
(`iverilog -g2012 -Wall`, no warning). Its parameters are read per corner from a file that the
model bench (model/bench.py) writes from short block benches on transistors. Its gain is compared
with the whole circuit's at every corner in each gain mode (rows model_gain and model_gain_low),
and its two-tone intercepts give the low-gain rise (row iip3_rise_low).

## Ports and use in a chip simulation

| port | type | meaning |
|---|---|---|
| vin | input real | the port's incident voltage, differential (V): Vs/2, with Vs the open-circuit voltage behind 100 ohm |
| t | input logic [2:0] | trim code, static; an unknown bit (x or z) holds vout at zero |
| en | input logic | 1 on, 0 power-down, a static level; vout is zero from 150 ns after en falls until 1.2 us after it rises; x or z holds vout at zero at once |
| lg | input logic | 1 low gain, 0 high gain, a static level; takes effect at the next step; x or z holds vout at zero |
| vout | output real | voltage on the mixer load, v(mixp) - v(mixn) (V) |

| parameter | default | meaning |
|---|---|---|
| PARAMETERS | "duclna_model.par" | the parameters file of the corner |
| STEP_PS | 20.0 | the fixed time step, at most 1/(20 x 2.48 GHz) = 20.16 ps |
| NOISE | 1 | input-referred noise on (1) or off (0) |
| SEED | 1 | seed of the noise, fixed |

```systemverilog
duclna_model #(.PARAMETERS("duclna_model_tt.par")) lna (
    .vin(vin), .t(trim), .en(lna_en), .lg(lna_low_gain), .vout(mixer));
```

The model samples vin, t, en and lg every STEP_PS from time zero and updates vout at the same
instants. The caller changes its inputs off those instants (model/duclna_model_tb.sv changes them
half a step later), so that the two processes do not race. The parameters file is
`build/signoff/.../duclna_model.par` of the model bench's run at the corner wanted (`make
model-check CORNER=... VDD=... TEMP=...`); it is read once at time zero. A missing file, a line
that is not `name = number` (or a comment), a name unknown, given twice or missing, a value that
is not finite or out of its range (a1, a1_low, b1 > 0; a3, a3_low, b3 < 0; a centre of 1-5 GHz;
Q of 0.5-100; a noise figure estimate of 0-20 dB) stops the simulation with `$fatal` and a
non-zero exit. model/parameters.py reads the same file by the same rules.

## Equations

At each step n (time step T = STEP_PS), in gain mode m (m = lg: 0 high, 1 low), when the model
is awake (below):

    u[n]    = vin[n] + e_m[n]                   e_m: input-referred noise of mode m
    x[n]    = a1_m u + a3_m u^3                 input stage, incident voltage to tank
    v[n]    = H_m,t(x)                          tank of mode m and code t
    vout[n] = b1 v + b3 v^3                     buffer, tank to mixer load

    H_m,t(s) = peak_m,t (w / q_m,t) s / (s^2 + (w / q_m,t) s + w^2),   w = 2 pi centre_m,t

When it is not awake, or t or lg is unknown, vout and the tank's state are zero.

- Each cubic is held at its peak value beyond its turning point, u = sqrt(-a1 / (3 a3)), so an
  overdriven stage saturates instead of folding back.
- H is discretised by the bilinear transform, prewarped so that the centre maps exactly:
  v[n] = feed (x[n] - x[n-2]) - back1 v[n-1] - back2 v[n-2]; each mode and code has its own
  coefficients. At 20 ps a step the single-tone gain lies within 0.13 % (0.011 dB) of
  a1 b1 peak |H| from 2.40 to 2.48 GHz; tests/test_model.py holds it within 0.2 % at two
  centres in each mode, and the self-checking testbench within 0.5 % at 2.44 GHz.
- A change of lg switches the coefficients at the next step and keeps the tank's state. The
  circuit's cascode gates follow lg through their 20 kohm feeds (81 ns with their bypass), which
  the model leaves out: lg is a static level.
- e_m is white Gaussian noise from `$dist_normal` with the fixed seed, one-sided density
  (F_m - 1) k T0 100 ohm at the incident voltage, F_m from nf_est_db (high gain) or
  nf_est_low_db (low gain), T0 = 290 K; its variance per sample is that density times 1/(2T).
  `$dist_normal` returns an integer, so it is drawn with a deviation of 1e6 and scaled. The
  source's own noise is the caller's, on vin.

## Power-down and wake-up

en's level at the first step counts as held since long before: en high at time zero is on at
once (the chip powered and settled), en low is off. Afterwards:

- en falls: the model stays on for SLEEP_NS = 150 ns, then vout is zero;
- en rises: vout stays zero for WAKE_NS = 1.2 us, then the model runs at its settled gain (its
  tank starts from rest and rings up within about 1 ns);
- a pulse shorter than its delay leaves the state as it was;
- en x or z: vout is zero from the next step; a known level after it counts as a new level, so
  en high after an unknown level waits WAKE_NS.

Both delays are the latest, over the four corners, of the transistors' own, rounded up, so that
a chip's sequencing that waits for the model waits long enough for the circuit. They were read
once from a transient of the whole circuit on the schematic (commit 5ef0ac1's cells, signoff's
model headers of each corner): en driven through 1 kohm, falling at 20 ns and rising at 420 ns
with 1 ns edges, Iref falling and rising with it, a -40 dBm tone at 2.44 GHz at the code the
trim search chose, 20 ps steps to 2.8 us (4.7 minutes a corner on one core), the tone read by a
DFT over five periods slid 1 ns (sleep) or 2 ns (wake) at a time. The deck was a scratch deck,
not a bench of the project (the wake_up row has its own bench); its text is at the end of this
section.

| corner, code | settled gain | 10 dB down | 20 dB down | 40 dB down | 60 dB down | within 1 dB after en rises | within 0.1 dB |
|---|---|---|---|---|---|---|---|
| tt, 4 | 22.22 dB | 3 ns | 38 ns | 87 ns | 115 ns | 0.66 us | 1.12 us |
| slow, 2 | 20.75 dB | 6 ns | 41 ns | 105 ns | 141 ns | 0.86 us | 1.43 us |
| slow_cold, 2 | 23.38 dB | 4 ns | 34 ns | 82 ns | 102 ns | 0.97 us | 1.53 us |
| fast, 7 | 22.68 dB | 2 ns | 34 ns | 70 ns | 93 ns | 0.49 us | 0.85 us |

The first 10 dB go within a few ns as the followers' header opens; the rest follows the cascode
gates' 20 kohm feeds (27 ns with their bypass) and the input gates' discharge. On en rising the
input gates recharge through the loop's 24 kohm pull-up, the 2.5 kohm filter and the 10 kohm
feeds into 27 pF of gate and dc-block capacitance (the architecture document, section "Beyond the
specification", step 5, gives about 0.8 us from an Elmore estimate). SLEEP_NS covers slow's 105 ns to 40 dB down, WAKE_NS slow_cold's 0.97 us to
within 1 dB. Not yet read on the extracted core: the wake_up row's bench times it there, and
WAKE_NS should be checked against its figures when they land.

```
* scratch: en falls, then rises, with a -40 dBm tone at 2.44 GHz; whole circuit
.include HEADER
.include CELLS
.param code=4 kload=0.6
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}
Vdd vdd 0 DC {vdd}
Een end 0 enlevel 0 1
Venl enlevel 0 DC {vdd} PWL(0 {vdd} 20n {vdd} 21n 0 420n 0 421n {vdd})
Ren end en 1k
Rlg lg 0 1k
Iref vdd iref DC 100u PWL(0 100u 20n 100u 21n 0 420n 0 421n 100u)
Et0 t0d 0 vdd 0 {bit0}
Et1 t1d 0 vdd 0 {bit1}
Et2 t2d 0 vdd 0 {bit2}
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
XCmixp mixp 0 cap_cmim w=12.9u l=12.9u
XCmixn mixn 0 cap_cmim w=12.9u l=12.9u
.include cells/duclna.spice
Xdut rfin_p rfin_n mixp mixn iref t0 t1 t2 en lg vdd 0 duclna kload={kload}
Vs vs 0 DC 0 AC 1 SIN(0 8.944e-3 2.44e9)
Esp vsp 0 vs 0 0.5
Esn vsn 0 vs 0 -0.5
Rsp vsp rfin_p 50 noisy=0
Rsn vsn rfin_n 50 noisy=0
.control
set num_threads=1
.include benches/trim_select.inc
save v(mixp) v(mixn)
tran 20p 2.8u 0 20p
linearize v(mixp) v(mixn)
let mixer = v(mixp) - v(mixn)
wrdata sleepwake.dat mixer
.endc
.end
```

## Parameters and where each comes from

All from the model bench at the corner that signoff gives, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (lna_core, bias, sf_buffer and decap), never from the whole circuit's bench
that the model is compared with. High gain's names carry no suffix, low gain's carry `_low`
after the quantity (a1_low, nf_est_low_db, centre_hz_low_code3, q_low_code3, peak_low_code3):
each mode's input stage, tank and noise come from the same input-stage bench run with the
fixture's pin_lg at 0 or 1 (`alterparam pin_lg`). The buffer's b1 and b3 serve both modes: lg
steers the pair's current and does not reach the buffer, so its bench is the same circuit.

| parameter | meaning | block bench and reading |
|---|---|---|
| centre_hz_code0..7, q_code0..7 (and _low) | tank centre and Q of each code | input stage (benches/fixture.inc with its port: Cb, Lg, Ls, core, load, bias, loaded by sf_buffer and the mixer loads) read at the tank outp - outn; .ac at each code, 2.0-2.9 GHz, 5 MHz steps; a second-order band-pass fitted (least squares in dB) within 100 MHz of the peak |
| peak_code0..7 (and _low) | each code's peak gain over that of the mode's best code | the same fits |
| a1 (and _low) | input stage gain, incident voltage to tank, at the best code's centre | .ac of the input stage at 2.44 GHz at the mode's best code (benches/trim_select.inc run in that mode), divided by that code's fitted band-pass at 2.44 GHz |
| a3 (and _low) | input stage cubic | two-tone transient of the input stage in the mode, 2.43 and 2.45 GHz, 5 ps steps, read over 6-56 ns (one period of the 20 MHz spacing) at the tank; each third-order product (2.41, 2.47 GHz) referred to the input through the .ac transfer at its frequency: (3/4) a3 x1^2 x2* = product / (T(f) / a1) |
| b1 | buffer gain, tank to mixer load, 2.44 GHz | sf_buffer alone with the bias block, from the tank's source resistance (half of Re Z of the high-gain tank across outp - outn at 2.44 GHz, from the input stage's .ac, a side) into the 250 fF mixer loads and the top level's 10 fF wire loads, gates at vdd like the tank's; .ac ratio of mixer to tank |
| b3 | buffer cubic | two-tone transients of the same bench, the least of eight source levels 1 dB apart (0.30-0.67 V a tone) that compresses by 1%; the products less what the linear path passes of the products already at the buffer's input |
| nf_est_db (and nf_est_low_db) | noise figure, an estimate | .noise of the input stage at the tank at the mode's best code, referred to Vs, at 2.44 GHz: F = 1 + inoise^2 / (4 k 290 K 100 ohm). It leaves out the buffer's noise and the band's edges |

The low-gain tank's source resistance is 3-5 % under high gain's (printed as
buffer_source_low_ohm beside buffer_source_ohm); the buffer's bench runs at high gain's.

Two-tone drive. Each two-tone run compresses its fundamental, against the .ac gain at the same
tone, by at least 1% (100 times reltol); the bench prints each compression and fails under 1%.
The input stage is driven first, in each mode, at the level that swings its tank to 0.5 V a side
in small signal; outside 1-6% it is run again, up to three times, each at a level scaled by
(2.5% / compression)^(1/g), held within 0.7-1.6 times, with g = 5 in high gain and 4 in low gain.
In high gain the stage's compression near 1 % comes with the tank's swing and grows about as the
fifth power of the drive. In low gain the tank swings a quarter as far at the same drive: at tt
the stage's third-order product at -23 dBm a tone reads 20 dB under high gain's (-66.6 against
-46.1 dBc), and its compression grows as the drive to the power 1.7 near 0.2 %, 2.4 near 1 % and
2.9 near 2 %; at fast, 5.7 from 0.41 % to 5.5 %, so the one retry there lands near the top of
the range. g = 4 lies between.

Sign and size of the cubics. At tt the products lag their in-phase position: the buffer's by
about 44 degrees (its distortion current charges the 250 fF load), the input stage's by 15 and
33 degrees. A real cubic fitted to the in-phase part alone gives the model's buffer 2.7 dB less
third-order product than the transistors' (doc/failures.md); each cubic takes the mean magnitude
of the two products, signed by their real part (compressive at every corner, in both modes).

## The model bench

`signoff sim signoff/duclna.toml model --corner C --samples 0` (or `make model-check CORNER=...`)
runs model/bench.py in build/signoff/duclna.sim.model/spec/model/C/. At most two ngspice runs go
at a time, whichever of the bench's threads asks. It runs:

1. in each mode, the input stage's small-signal deck (.ac at every code, trim search, source
   impedance, .noise) and the whole circuit's .ac (as benches/ac.sp: trim search, 2.40-2.48 GHz
   in 1 MHz steps): four decks;
2. three lanes side by side: the buffer's two-tone levels, one deck a level, searched from the
   fourth level (0.42 V a tone at the source) down while the level below still compresses 1 %,
   or up until one does (the same least level as running all eight; 2-3 decks at the four
   corners), and the input
   stage's two-tone runs in each mode with their retries;
3. writes duclna_model.par, then runs the model in Icarus (NOISE = 0), each mode in its own
   process at its own best code:
   - single tones of -50 dBm at 2.400-2.480 GHz in 5 MHz steps, each read by a DFT over 200 ns
     after 20 ns; `gain_err_db` (high gain) and `gain_err_low_db` (low gain) are the most, over
     those 17 tones, of |model gain - transistor .ac gain|;
   - a single tone at 2.44 GHz from -45 to 0 dBm (high gain) or -35 to +10 dBm (low gain) in
     1 dB steps: `p1db_dbm`, `p1db_low_dbm`, the input level where the gain has fallen 1 dB from
     the first level's, interpolated;
   - two tones at 2.43 and 2.45 GHz, each at the 1 dB point less 10 dB, rounded down to a whole
     dBm (`iip3_tone_dbm`, `iip3_tone_low_dbm`), read over 100 ns: the intercept from the
     fundamental and the product on each side, tone + (P_fundamental - P_product) / 2
     (`iip3_lower_dbm`, `iip3_upper_dbm` and their `_low` twins); `iip3_dbm` and `iip3_low_dbm`
     are the lesser of each mode's two.

`iip3_rise_low_db` is iip3_low_dbm less iip3_dbm. The bench prints the trim tuning
(`tune_mhz_code0..7`, `tune_step_min_mhz`, the least of centre(k-1) - centre(k), and
`tune_mhz_low_code0..7`), the parameters, the drive and compression of each two-tone run, the
gain at 2.44 GHz of the model and of the transistors in each mode, the figures above and each
mode's best code (`trim_code`, `trim_code_low`), each once.

Time per corner, `taskset -c 4,5` on the 8-core machine, schematic (`--schematic`), the sources
of commit 1847549, against the single-mode bench of commit 5ef0ac1 on the same cores:

| corner | both modes (1847549) | high gain only (5ef0ac1) |
|---|---|---|
| tt | 54 s | 82 s |
| slow | 54 s | 66 s |
| slow_cold | 65 s | 89 s |
| fast | 74 s | 84 s |

The single-mode bench ran the buffer's eight levels in one deck beside the stage's first
two-tone run, and the stage's retries after it; the time that the buffer's search saves pays for
the low-gain runs.

## Results

Each column is one run of `signoff sim signoff/duclna.toml model --corner C --samples 0
--schematic` on the sources of commit 1847549: every block as its SPICE netlist (lna_core's
layout is being redrawn for the modes, so its extracted netlist is stale). The extracted core's
figures follow when it is rebuilt.

| figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| trim_code, trim_code_low (each mode's trim search) | 4, 5 | 2, 2 | 2, 2 | 7, 7 |
| gain_err_db (row model_gain, at most 1 dB) | 0.016 | 0.016 | 0.025 | 0.012 |
| gain_err_low_db (row model_gain_low, at most 1 dB) | 0.014 | 0.018 | 0.024 | 0.019 |
| gain_244_model_db, gain_244_transistor_db | 22.290, 22.290 | 20.880, 20.879 | 23.514, 23.513 | 22.751, 22.752 |
| gain_244_model_low_db, gain_244_transistor_low_db | 9.832, 9.832 | 8.463, 8.463 | 11.065, 11.065 | 10.242, 10.245 |
| p1db_dbm, p1db_low_dbm (model) | -15.46, -3.05 | -14.17, -6.00 | -17.07, -7.55 | -15.41, -2.98 |
| iip3_tone_dbm, iip3_tone_low_dbm | -26, -14 | -25, -17 | -28, -18 | -26, -13 |
| iip3_dbm (row iip3_stretch, at least -10 dBm) | -6.10 | -4.84 | -7.75 | -6.04 |
| iip3_low_dbm | 6.29 | 3.39 | 1.84 | 6.35 |
| iip3_rise_low_db (row iip3_rise_low, at least 5 dB) | 12.39 | 8.23 | 9.59 | 12.38 |
| a1, a1_low | 15.88, 3.785 | 13.80, 3.306 | 17.96, 4.289 | 16.36, 3.903 |
| a3, a3_low (1/V^2) | -270.1, -3.737 | -117.2, -7.831 | -327.9, -13.46 | -295.0, -4.083 |
| b1 | 0.8208 | 0.8022 | 0.8347 | 0.8398 |
| b3 (1/V^2) | -0.0343 | -0.0510 | -0.0572 | -0.0282 |
| q_tank, q_tank_low (best code) | 7.06, 6.86 | 7.18, 7.01 | 7.71, 7.48 | 6.55, 6.32 |
| nf_est_db, nf_est_low_db (estimates from .noise) | 2.13, 6.64 | 3.07, 8.42 | 1.50, 5.49 | 1.49, 5.27 |
| stage_tone_dbm, stage_compression_pct | -19.28, 2.30 | -21.83, 1.33 | -21.89, 1.68 | -19.22, 2.08 |
| stage_tone_low_dbm, stage_compression_low_pct | -10.58, 3.04 | -12.51, 5.52 | -14.42, 4.41 | -6.88, 5.51 |
| buffer_source_ohm, buffer_source_low_ohm (a side) | 265.5, 256.8 | 271.2, 263.2 | 290.5, 280.3 | 245.4, 233.8 |
| buffer_tone_v, buffer_compression_pct | 0.398, 1.02 | 0.355, 1.27 | 0.353, 1.26 | 0.503, 1.31 |
| tune_step_min_mhz (row model_tune_step_min) | 30.44 | 30.10 | 30.25 | 30.38 |

The gain step, gain_244_transistor_db less gain_244_transistor_low_db, is 12.46 dB at tt,
12.42 at slow, 12.45 at slow_cold and 12.51 at fast. Each mode's tank centre, in MHz
(tune_mhz_code0..7, tune_mhz_low_code0..7):

| corner, mode | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, high | 2603.0 | 2563.2 | 2523.1 | 2486.9 | 2448.6 | 2415.5 | 2382.1 | 2351.7 |
| tt, low | 2620.7 | 2580.2 | 2539.6 | 2502.8 | 2463.9 | 2430.3 | 2396.4 | 2365.6 |
| slow, high | 2514.0 | 2474.2 | 2434.4 | 2398.4 | 2360.6 | 2327.8 | 2294.9 | 2264.8 |
| slow, low | 2528.9 | 2488.6 | 2448.2 | 2411.7 | 2373.5 | 2340.2 | 2306.9 | 2276.4 |
| slow_cold, high | 2516.8 | 2476.8 | 2436.9 | 2400.8 | 2362.8 | 2329.9 | 2296.8 | 2266.5 |
| slow_cold, low | 2529.4 | 2489.0 | 2448.7 | 2412.1 | 2373.7 | 2340.4 | 2306.9 | 2276.3 |
| fast, high | 2697.9 | 2658.8 | 2618.9 | 2583.2 | 2544.6 | 2511.7 | 2478.2 | 2447.8 |
| fast, low | 2718.2 | 2678.4 | 2637.9 | 2601.6 | 2562.3 | 2529.0 | 2494.9 | 2464.0 |

In low gain every code's tank lies 10-20 MHz higher (the 21 high-gain cascode fingers a side,
off, load the tank less), so at tt the trim search picks code 5 in low gain and code 4 in high
gain; a single tank set for both modes would move the low-gain band's edges, hence each mode's
own. The model meets model_gain and model_gain_low with a wide margin at every corner, and
iip3_rise_low by 3.2 dB or more (slow the least).

## IIP3 against the transistors

`make iip3-check` runs the bench at one corner (tt unless CORNER names another), then
model/iip3_check.py on its folder: in each mode, a two-tone transient of the whole circuit (the
benches' fixture with pin_lg set, the port with two tones), at the model's tones, level and code
of that mode, read at the mixer load over 6-56 ns with 5 ps steps; the two modes run side by
side.

| corner | IIP3 high gain, model | transistors | IIP3 low gain, model | transistors | rise, model | transistors |
|---|---|---|---|---|---|---|
| tt | -6.10 dBm | -3.71 dBm | 6.29 dBm | 7.84 dBm | 12.39 dB | 11.55 dB |
| slow | -4.84 dBm | -4.60 dBm | 3.39 dBm | 3.73 dBm | 8.23 dB | 8.33 dB |
| slow_cold | -7.75 dBm | -6.82 dBm | 1.84 dBm | 2.17 dBm | 9.59 dB | 8.98 dB |
| fast | -6.04 dBm | -2.50 dBm | 6.35 dBm | 11.63 dBm | 12.38 dB | 14.13 dB |

Each row is model/iip3_check.py run on the folder of the run in the table above (the schematic,
commit 1847549), with SPICE_USERINIT_DIR at that run's spice folder; about 15-20 s a corner on
two cores. The model reads each intercept low, by 0.2-3.5 dB in high gain and 0.3-5.3 dB in low
gain (fast the most, where the low-gain stage's cubic is fitted at 5.5 % compression), and its
rise lies within 1.8 dB of the transistors'. On transistors too the rise is 8.3 dB or more at
every corner, against the row's 5 dB. Design review finding P3 expects the rise to stay under the
step, 10 log((1 + r)/(1 + r/S)), for a cut after M1 that leaves the input stage's intercept as it
is. Here the input stage's own products in high gain come largely with the tank's swing (at tt,
-23 dBm a tone, 20 dB more third-order product than in low gain), which the step cuts too, so the
rise comes near the step: the model reads 12.4 dB at tt and fast against steps of 12.5 dB, and
the transistors 14.1 dB at fast.

## The self-checking testbench

model/duclna_model_tb.sv holds two top modules; iverilog elaborates the one that `-s` names.

- `duclna_model_tb` checks the model on one parameters file (PARAMETERS) at one code (CODE) with
  a 1e-4 V tone at 2.44 GHz (244 whole periods in each 100 ns reading window), NOISE = 0, and
  ends with `duclna_model_tb: PASS, 17 checks` or `$fatal`. It checks: the gain in high gain,
  in low gain and in high gain again, each within 0.5 % of a1 b1 peak |H(2.44 GHz)| of its mode
  (the model's own parameters, read through the hierarchy); power-down (output not zero within
  the sleep delay, every sample zero for 300 ns after it and through the wake delay, the gain
  within 0.5 % after it); a low pulse of half the sleep delay leaving the model on; en x and
  en z (zero from the next sample, and the wake delay after en high again); lg x and lg z (zero,
  then low gain at once with lg high); a trim code of x bits (zero, then high gain). With the
  known file, about 5 us of model time, 1.7 s. tests/test_model.py runs it at codes 3 and 6.
  By hand on scratch copies of the model, each of four slips made it fail: the output not
  stopped by an unknown lg (2 checks), never going to sleep (2), an unknown en ignored (3), and
  lg not reaching the mode (2).
- `duclna_model_play` is the bench's player: each stimulus line "settle_ns window_ns amplitude1
  frequency1 amplitude2 frequency2 code en lg" (en and lg 0, 1, x or z) plays two tones from
  phase zero at that code and those levels, and writes "segment time vout" during the window.

tests/test_model.py also runs the player: each mode's gain at two centres, each mode's input
cubic and noise, en low from time zero (zero throughout) and high from time zero (on at once),
x and z on en and on lg (zero from the next sample), and a level that is not 0, 1, x or z.

## The planted fault

tests/faults/model_centre_bit.patch (fault_model, fails spec:model_gain) makes the tank of each
code, in both modes, take its centre from the code whose bit 2 is that code's bit 0. On a copy
of the tree with the patch applied (`tar` of the tree less build/ and .git into a scratch folder,
`patch -p1 < tests/faults/model_centre_bit.patch`), with `--schematic`, commit 1847549:

| corner | gain_err_db, fault | gain_244_model_db, fault | gain_244_transistor_db | gain_err_low_db, fault |
|---|---|---|---|---|
| tt (code 4 tuned as code 0) | 3.40 | 19.60 | 22.29 | 0.014 (code 5 is its own) |
| fast (code 7 is its own) | 0.012 | 22.75 | 22.75 | 0.019 |

At codes whose bit 0 equals bit 2 (2, 5 and 7 among those above) the fault changes nothing, so
fault_model is caught where a corner's high-gain code is 0, 1, 3, 4 or 6: tt on the schematic,
and tt, slow, slow_cold and fast on the extracted core of commit 7e308fb (codes 3, 1, 1 and 6).
tests/test_model.py fails on the patched copy too (each mode's gain at codes 3 and 6, and the
self-checking testbench at both codes: 4 failures).

## Limits

- The cubics are fitted at 1-6% compression, as the bench must drive above reltol. The input
  stage's products do not grow as the cube of the drive (in high gain its own intercept reads
  about -4 dBm at -37 dBm a tone and +0.5 dBm at -27 dBm), so the model's intercept differs from
  the transistors' at other levels; the check above gives its size at the level the bench uses.
- The model's band shape is each mode's tank fit; the input match and the buffer's pole are
  folded into it and into b1.
- The noise is white at the input with the density at 2.44 GHz. The estimates leave out the
  buffer, whose noise referred to the input is about 12 dB larger in low gain than in high gain:
  nf_est_low_db reads low by more than nf_est_db does.
- Power-down is two fixed delays; the gain's fall and rise between them are not modelled, and a
  change of lg takes effect at once.
