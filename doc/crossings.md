# duclna at the crossings of its ranges

Besides the four sign-off corners, every bench was run once outside CI at five crossings of the
specification's ranges, on the schematic (`make crossings`, configuration
signoff/extra/crossings.toml, run on the sources of the commit that added this page). Slow and
cold is the sign-off corner slow_cold and is not repeated here.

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

Every row of the sign-off configuration that these benches feed was met at every crossing. The
table gives the main figures.

| crossing | gain min (dB) | NF max (dB) | S11 max (dB) | trim code, error (MHz) | sink headroom (V) | bias phase margin (deg) | K min, cm, k = 0.3 | power (mW) |
|---|---|---|---|---|---|---|---|---|
| fast_hot_low | 20.22 | 3.24 | -17.2 | 7, 6.4 | 0.208 | 67.8 | 34.9 | 11.0 |
| slow_mos_fast_passives | 20.21 | 3.25 | -16.1 | 7, 1.3 | 0.125 | 65.6 | 37.3 | 10.5 |
| fast_mos_slow_passives | 24.66 | 1.62 | -14.3 | 1, 1.4 | 0.369 | 72.7 | 31.3 | 14.1 |
| fs_cold_low | 23.90 | 1.58 | -18.5 | 4, 13.2 | 0.151 | 70.2 | 30.2 | 10.7 |
| sf_hot_high | 20.42 | 3.31 | -21.6 | 4, 13.9 | 0.346 | 70.6 | 38.5 | 13.8 |

Two points lie near the edges of the plan's budgets. Fast MOS with bcs passives (fast_hot_low,
slow_mos_fast_passives) needs the top trim code, 7, so little reach is left upward before
extraction adds its capacitance. The buffer's current reaches 2.46 mA a side at
fast_mos_slow_passives and 2.35 mA at sf_hot_high, over the plan's 2.3 mA; the power row holds
at tt, where the total is 12.2 mW.
