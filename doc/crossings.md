# duclna at the crossings of its ranges

Besides the four sign-off corners, every bench of signoff/duclna.toml was run once outside CI at
five crossings of the specification's ranges, on all four drawn blocks as extracted, both gain
modes (each bench reads both where it has a low-gain figure), with `make crossings`
(configuration signoff/extra/crossings.toml). The run: `taskset -c 4,5 make crossings` on commit
0728060, 1808 s on two cores beside other runs, the netlists included; its off bench ran at each
crossing's own temperature (`--at temp`). Slow and cold is the
sign-off corner slow_cold and is not repeated here.

## 1. Crossings

The crossings combine the process, supply, temperature and passive corners as follows.

| crossing | MOS | supply | temperature | resistors, cap_cmim |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| slow_mos_fast_passives | ss | 1.08 V | 105 C | bcs |
| fast_mos_slow_passives | ff | 1.32 V | -40 C | wcs |
| fs_cold_low | fs | 1.08 V | -40 C | typ |
| sf_hot_high | sf | 1.32 V | 105 C | typ |

## 2. Results

Every row of the sign-off configuration that these benches feed was met at every crossing, in both
gain modes and in power-down: 70 rows, compression_18dbm, stress_18dbm, sink_headroom, the
package rows, off_current, wake_up and bias_start_en included; no block stopped working at any
crossing. The tables give the main figures.

High gain:

| crossing | tran gain (dB) | gain min (dB) | NF max (dB) | S11 max (dB) | power (mW) | compression at -18 dBm (dB) | output DC level (V) | thin-oxide stress at -18 dBm (V) |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 20.42 | 20.23 | 3.18 | -10.7 | 12.2 | 0.23 | 0.558 | 1.11 |
| slow_mos_fast_passives | 20.39 | 20.17 | 3.21 | -10.2 | 11.8 | 0.26 | 0.466 | 1.11 |
| fast_mos_slow_passives | 23.73 | 23.50 | 1.57 | -16.3 | 15.4 | 0.41 | 0.713 | 1.35 |
| fs_cold_low | 23.05 | 22.83 | 1.57 | -13.5 | 11.9 | 0.45 | 0.475 | 1.11 |
| sf_hot_high | 21.18 | 20.91 | 3.17 | -13.1 | 15.1 | 0.18 | 0.706 | 1.35 |

The trim, headroom, stability and bias figures at the same crossings:

| crossing | trim code, error (MHz) | range margin (MHz) | largest step (MHz) | sink headroom (V) | cascode headroom (V) | bias phase margin (deg) | K min, cm, k = 0.3 | K min, cm, package, k = 0.3 | pair current (mA) | sink current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 6, 1.6 | 24.1 | 37.2 | 0.260 | 0.276 | 60.7 | 68.4 | 6.8 | 2.741 | 2.24 |
| slow_mos_fast_passives | 6, 7.2 | 18.7 | 37.4 | 0.174 | 0.386 | 56.7 | 74.3 | 7.1 | 2.725 | 2.05 |
| fast_mos_slow_passives | 1, 7.1 | 27.8 | 37.0 | 0.433 | 0.355 | 61.2 | 67.0 | 6.1 | 2.808 | 2.32 |
| fs_cold_low | 3, 8.4 | 109.3 | 37.2 | 0.204 | 0.370 | 57.0 | 63.7 | 6.0 | 2.784 | 2.06 |
| sf_hot_high | 3, 9.5 | 110.7 | 37.3 | 0.405 | 0.370 | 61.4 | 77.9 | 7.5 | 2.760 | 2.29 |

Low gain and power-down (the off current at the crossing's own temperature, the chip's Iref
excluded; wake-up to within 1 dB of the gain after en rises):

| crossing | gain step, least to most (dB) | S11 max (dB) | trim error (MHz) | range margin (MHz) | K min, cm | IIP3 rise, model (dB) | off current (uA), at its temperature | wake-up (us) | pair current after en (mA) |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 12.44-12.60 | -10.0 | 11.4 | 14.6 | 1470 | 9.7 | 0.795 (105 C) | 0.6 | 2.850 |
| slow_mos_fast_passives | 12.43-12.55 | -9.8 | 11.5 | 11.5 | 1506 | 7.1 | 0.064 (105 C) | 0.7 | 2.832 |
| fast_mos_slow_passives | 12.43-12.59 | -16.0 | 1.0 | 34.0 | 1405 | 12.9 | 0.0105 (-40 C) | 0.8 | 2.884 |
| fs_cold_low | 12.46-12.56 | -13.0 | 14.0 | 109.2 | 1302 | 11.5 | 0.00286 (-40 C) | 0.8 | 2.858 |
| sf_hot_high | 12.46-12.61 | -12.5 | 17.9 | 105.8 | 1626 | 12.8 | 0.293 (105 C) | 0.7 | 2.869 |

The trim range leaves at least 18.7 MHz beyond the band centre in high gain and 11.5 MHz in low
gain at every crossing: fast MOS or bcs passives need code 6, wcs passives code 1. The least S11
margin is in low gain at slow_mos_fast_passives, -9.8 dB against the row's -8 dB: S11 is worst in
both modes at the two crossings with bcs passives at 105 C. The pair current stays
within 2.72-2.81 mA and the sink current within 2.05-2.32 mA a side. The off current is largest at
fast_hot_low, 0.80 uA (bias 0.27, buffer 0.27, the load's centre tap 0.16 uA), under the 0.92 uA
that the sign-off corner fast reads at 105 C and 1.32 V. The sink headroom is least at
slow_mos_fast_passives, 0.174 V against the row's 0.1 V.
