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
  circuit's step into low gain settles over microseconds, longest at low supply and cold, because
  the pull-down that takes vcas_hg to vmid has only half the supply on its gate; the model leaves
  this out: lg is a static level.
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
once from a transient of the whole circuit on the schematic (commit 5ef0ac1's cells; signoff's
tt header of the model bench, and for the other corners the same header with the corner's
sections, temperature and supply put in by hand): en driven through 1 kohm, falling at 20 ns and rising at 420 ns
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
within 1 dB. On the extracted core (commit a945f8f) the wake_up row's own bench (benches/wake.sp,
a -40 dBm tone in 8 ns windows every 100 ns) reads 1.1 us at slow_cold (the gain 1.61 dB low at
1 us) and 1.0 us at slow, under WAKE_NS; `signoff sim signoff/duclna.toml wake --corner C
--samples 0` took 106 and 104 s. The sleep delay was not read on the extracted core.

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

The trimmed code is the one that benches/trim_select.inc picks in high gain, in both modes: the
chip trims once, and lg changes the gain alone (benches/ac.sp reads the gain step the same way).
Each deck of the bench, in either mode, runs that search with pin_lg at 0 and then sets the
mode's pin_lg; the bench stops if its four small-signal decks disagree on the code.

| parameter | meaning | block bench and reading |
|---|---|---|
| centre_hz_code0..7, q_code0..7 (and _low) | tank centre and Q of each code | input stage (benches/fixture.inc with its port: Cb, Lg, Ls, core, load, bias, loaded by sf_buffer and the mixer loads) read at the tank outp - outn; .ac at each code, 2.0-2.9 GHz, 5 MHz steps; a second-order band-pass fitted (least squares in dB) within 100 MHz of the peak |
| peak_code0..7 (and _low) | each code's peak gain over that of the trimmed code (below) in the same mode | the same fits |
| a1 (and _low) | input stage gain, incident voltage to tank, at the trimmed code's centre | .ac of the input stage at 2.44 GHz at the trimmed code, in the mode, divided by that code's fitted band-pass in the mode at 2.44 GHz |
| a3 (and _low) | input stage cubic | two-tone transient of the input stage in the mode, 2.43 and 2.45 GHz, 5 ps steps, read over 6-56 ns (one period of the 20 MHz spacing) at the tank; each third-order product (2.41, 2.47 GHz) referred to the input through the .ac transfer at its frequency: (3/4) a3 x1^2 x2* = product / (T(f) / a1) |
| b1 | buffer gain, tank to mixer load, 2.44 GHz | sf_buffer alone with the bias block, from the tank's source resistance (half of Re Z of the high-gain tank across outp - outn at 2.44 GHz, from the input stage's .ac, a side) into the 250 fF mixer loads and the top level's 10 fF wire loads, gates at vdd like the tank's; .ac ratio of mixer to tank |
| b3 | buffer cubic | two-tone transients of the same bench, the least of eight source levels 1 dB apart (0.30-0.67 V a tone) that compresses by 1%; the products less what the linear path passes of the products already at the buffer's input |
| nf_est_db (and nf_est_low_db) | noise figure, an estimate | .noise of the input stage at the tank at the trimmed code, in the mode, referred to Vs, at 2.44 GHz: F = 1 + inoise^2 / (4 k 290 K 100 ohm). It leaves out the buffer's noise and the band's edges |

The low-gain tank's source resistance is 2-5 % under high gain's (printed as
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
2.9 near 2 % (schematic); at fast, 5.7 from 0.41 % to 5.5 % on the schematic and 7.6 from
0.15 % to 5.5 % on the extracted core, so the one retry there lands near the top of the range.
g = 4 lies between.

Sign and size of the cubics. At tt the products lag their in-phase position: the buffer's by
about 44 degrees (its distortion current charges the 250 fF load), the input stage's by 15 and
33 degrees. A real cubic fitted to the in-phase part alone gives the model's buffer 2.7 dB less
third-order product than the transistors' (doc/failures.md); each cubic takes the mean magnitude
of the two products, signed by their real part (compressive at every corner, in both modes).

## The model bench

`signoff sim signoff/duclna.toml model --corner C --samples 0` (or `make model-check CORNER=...`)
runs model/bench.py in build/signoff/duclna.sim.model/spec/model/C/. At most two ngspice runs go
at a time, whichever of the bench's threads asks. It runs:

1. in each mode, the input stage's small-signal deck (.ac at every code, the trim search in high
   gain, source impedance, .noise) and the whole circuit's .ac (as benches/ac.sp: the trim
   search in high gain, 2.40-2.48 GHz in 1 MHz steps): four decks;
2. three lanes side by side: the buffer's two-tone levels, one deck a level, searched from the
   fourth level (0.42 V a tone at the source) down while the level below still compresses 1 %,
   or up until one does (the same least level as running all eight; 2-3 decks at the four
   corners), and the input stage's two-tone runs in each mode with their retries;
3. writes duclna_model.par, then runs the model in Icarus (NOISE = 0), each mode in its own
   process, at the trimmed code:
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
gain at 2.44 GHz of the model and of the transistors in each mode, the figures above and the
trimmed code (`trim_code`), each once.

Time per corner, `taskset -c 4,5` on the 8-core machine, against the single-mode bench of
commit 5ef0ac1 (its model/ folder in a copy of the same tree) on the same cores and netlists:

| corner | extracted core, both modes (a945f8f) | extracted core, high gain only (5ef0ac1) | schematic, both modes (1847549) | schematic, high gain only (5ef0ac1) |
|---|---|---|---|---|
| tt | 109 s | 112 s | 54 s | 82 s |
| slow | 104 s | 73 s | 54 s | 66 s |
| slow_cold | 131 s | 109 s | 65 s | 89 s |
| fast | 165 s | 108 s | 74 s | 84 s |

The single-mode bench ran the buffer's eight levels in one deck beside the stage's first
two-tone run, and the stage's retries after it. On the schematic the time that the buffer's
search saves pays for the low-gain runs; on the extracted core it does not: the low-gain stage's
two-tone runs are the dearest decks there (at fast 48 s at -10.7 dBm a tone and 71 s at
-6.6 dBm, of 165 s), and with two ngspice runs at a time the bench is bound by the sum of its
decks, not by their order. The high-gain figures are the same, digit for digit, as the
single-mode bench's on both netlists.

## Results

Each column is one run of `signoff sim signoff/duclna.toml model --corner C --samples 0` on the
sources of commit a945f8f (main's redrawn core merged): lna_core as extracted
(build/extracted/lna_core_rf.spice from `make netlist`), bias, sf_buffer and decap as SPICE
netlists.

| figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| trim_code (the high-gain search, both modes) | 3 | 1 | 1 | 6 |
| gain_err_db (row model_gain, at most 1 dB) | 0.021 | 0.017 | 0.024 | 0.015 |
| gain_err_low_db (row model_gain_low, at most 1 dB) | 0.019 | 0.017 | 0.027 | 0.013 |
| gain_244_model_db, gain_244_transistor_db | 22.276, 22.276 | 20.744, 20.744 | 23.432, 23.433 | 22.576, 22.576 |
| gain_244_model_low_db, gain_244_transistor_low_db | 9.793, 9.794 | 8.367, 8.367 | 11.036, 11.036 | 10.113, 10.113 |
| p1db_dbm, p1db_low_dbm (model) | -15.23, -2.66 | -14.07, -5.73 | -16.94, -7.45 | -15.20, -2.86 |
| iip3_tone_dbm, iip3_tone_low_dbm | -26, -13 | -25, -16 | -27, -18 | -26, -13 |
| iip3_dbm (row iip3_stretch, at least -10 dBm) | -5.87 | -4.76 | -7.62 | -5.83 |
| iip3_low_dbm | 6.70 | 3.68 | 1.95 | 6.51 |
| iip3_rise_low_db (row iip3_rise_low, at least 5 dB) | 12.57 | 8.45 | 9.57 | 12.34 |
| a1, a1_low | 15.83, 3.767 | 13.66, 3.272 | 17.86, 4.276 | 16.02, 3.816 |
| a3, a3_low (1/V^2) | -249.1, -3.224 | -115.4, -7.152 | -312.0, -13.03 | -275.0, -3.870 |
| b1 | 0.8208 | 0.8022 | 0.8347 | 0.8398 |
| b3 (1/V^2) | -0.0342 | -0.0509 | -0.0570 | -0.0282 |
| q_tank, q_tank_low (trimmed code) | 7.23, 7.00 | 7.32, 7.14 | 7.86, 7.67 | 6.54, 6.33 |
| nf_est_db, nf_est_low_db (estimates from .noise) | 2.18, 6.77 | 3.17, 8.62 | 1.56, 5.63 | 1.51, 5.38 |
| stage_tone_dbm, stage_compression_pct | -19.82, 2.01 | -21.69, 1.46 | -22.12, 1.70 | -19.04, 2.55 |
| stage_tone_low_dbm, stage_compression_low_pct | -10.54, 2.68 | -12.41, 5.37 | -14.33, 4.44 | -6.58, 5.51 |
| buffer_source_ohm, buffer_source_low_ohm (a side) | 272.3, 262.4 | 274.9, 269.3 | 295.8, 288.1 | 245.2, 236.8 |
| buffer_tone_v, buffer_compression_pct | 0.397, 1.01 | 0.355, 1.27 | 0.352, 1.25 | 0.503, 1.31 |
| tune_step_min_mhz (row model_tune_step_min) | 25.91 | 25.92 | 26.06 | 25.53 |

The gain step, gain_244_transistor_db less gain_244_transistor_low_db, is 12.48 dB at tt,
12.38 at slow, 12.40 at slow_cold and 12.46 at fast. Each mode's tank centre, in MHz
(tune_mhz_code0..7, tune_mhz_low_code0..7):

| corner, mode | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, high | 2541.2 | 2507.0 | 2471.6 | 2440.7 | 2403.7 | 2375.3 | 2344.9 | 2319.0 |
| tt, low | 2550.0 | 2515.7 | 2480.1 | 2449.0 | 2411.7 | 2383.2 | 2352.6 | 2326.5 |
| slow, high | 2457.3 | 2422.8 | 2387.4 | 2356.3 | 2319.7 | 2291.2 | 2261.1 | 2235.2 |
| slow, low | 2465.0 | 2430.3 | 2394.7 | 2363.4 | 2326.6 | 2298.0 | 2267.7 | 2241.6 |
| slow_cold, high | 2460.8 | 2426.1 | 2390.5 | 2359.3 | 2322.5 | 2293.9 | 2263.6 | 2237.5 |
| slow_cold, low | 2465.6 | 2430.9 | 2395.2 | 2363.9 | 2327.0 | 2298.3 | 2267.9 | 2241.7 |
| fast, high | 2630.6 | 2597.3 | 2562.5 | 2532.2 | 2495.1 | 2467.2 | 2437.0 | 2411.4 |
| fast, low | 2640.1 | 2606.7 | 2571.6 | 2541.2 | 2503.9 | 2475.9 | 2445.4 | 2419.7 |

In low gain every code's tank lies 4-10 MHz higher (the 21 high-gain cascode fingers a side, off,
load the tank less); a single tank set for both modes would move the low-gain band's edges by as
much, hence each mode's own. The model meets model_gain and model_gain_low with a wide margin at
every corner, and iip3_rise_low by 3.4 dB or more (slow the least).

The same bench on the schematic (commit 1847549, which still gave each mode its own trim search,
on commit 5ef0ac1's cells) read gain_err_db 0.012-0.025 dB, gain_err_low_db 0.014-0.024 dB and
iip3_rise_low_db 8.23 (slow) to 12.39 dB (tt); its low-gain tanks lay 10-20 MHz above the
high-gain ones, and at tt its low-gain search chose code 5 beside high gain's 4.

## IIP3 against the transistors

`make iip3-check` runs the bench at one corner (tt unless CORNER names another), then
model/iip3_check.py on its folder: in each mode, a two-tone transient of the whole circuit (the
benches' fixture with pin_lg set, the port with two tones), at the model's tones and level of
that mode and the trimmed code, read at the mixer load over 6-56 ns with 5 ps steps; the two
modes run side by side.

| corner | IIP3 high gain, model | transistors | IIP3 low gain, model | transistors | rise, model | transistors |
|---|---|---|---|---|---|---|
| tt | -5.87 dBm | -3.77 dBm | 6.70 dBm | 7.62 dBm | 12.57 dB | 11.39 dB |
| slow | -4.76 dBm | -4.45 dBm | 3.68 dBm | 3.91 dBm | 8.45 dB | 8.36 dB |
| slow_cold | -7.62 dBm | -7.01 dBm | 1.95 dBm | 2.31 dBm | 9.57 dB | 9.31 dB |
| fast | -5.83 dBm | -2.38 dBm | 6.51 dBm | 12.88 dBm | 12.34 dB | 15.26 dB |

Each row is model/iip3_check.py run on the folder of the run in the table above (extracted core,
commit a945f8f), with SPICE_USERINIT_DIR at that run's spice folder. The model reads each
intercept low, by 0.3-3.5 dB in high gain and 0.2-6.4 dB in low gain (fast the most, where the
low-gain stage's cubic is fitted at 5.5 % compression), and its rise lies within 2.9 dB of the
transistors'. On transistors too the rise is 8.4 dB or more at every corner, against the row's
5 dB. Design review finding P3 expects the rise to stay under the step, 10 log((1 + r)/(1 + r/S)),
for a cut after M1 that leaves the input stage's intercept as it is. Here the input stage's own
products in high gain come largely with the tank's swing (at tt on the schematic, -23 dBm a
tone, 20 dB more third-order product than in low gain), which the step cuts too, so the rise
comes near the step or past it: the model reads 12.57 dB at tt against a step of 12.48 dB, and
the transistors 15.3 dB at fast against 12.46 dB.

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
  known file, 5.6 us of model time, 1.5 s. tests/test_model.py runs it at codes 3 and 6.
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
code, in both modes, take its centre from the code whose bit 2 is that code's bit 0. On copies of
the tree with the patch applied (`tar` of the tree less .git and build/signoff into a scratch
folder, `patch -p1 < tests/faults/model_centre_bit.patch`):

| run | gain_err_db, fault | gain_244_model_db, fault | gain_244_transistor_db | gain_err_low_db, fault |
|---|---|---|---|---|
| extracted, tt (code 3 tuned as code 7), a945f8f | 2.74 | 20.35 | 22.28 | 2.50 |
| extracted, slow (code 1 tuned as code 5), a945f8f | 3.30 | 18.06 | 20.74 | 3.13 |
| schematic, tt (code 4 tuned as code 0), 1847549 | 3.40 | 19.60 | 22.29 | 0.014 (its own code 5 then) |
| schematic, fast (code 7 is its own), 1847549 | 0.012 | 22.75 | 22.75 | 0.019 |

At codes whose bit 0 equals bit 2 (0, 2, 5 and 7) the fault changes nothing, so fault_model is
caught where a corner's code is 1, 3, 4 or 6. On the extracted core of a945f8f the codes are
3, 1, 1 and 6 at tt, slow, slow_cold and fast, so every corner moves; tt and slow were run with
the fault, slow_cold and fast were not. tests/test_model.py fails on the patched copy too (each
mode's gain at codes 3 and 6, and the self-checking testbench at both codes: 4 failures).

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
