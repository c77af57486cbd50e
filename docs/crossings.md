# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit ec0c0c7 with uncommitted changes, on the **schematic** (the leaf netlists that `make` writes, with the estimated wire loads of netlist/dahtia.spice; no layout), one plain ngspice run per bench and setting with the kit's models of the crossing. A figure in bold misses a row of signoff/dahtia.toml that holds at every corner (named). Worst value of each run: the smallest headroom, the larger of the two delay spreads (rising and falling).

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
| ss_highR_hot_lowV | 97.84 | 18.3 | 0.4535 | 77.84 | 16.22 | 0.1489 | 83.86 | 18.29 | 0.4537 | 63.86 | 16.21 | 0.148 |
| ss_lowR_hot_lowV | 97.36 | 14.92 | 0.4516 | 77.27 | 13.4 | 0.1416 | 83.38 | 14.91 | 0.4517 | 63.29 | 13.39 | 0.1408 |
| fs_highR_hot_lowV | 97.19 | 18.67 | 0.466 | 77.81 | 16.48 | 0.1544 | 83.2 | 18.68 | 0.4663 | 63.83 | 16.48 | 0.1537 |
| fs_lowR_hot_lowV | 96.3 | 15.51 | 0.4659 | 77.23 | 13.82 | 0.1499 | 82.32 | 15.51 | 0.4662 | 63.25 | 13.82 | 0.1492 |
| sf_highR_hot_lowV | 97.96 | 18.87 | 0.5281 | 77.99 | 16.63 | 0.192 | 83.98 | 18.87 | 0.5284 | 64.01 | 16.64 | 0.1914 |
| sf_lowR_hot_lowV | 97.65 | 15.52 | 0.5309 | 77.56 | 13.84 | 0.1913 | 83.67 | 15.51 | 0.5312 | 63.59 | 13.84 | 0.1907 |
| ff_highR_cold_lowV | 98.09 | 24.52 | 0.5165 | 78.56 | 20.84 | 0.2947 | 84.11 | 24.49 | 0.5168 | 64.59 | 20.83 | 0.2943 |
| ff_lowR_cold_lowV | 98.14 | 21.2 | 0.5312 | 78.29 | 18.19 | 0.3018 | 84.16 | 21.17 | 0.5314 | 64.31 | 18.18 | 0.3014 |

## bwspread

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 | bw_ratio hs=0 | bw_min_mhz hs=0 |
|---|---|---|---|---|
| ss_highR_hot_lowV | 1.129 | 16.22 | 1.128 | 16.21 |
| ss_lowR_hot_lowV | 1.114 | 13.4 | 1.114 | 13.39 |
| fs_highR_hot_lowV | 1.133 | 16.48 | 1.133 | 16.48 |
| fs_lowR_hot_lowV | 1.122 | 13.82 | 1.122 | 13.82 |
| sf_highR_hot_lowV | 1.134 | 16.63 | 1.134 | 16.64 |
| sf_lowR_hot_lowV | 1.121 | 13.84 | 1.121 | 13.84 |
| ff_highR_cold_lowV | 1.176 | 20.84 | 1.176 | 20.83 |
| ff_lowR_cold_lowV | 1.165 | 18.19 | 1.165 | 18.18 |

## thd

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 |
|---|---|---|
| ss_highR_hot_lowV | -38.83 | 305.3 |
| ss_lowR_hot_lowV | -32.19 **(misses thd)** | 293.7 |
| fs_highR_hot_lowV | -36.26 | 309 |
| fs_lowR_hot_lowV | -31.42 **(misses thd)** | 303.4 |
| sf_highR_hot_lowV | -40.35 | 309 |
| sf_lowR_hot_lowV | -37.44 | 305 |
| ff_highR_cold_lowV | -42.06 | 311.7 |
| ff_lowR_cold_lowV | -41.33 | 309.9 |

## step

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | step_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | step_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 2.638 | 26.59 | 89.12 | 1.359 | 24.19 | 89.04 |
| ss_lowR_hot_lowV | 3.662 | 28.29 | 63.76 | 0.5953 | 24.97 | 63.83 |
| fs_highR_hot_lowV | 2.775 | 25.98 | 88.71 | 1.208 | 23.6 | 88.63 |
| fs_lowR_hot_lowV | 3.883 | 27.37 | 65.3 | 0.7374 | 24.14 | 65.35 |
| sf_highR_hot_lowV | 3.28 | 25.81 | 92.63 | 1.895 | 23.39 | 92.54 |
| sf_lowR_hot_lowV | 3.992 | 27.13 | 75.84 | 0.9493 | 24.08 | 75.91 |
| ff_highR_cold_lowV | 3.21 | 19.27 | 95.85 | 1.968 | 17.39 | 95.8 |
| ff_lowR_cold_lowV | 3.211 | 20.61 | 94.72 | 0.9201 | 18.62 | 94.74 |

## headroom

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=1 v=0.1 | headroom_mv hs=0 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|---|---|
| ss_highR_hot_lowV | 111.4 (cci1 MXc0) | 187.5 | 111.4 (cci1 MXc0) | 111.4 (cci1 MXc0) | 111.4 (cci1 MXc0) |
| ss_lowR_hot_lowV | 102.4 (fvf M2) | 296.5 | 76.15 (fvf M2) | 101.1 (fvf M2) | 76.02 (fvf M2) |
| fs_highR_hot_lowV | 63.9 (bias M5) | 175.4 | 63.9 (bias M5) | 63.9 (bias M5) | 63.9 (bias M5) |
| fs_lowR_hot_lowV | 60.1 (cci2r Mpz) | 278.8 | 63.9 (bias M5) | 59.58 (cci2r Mpz) | 63.9 (bias M5) |
| sf_highR_hot_lowV | 99.86 (cci1 MRss) | 170.3 | 99.86 (cci1 MRss) | 99.86 (cci1 MRss) | 99.86 (cci1 MRss) |
| sf_lowR_hot_lowV | 99.86 (cci1 MRss) | 271.7 | 79.37 (fvf M2) | 99.86 (cci1 MRss) | 79.22 (fvf M2) |
| ff_highR_cold_lowV | 93.09 (cci2 Mot) | 32.48 | 98.97 (cci1 MRss) | 93.09 (cci2 Mot) | 98.97 (cci1 MRss) |
| ff_lowR_cold_lowV | 93.58 (cci2 Mot) | 91.06 | 98.97 (cci1 MRss) | 93.58 (cci2 Mot) | 98.97 (cci1 MRss) |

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
| ss_highR_hot_lowV | 8.801 **(misses delay_spread_tr)** |
| ss_lowR_hot_lowV | 9.237 **(misses delay_spread_tr)** |
| fs_highR_hot_lowV | 8.581 **(misses delay_spread_tr)** |
| fs_lowR_hot_lowV | 9.255 **(misses delay_spread_tr)** |
| sf_highR_hot_lowV | 8.616 **(misses delay_spread_tr)** |
| sf_lowR_hot_lowV | 8.766 **(misses delay_spread_tr)** |
| ff_highR_cold_lowV | 5.881 **(misses delay_spread_tr)** |
| ff_lowR_cold_lowV | 6.361 **(misses delay_spread_tr)** |
