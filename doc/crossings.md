# duclna at the crossings of its ranges

Besides the four sign-off corners, every bench was run once outside CI at five crossings of the
specification's ranges, on the extracted core with the bias and the buffer as schematics
(`make crossings`, configuration signoff/extra/crossings.toml, on the sources of commit e69d3f3).
Slow and cold is the sign-off corner slow_cold and is not repeated here.

## 1. Crossings

The crossings combine the process, supply, temperature and passive corners as follows.

| crossing | MOS | supply | temperature | rppd, cap_cmim |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 105 C | bcs |
| slow_mos_fast_passives | ss | 1.08 V | 105 C | bcs |
| fast_mos_slow_passives | ff | 1.32 V | -40 C | wcs |
| fs_cold_low | fs | 1.08 V | -40 C | typ |
| sf_hot_high | sf | 1.32 V | 105 C | typ |

## 2. Results

Every row of the sign-off configuration that these benches feed was met at every crossing, the
sink headroom included. The tables give the main figures.

| crossing | tran gain (dB) | gain min (dB) | NF max (dB) | S11 max (dB) | power (mW) |
|---|---|---|---|---|---|
| fast_hot_low | 20.20 | 20.00 | 3.25 | -14.4 | 11.0 |
| slow_mos_fast_passives | 20.13 | 19.90 | 3.28 | -13.7 | 10.5 |
| fast_mos_slow_passives | 24.67 | 24.30 | 1.62 | -14.6 | 14.1 |
| fs_cold_low | 24.37 | 24.07 | 1.57 | -15.8 | 10.7 |
| sf_hot_high | 20.69 | 20.52 | 3.29 | -16.7 | 13.8 |

The trim, headroom and stability figures at the same crossings are these.

| crossing | trim code, error (MHz) | range margin (MHz) | largest step (MHz) | sink headroom (V) | cascode headroom (V) | bias phase margin (deg) | K min, cm, k = 0.3 |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 6, 4.6 | 21.1 | 37.5 | 0.210 | 0.265 | 68.0 | 21.2 |
| slow_mos_fast_passives | 6, 9.0 | 16.7 | 37.6 | 0.127 | 0.373 | 65.9 | 21.7 |
| fast_mos_slow_passives | 1, 14.4 | 20.5 | 36.9 | 0.371 | 0.322 | 72.7 | 16.6 |
| fs_cold_low | 3, 7.0 | 109.0 | 37.5 | 0.150 | 0.331 | 70.2 | 16.5 |
| sf_hot_high | 3, 5.6 | 106.4 | 37.1 | 0.346 | 0.361 | 70.7 | 22.3 |

The trim range leaves at least 16.7 MHz beyond the band centre at every crossing: fast MOS or bcs
passives need code 6, and wcs passives code 1. The buffer's current reaches 2.46 mA a side at
fast_mos_slow_passives and 2.35 mA at sf_hot_high, over its 2.3 mA budget; the power row holds at
tt.
