# duclna at the crossings of its ranges

Besides the four sign-off corners, every bench was run once outside CI at five crossings of the
specification's ranges, on the extracted core with the bias, the buffer and the decoupling as
schematics (`make crossings`, configuration signoff/extra/crossings.toml, on the sources of
commit 96837dc). Slow and cold is the sign-off corner slow_cold and is not repeated here.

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

Every row of the sign-off configuration that these benches feed was met at every crossing,
compression_18dbm, sink_headroom and the package rows included. The tables give the main figures.

| crossing | tran gain (dB) | gain min (dB) | NF max (dB) | S11 max (dB) | power (mW) | compression at -18 dBm (dB) | output DC level (V) |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 20.23 | 20.07 | 3.24 | -14.5 | 11.0 | 0.15 | 0.564 |
| slow_mos_fast_passives | 20.28 | 20.08 | 3.26 | -13.8 | 10.5 | 0.21 | 0.475 |
| fast_mos_slow_passives | 23.26 | 23.09 | 1.68 | -15.1 | 14.0 | 0.23 | 0.713 |
| fs_cold_low | 22.78 | 22.66 | 1.64 | -16.1 | 10.7 | 0.31 | 0.479 |
| sf_hot_high | 20.90 | 20.71 | 3.26 | -16.8 | 13.8 | 0.12 | 0.708 |

The trim, headroom and stability figures at the same crossings are these.

| crossing | trim code, error (MHz) | range margin (MHz) | largest step (MHz) | sink headroom (V) | cascode headroom (V) | bias phase margin (deg) | K min, cm, k = 0.3 | K min, cm, package, k = 0.3 |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 6, 1.1 | 26.9 | 37.6 | 0.268 | 0.276 | 68.0 | 42.8 | 6.8 |
| slow_mos_fast_passives | 6, 6.0 | 20.0 | 37.8 | 0.187 | 0.385 | 65.9 | 42.2 | 7.3 |
| fast_mos_slow_passives | 1, 12.8 | 22.2 | 37.1 | 0.435 | 0.358 | 72.7 | 43.1 | 5.9 |
| fs_cold_low | 3, 3.8 | 105.1 | 37.4 | 0.211 | 0.371 | 70.2 | 38.4 | 6.0 |
| sf_hot_high | 3, 7.4 | 109.6 | 37.5 | 0.408 | 0.370 | 70.7 | 47.2 | 7.6 |

The trim range leaves at least 20.0 MHz beyond the band centre at every crossing: fast MOS or bcs
passives need code 6, and wcs passives code 1. The buffer's current reaches 2.42 mA a side at
fast_mos_slow_passives and 2.36 mA at sf_hot_high, over its 2.3 mA budget; the power row holds at
tt. The whole run took 160 s on 8 cores.
