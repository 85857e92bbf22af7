# duclna at the crossings of its ranges

Besides the four sign-off corners, every bench of signoff/duclna.toml was run once outside CI at
five crossings of the specification's ranges, on all four drawn blocks as extracted, both gain
modes (each bench reads both where it has a low-gain figure), with `make crossings`
(configuration signoff/extra/crossings.toml). The run: `taskset -c 6,7 make crossings` on the
sources of commit 496bbaa with the crossings target of 295214f, about 27 minutes on two cores
beside other runs; its off bench ran at each crossing's own temperature (`--at temp`), after the
fixture change of 575175a, which moves no off figure (issue 21, section 4). Slow and cold is the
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
| fast_hot_low | 19.92 | 19.71 | 3.27 | -14.7 | 12.2 | 0.20 | 0.558 | 1.11 |
| slow_mos_fast_passives | 19.94 | 19.77 | 3.30 | -14.0 | 11.8 | 0.23 | 0.466 | 1.11 |
| fast_mos_slow_passives | 23.10 | 22.83 | 1.69 | -15.3 | 15.4 | 0.32 | 0.713 | 1.35 |
| fs_cold_low | 22.50 | 22.34 | 1.66 | -16.4 | 11.9 | 0.36 | 0.475 | 1.11 |
| sf_hot_high | 20.64 | 20.43 | 3.29 | -17.1 | 15.1 | 0.15 | 0.706 | 1.34 |

The trim, headroom, stability and bias figures at the same crossings:

| crossing | trim code, error (MHz) | range margin (MHz) | largest step (MHz) | sink headroom (V) | cascode headroom (V) | bias phase margin (deg) | K min, cm, k = 0.3 | K min, cm, package, k = 0.3 | pair current (mA) | sink current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 6, 4.9 | 30.5 | 37.2 | 0.265 | 0.281 | 60.2 | 63.7 | 6.9 | 2.741 | 2.24 |
| slow_mos_fast_passives | 6, 1.1 | 24.6 | 37.4 | 0.178 | 0.390 | 56.2 | 69.4 | 7.2 | 2.725 | 2.05 |
| fast_mos_slow_passives | 1, 11.2 | 23.7 | 37.0 | 0.440 | 0.363 | 60.4 | 60.6 | 6.1 | 2.808 | 2.32 |
| fs_cold_low | 3, 3.2 | 104.0 | 37.2 | 0.210 | 0.376 | 56.3 | 58.1 | 6.0 | 2.784 | 2.06 |
| sf_hot_high | 3, 4.4 | 105.6 | 37.3 | 0.410 | 0.375 | 60.9 | 72.1 | 7.6 | 2.760 | 2.29 |

Low gain and power-down (the off current at the crossing's own temperature, the chip's Iref
excluded; wake-up to within 1 dB of the gain after en rises):

| crossing | gain step, least to most (dB) | S11 max (dB) | trim error (MHz) | range margin (MHz) | K min, cm | IIP3 rise, model (dB) | off current (uA), at its temperature | wake-up (us) | pair current after en (mA) |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 12.34-12.53 | -13.6 | 6.4 | 19.5 | 1335 | 9.7 | 0.795 (105 C) | 0.6 | 2.850 |
| slow_mos_fast_passives | 12.35-12.49 | -13.1 | 9.6 | 16.3 | 1371 | 7.1 | 0.0639 (105 C) | 0.7 | 2.832 |
| fast_mos_slow_passives | 12.34-12.52 | -15.8 | 4.2 | 30.8 | 1246 | 12.9 | 0.0105 (-40 C) | 0.8 | 2.884 |
| fs_cold_low | 12.37-12.50 | -16.3 | 9.9 | 111.1 | 1162 | 11.1 | 0.00292 (-40 C) | 0.8 | 2.858 |
| sf_hot_high | 12.37-12.55 | -16.3 | 13.9 | 109.4 | 1469 | 12.7 | 0.293 (105 C) | 0.7 | 2.869 |

The trim range leaves at least 23.7 MHz beyond the band centre in high gain and 16.3 MHz in low
gain at every crossing: fast MOS or bcs passives need code 6, wcs passives code 1. The pair
current stays within 2.72-2.81 mA and the sink current within 2.05-2.32 mA a side. The off current
is largest at fast_hot_low, 0.80 uA (bias 0.27, buffer 0.27, the load's centre tap 0.16 uA), under
the 0.92 uA that the sign-off corner fast reads at 105 C and 1.32 V. The sink headroom is least at
slow_mos_fast_passives, 0.178 V against the row's 0.1 V.
