# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit 65bd63f, on the **schematic** (the leaf netlists that `make` writes, with the estimated wire loads of netlist/dahtia.spice; no layout), one plain ngspice run per bench and setting with the kit's models of the crossing. A figure in bold misses a row of signoff/dahtia.toml that holds at every corner (named). Worst value of each run: the smallest headroom, the larger of the two delay spreads (rising and falling).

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
| ss_highR_hot_lowV | 97.84 | 14.88 | 0.447 | 77.83 | 16.66 | 0.00092 | 83.86 | 14.91 | 0.4473 | 63.85 | 16.72 | 0.00091 |
| ss_lowR_hot_lowV | 97.33 | 12.66 | 0.4461 | 77.22 | 13.05 | 0.00155 | 83.35 | 12.67 | 0.4464 | 63.25 | 13.07 | 0.00155 |
| fs_highR_hot_lowV | 97.25 | 15.21 | 0.4563 | 77.85 | 17.37 | 0.00214 | 83.27 | 15.26 | 0.4567 | 63.87 | 17.45 | 0.00214 |
| fs_lowR_hot_lowV | 96.34 | 13.11 | 0.4526 | 77.25 | 13.79 | 0.00217 | 82.35 | 13.14 | 0.453 | 63.27 | 13.84 | 0.00218 |
| sf_highR_hot_lowV | 97.96 | 15.35 | 0.5233 | 77.98 | 16.68 | 8e-05 | 83.98 | 15.39 | 0.5236 | 64 | 16.75 | 7e-05 |
| sf_lowR_hot_lowV | 97.63 | 13.15 | 0.5284 | 77.53 | 13.28 | 0.00094 | 83.66 | 13.17 | 0.5287 | 63.56 | 13.3 | 0.00093 |
| ff_highR_cold_lowV | 98.08 | 19.77 | 0.5215 | 78.55 | 21.5 | 0.01799 | 84.1 | 19.81 | 0.5218 | 64.57 | 21.55 | 0.01761 |
| ff_lowR_cold_lowV | 98.14 | 17.67 | 0.5389 | 78.27 | 18.04 | 0.1138 | 84.16 | 17.69 | 0.5392 | 64.29 | 18.07 | 0.1135 |

## bwspread

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 | bw_ratio hs=0 | bw_min_mhz hs=0 |
|---|---|---|---|---|
| ss_highR_hot_lowV | 1.12 | 14.88 | 1.122 | 14.91 |
| ss_lowR_hot_lowV | 1.033 | 12.64 | 1.033 | 12.66 |
| fs_highR_hot_lowV | 1.142 | 15.21 | 1.144 | 15.26 |
| fs_lowR_hot_lowV | 1.053 | 13.1 | 1.054 | 13.13 |
| sf_highR_hot_lowV | 1.087 | 15.35 | 1.088 | 15.39 |
| sf_lowR_hot_lowV | 1.012 | 13.12 | 1.012 | 13.14 |
| ff_highR_cold_lowV | 1.087 | 19.77 | 1.088 | 19.81 |
| ff_lowR_cold_lowV | 1.022 | 17.65 | 1.022 | 17.67 |

## thd

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 |
|---|---|---|
| ss_highR_hot_lowV | -38.5 | 304.9 |
| ss_lowR_hot_lowV | -31.42 **(misses thd)** | 291.8 |
| fs_highR_hot_lowV | -35.98 | 307.7 |
| fs_lowR_hot_lowV | -30.8 **(misses thd)** | 300.8 |
| sf_highR_hot_lowV | -40.04 | 308.9 |
| sf_lowR_hot_lowV | -37.01 | 304.7 |
| ff_highR_cold_lowV | -41.95 | 312.3 |
| ff_lowR_cold_lowV | -40.96 | 310.2 |

## step

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | step_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | step_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 4.475 | 20.15 | 86.68 | 7.207 | 17.87 | 86.61 |
| ss_lowR_hot_lowV | 6.46 | 22.46 | 61.37 | 9.022 | 18.96 | 61.42 |
| fs_highR_hot_lowV | 5.88 | 19.74 | 86.33 | 9.249 | 17.51 | 86.27 |
| fs_lowR_hot_lowV | 6.481 | 21.51 | 63.45 | 9.341 | 18.23 | 63.49 |
| sf_highR_hot_lowV | 2.74 | 19.81 | 90.48 | 4.8 | 17.48 | 90.39 |
| sf_lowR_hot_lowV | 3 | 21.86 | 73.72 | 4.204 | 18.61 | 73.78 |
| ff_highR_cold_lowV | 4.249 | 15.73 | 93.74 | 7.282 | 13.86 | 93.7 |
| ff_lowR_cold_lowV | 2.63 | 16.71 | 92.76 | 0.6179 | 14.66 | 92.78 |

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
| ss_highR_hot_lowV | 3.054 |
| ss_lowR_hot_lowV | 3.949 |
| fs_highR_hot_lowV | 2.921 |
| fs_lowR_hot_lowV | 3.644 |
| sf_highR_hot_lowV | 2.954 |
| sf_lowR_hot_lowV | 3.925 |
| ff_highR_cold_lowV | 2.308 |
| ff_lowR_cold_lowV | 2.627 |
