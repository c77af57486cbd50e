# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit 37e643c, on the **schematic** (the leaf netlists that `make` writes, with the estimated wire loads of netlist/dahtia.spice; no layout), one plain ngspice run per bench and setting with the kit's models of the crossing. A figure in bold misses a row of signoff/dahtia.toml that holds at every corner (named). Worst value of each run: the smallest headroom, the larger of the two delay spreads (rising and falling).

| crossing | fets | R and C | temp | vdd |
|---|---|---|---|---|
| ss_highR_hot_lowV | ss | high | 85 C | 1.62 V |
| ss_lowR_hot_lowV | ss | low | 85 C | 1.62 V |
| fs_highR_hot_lowV | fs | high | 85 C | 1.62 V |
| fs_lowR_hot_lowV | fs | low | 85 C | 1.62 V |
| sf_highR_hot_lowV | sf | high | 85 C | 1.62 V |
| sf_lowR_hot_lowV | sf | low | 85 C | 1.62 V |
| ff_highR_cold_lowV | ff | high | 0 C | 1.62 V |
| ff_lowR_cold_lowV | ff | low | 0 C | 1.62 V |

## ac

| crossing | tz_dbohm hs=1 v=1.0 | bw_mhz hs=1 v=1.0 | peaking_db hs=1 v=1.0 | tz_dbohm hs=1 v=0.1 | bw_mhz hs=1 v=0.1 | peaking_db hs=1 v=0.1 | tz_dbohm hs=0 v=1.0 | bw_mhz hs=0 v=1.0 | peaking_db hs=0 v=1.0 | tz_dbohm hs=0 v=0.1 | bw_mhz hs=0 v=0.1 | peaking_db hs=0 v=0.1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 97.84 | 15.09 | 0.4485 | 77.83 | 16.39 | 0.00092 | 83.86 | 15.12 | 0.4488 | 63.85 | 16.45 | 0.00091 |
| ss_lowR_hot_lowV | 97.33 | 12.84 | 0.4481 | 77.22 | 13.02 | 0.00155 | 83.35 | 12.86 | 0.4484 | 63.25 | 13.04 | 0.00155 |
| fs_highR_hot_lowV | 97.25 | 15.41 | 0.4577 | 77.85 | 17.03 | 0.00214 | 83.27 | 15.47 | 0.458 | 63.87 | 17.11 | 0.00214 |
| fs_lowR_hot_lowV | 96.34 | 13.29 | 0.4544 | 77.25 | 13.71 | 0.00217 | 82.35 | 13.33 | 0.4548 | 63.27 | 13.75 | 0.00218 |
| sf_highR_hot_lowV | 97.96 | 15.56 | 0.5248 | 77.98 | 16.43 | 8e-05 | 83.98 | 15.61 | 0.5252 | 64 | 16.49 | 7e-05 |
| sf_lowR_hot_lowV | 97.63 | 13.34 | 0.5305 | 77.53 | 13.26 | 0.00094 | 83.66 | 13.36 | 0.5309 | 63.56 | 13.28 | 0.00093 |
| ff_highR_cold_lowV | 98.08 | 20.01 | 0.5224 | 78.55 | 21.2 | 0.02955 | 84.1 | 20.05 | 0.5227 | 64.57 | 21.25 | 0.02916 |
| ff_lowR_cold_lowV | 98.14 | 17.89 | 0.5402 | 78.27 | 17.99 | 0.1246 | 84.16 | 17.91 | 0.5406 | 64.29 | 18.01 | 0.1243 |

## bwspread

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 | bw_ratio hs=0 | bw_min_mhz hs=0 |
|---|---|---|---|---|
| ss_highR_hot_lowV | 1.086 | 15.09 | 1.087 | 15.12 |
| ss_lowR_hot_lowV | 1.015 | 12.82 | 1.016 | 12.83 |
| fs_highR_hot_lowV | 1.105 | 15.41 | 1.106 | 15.47 |
| fs_lowR_hot_lowV | 1.033 | 13.27 | 1.033 | 13.31 |
| sf_highR_hot_lowV | 1.056 | 15.56 | 1.057 | 15.61 |
| sf_lowR_hot_lowV | 1.007 | 13.26 | 1.007 | 13.28 |
| ff_highR_cold_lowV | 1.059 | 20.01 | 1.06 | 20.05 |
| ff_lowR_cold_lowV | 1.008 | 17.85 | 1.008 | 17.87 |

## thd

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 |
|---|---|---|
| ss_highR_hot_lowV | -38.5 | 304.9 |
| ss_lowR_hot_lowV | -31.42 **(misses thd)** | 291.9 |
| fs_highR_hot_lowV | -35.97 | 307.8 |
| fs_lowR_hot_lowV | -30.8 **(misses thd)** | 300.8 |
| sf_highR_hot_lowV | -40.04 | 308.9 |
| sf_lowR_hot_lowV | -37.01 | 304.8 |
| ff_highR_cold_lowV | -41.94 | 312.3 |
| ff_lowR_cold_lowV | -40.95 | 310.2 |

## step

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | step_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | step_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 3.867 | 20.28 | 86.67 | 6.305 | 17.98 | 86.6 |
| ss_lowR_hot_lowV | 5.597 | 22.63 | 61.36 | 7.933 | 19.12 | 61.42 |
| fs_highR_hot_lowV | 5.137 | 19.87 | 86.32 | 8.215 | 17.62 | 86.26 |
| fs_lowR_hot_lowV | 5.617 | 21.68 | 63.44 | 8.239 | 18.38 | 63.49 |
| sf_highR_hot_lowV | 2.395 | 19.94 | 90.46 | 4.128 | 17.59 | 90.38 |
| sf_lowR_hot_lowV | 2.881 | 22 | 73.71 | 3.55 | 18.74 | 73.77 |
| ff_highR_cold_lowV | 4.018 | 15.81 | 93.74 | 6.805 | 13.93 | 93.7 |
| ff_lowR_cold_lowV | 2.755 | 16.78 | 92.76 | 0.6541 | 14.72 | 92.78 |

## headroom

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=1 v=0.1 | headroom_mv hs=0 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|---|---|
| ss_highR_hot_lowV | 111.9 (cci1 MXc0) | 171.8 | 111.9 (cci1 MXc0) | 111.9 (cci1 MXc0) | 111.9 (cci1 MXc0) |
| ss_lowR_hot_lowV | 101.6 (fvf M2) | 273.3 | 75.53 (fvf M2) | 100.5 (fvf M2) | 75.43 (fvf M2) |
| fs_highR_hot_lowV | 63.9 (bias M5) | 157 | 63.9 (bias M5) | 63.9 (bias M5) | 63.9 (bias M5) |
| fs_lowR_hot_lowV | 63.9 (bias M5) | 251.9 | 63.9 (bias M5) | 63.9 (bias M5) | 63.9 (bias M5) |
| sf_highR_hot_lowV | 99.53 (cci1 MRss) | 151.6 | 99.53 (cci1 MRss) | 99.53 (cci1 MRss) | 99.53 (cci1 MRss) |
| sf_lowR_hot_lowV | 99.53 (cci1 MRss) | 244.3 | 78.45 (fvf M2) | 99.53 (cci1 MRss) | 78.33 (fvf M2) |
| ff_highR_cold_lowV | 98.7 (cci1 MRss) | 21.01 | 98.7 (cci1 MRss) | 98.7 (cci1 MRss) | 98.7 (cci1 MRss) |
| ff_lowR_cold_lowV | 98.7 (cci1 MRss) | 75.33 | 98.7 (cci1 MRss) | 98.7 (cci1 MRss) | 98.7 (cci1 MRss) |

Devices under 50 mV of headroom (|VDS| - |VDSAT|, the least over the four settings, mV):

- ss_highR_hot_lowV: none
- ss_lowR_hot_lowV: none
- fs_highR_hot_lowV: none
- fs_lowR_hot_lowV: none
- sf_highR_hot_lowV: none
- sf_lowR_hot_lowV: none
- ff_highR_cold_lowV: none
- ff_lowR_cold_lowV: none

## delay

| crossing | delay_spread_ns |
|---|---|
| ss_highR_hot_lowV | 3.166 |
| ss_lowR_hot_lowV | 4.089 **(misses delay_spread_tr)** |
| fs_highR_hot_lowV | 3.026 |
| fs_lowR_hot_lowV | 3.777 |
| sf_highR_hot_lowV | 3.048 |
| sf_lowR_hot_lowV | 4.045 **(misses delay_spread_tr)** |
| ff_highR_cold_lowV | 2.371 |
| ff_lowR_cold_lowV | 2.685 |
