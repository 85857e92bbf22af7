# duclna at the crossings of its ranges

Besides the four sign-off corners, every bench was run once outside CI at five crossings of the
specification's ranges, on the extracted core with the bias, the buffer and the decoupling as
schematics (`make crossings`, configuration signoff/extra/crossings.toml, on the sources of
commit a690371). Slow and cold is the sign-off corner slow_cold and is not repeated here.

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
compression_18dbm, stress_18dbm, sink_headroom and the package rows included. The tables give
the main figures.

| crossing | tran gain (dB) | gain min (dB) | NF max (dB) | S11 max (dB) | power (mW) | compression at -18 dBm (dB) | output DC level (V) | thin-oxide stress at -18 dBm (V) |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 20.29 | 20.10 | 3.23 | -14.5 | 12.3 | 0.16 | 0.564 | 1.11 |
| slow_mos_fast_passives | 20.29 | 20.07 | 3.26 | -13.8 | 11.8 | 0.21 | 0.472 | 1.11 |
| fast_mos_slow_passives | 23.49 | 23.16 | 1.67 | -15.3 | 15.4 | 0.27 | 0.716 | 1.35 |
| fs_cold_low | 22.87 | 22.69 | 1.64 | -16.2 | 11.9 | 0.32 | 0.478 | 1.11 |
| sf_hot_high | 21.02 | 20.78 | 3.25 | -16.9 | 15.2 | 0.13 | 0.711 | 1.34 |

The trim, headroom, stability and bias figures at the same crossings are these.

| crossing | trim code, error (MHz) | range margin (MHz) | largest step (MHz) | sink headroom (V) | cascode headroom (V) | bias phase margin (deg) | K min, cm, k = 0.3 | K min, cm, package, k = 0.3 | pair current (mA) | sink current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 6, 1.2 | 26.9 | 37.4 | 0.267 | 0.276 | 69.0 | 38.8 | 6.3 | 2.743 | 2.25 |
| slow_mos_fast_passives | 6, 6.0 | 19.8 | 37.7 | 0.181 | 0.385 | 65.7 | 38.8 | 6.5 | 2.724 | 2.06 |
| fast_mos_slow_passives | 1, 13.8 | 20.9 | 36.9 | 0.438 | 0.357 | 68.8 | 38.0 | 5.6 | 2.809 | 2.33 |
| fs_cold_low | 3, 3.3 | 104.2 | 37.2 | 0.209 | 0.370 | 65.7 | 34.8 | 5.7 | 2.783 | 2.07 |
| sf_hot_high | 3, 6.7 | 108.3 | 37.4 | 0.411 | 0.370 | 69.5 | 42.6 | 7.1 | 2.762 | 2.29 |

The trim range leaves at least 19.8 MHz beyond the band centre at every crossing: fast MOS or bcs
passives need code 6, and wcs passives code 1. The pair current stays within 2.72-2.81 mA and the
sink current within 2.06-2.33 mA a side; the power row holds at tt. The whole run took 195 s on
8 cores.
