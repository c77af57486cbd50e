# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit b7e34cc, on the **schematic** (the leaf netlists that `make` writes, with the estimated wire loads of netlist/dahtia.spice; no layout), one plain ngspice run per bench and setting with the kit's models of the crossing. A figure in bold misses a row of signoff/dahtia.toml that holds at every corner (named). Worst value of each run: the smallest headroom, the larger of the two delay spreads (rising and falling).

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
| ss_highR_hot_lowV | 97.85 | 16.56 | 0.4299 | 77.84 | 18.26 | 0.00094 | 83.87 | 16.55 | 0.4302 | 63.86 | 18.25 | 0.00094 |
| ss_lowR_hot_lowV | 97.34 | 13.96 | 0.4233 | 77.23 | 14.32 | 0.00158 | 83.36 | 13.95 | 0.4235 | 63.26 | 14.31 | 0.00158 |
| fs_highR_hot_lowV | 97.26 | 16.99 | 0.4383 | 77.86 | 19.02 | 0.00216 | 83.28 | 17 | 0.4386 | 63.89 | 19.04 | 0.00217 |
| fs_lowR_hot_lowV | 96.35 | 14.51 | 0.429 | 77.26 | 15.16 | 0.0022 | 82.36 | 14.52 | 0.4294 | 63.28 | 15.17 | 0.0022 |
| sf_highR_hot_lowV | 97.97 | 17.1 | 0.505 | 77.99 | 18.32 | 9e-05 | 83.99 | 17.1 | 0.5053 | 64.01 | 18.33 | 0.0001 |
| sf_lowR_hot_lowV | 97.65 | 14.52 | 0.504 | 77.55 | 14.6 | 0.00095 | 83.67 | 14.52 | 0.5042 | 63.57 | 14.6 | 0.00095 |
| ff_highR_cold_lowV | 98.09 | 22.31 | 0.505 | 78.57 | 23.88 | 0.01142 | 84.11 | 22.3 | 0.5053 | 64.59 | 23.87 | 0.01086 |
| ff_lowR_cold_lowV | 98.15 | 19.8 | 0.5164 | 78.28 | 20.09 | 0.1004 | 84.18 | 19.78 | 0.5167 | 64.3 | 20.08 | 0.09999 |

## bwspread

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 | bw_ratio hs=0 | bw_min_mhz hs=0 |
|---|---|---|---|---|
| ss_highR_hot_lowV | 1.102 | 16.56 | 1.102 | 16.55 |
| ss_lowR_hot_lowV | 1.028 | 13.93 | 1.028 | 13.92 |
| fs_highR_hot_lowV | 1.12 | 16.99 | 1.12 | 17 |
| fs_lowR_hot_lowV | 1.046 | 14.49 | 1.047 | 14.49 |
| sf_highR_hot_lowV | 1.072 | 17.1 | 1.072 | 17.1 |
| sf_lowR_hot_lowV | 1.009 | 14.48 | 1.009 | 14.48 |
| ff_highR_cold_lowV | 1.07 | 22.31 | 1.07 | 22.3 |
| ff_lowR_cold_lowV | 1.017 | 19.76 | 1.017 | 19.74 |

## thd

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 |
|---|---|---|
| ss_highR_hot_lowV | -38.63 | 304.3 |
| ss_lowR_hot_lowV | -31.44 **(misses thd)** | 291 |
| fs_highR_hot_lowV | -36.06 | 307.1 |
| fs_lowR_hot_lowV | -30.82 **(misses thd)** | 299.9 |
| sf_highR_hot_lowV | -40.23 | 308.2 |
| sf_lowR_hot_lowV | -37.12 | 303.8 |
| ff_highR_cold_lowV | -42.16 | 311.6 |
| ff_lowR_cold_lowV | -41.16 | 309.4 |

## step

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | step_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | step_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 4.775 | 19.51 | 86.61 | 6.51 | 17.44 | 86.55 |
| ss_lowR_hot_lowV | 6.448 | 21.63 | 61.29 | 8.115 | 18.56 | 61.35 |
| fs_highR_hot_lowV | 6.184 | 19.12 | 86.27 | 8.428 | 17.09 | 86.2 |
| fs_lowR_hot_lowV | 6.536 | 20.75 | 63.36 | 8.422 | 17.86 | 63.41 |
| sf_highR_hot_lowV | 3.177 | 19.16 | 90.43 | 4.319 | 17.04 | 90.34 |
| sf_lowR_hot_lowV | 3.161 | 21.07 | 73.63 | 3.687 | 18.21 | 73.7 |
| ff_highR_cold_lowV | 5.037 | 15.15 | 93.71 | 7.081 | 13.47 | 93.66 |
| ff_lowR_cold_lowV | 2.646 | 16.05 | 92.73 | 0.5909 | 14.23 | 92.74 |

## headroom

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=1 v=0.1 | headroom_mv hs=0 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|---|---|
| ss_highR_hot_lowV | 111.4 (cci1 MXc0) | 172.1 | 111.4 (cci1 MXc0) | 111.4 (cci1 MXc0) | 111.4 (cci1 MXc0) |
| ss_lowR_hot_lowV | 101.9 (fvf M2) | 273.7 | 75.56 (fvf M2) | 100.6 (fvf M2) | 75.43 (fvf M2) |
| fs_highR_hot_lowV | 63.9 (bias M5) | 157.3 | 63.9 (bias M5) | 63.9 (bias M5) | 63.9 (bias M5) |
| fs_lowR_hot_lowV | 63.9 (bias M5) | 252.3 | 63.9 (bias M5) | 63.9 (bias M5) | 63.9 (bias M5) |
| sf_highR_hot_lowV | 99.86 (cci1 MRss) | 151.9 | 99.86 (cci1 MRss) | 99.86 (cci1 MRss) | 99.86 (cci1 MRss) |
| sf_lowR_hot_lowV | 99.86 (cci1 MRss) | 244.8 | 78.48 (fvf M2) | 99.86 (cci1 MRss) | 78.33 (fvf M2) |
| ff_highR_cold_lowV | 98.97 (cci1 MRss) | 21.26 | 98.97 (cci1 MRss) | 98.97 (cci1 MRss) | 98.97 (cci1 MRss) |
| ff_lowR_cold_lowV | 98.97 (cci1 MRss) | 75.68 | 98.97 (cci1 MRss) | 98.97 (cci1 MRss) | 98.97 (cci1 MRss) |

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
| ss_highR_hot_lowV | 2.957 |
| ss_lowR_hot_lowV | 3.72 |
| fs_highR_hot_lowV | 2.833 |
| fs_lowR_hot_lowV | 3.443 |
| sf_highR_hot_lowV | 2.957 |
| sf_lowR_hot_lowV | 3.775 |
| ff_highR_cold_lowV | 2.286 |
| ff_lowR_cold_lowV | 2.505 |
