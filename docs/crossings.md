# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit ca71507 with uncommitted changes, on the **schematic** (the leaf netlists that `make` writes, with the estimated wire loads of netlist/dahtia.spice; no layout), one plain ngspice run per bench and setting with the kit's models of the crossing. A figure in bold misses a row of signoff/dahtia.toml that holds at every corner (named). Worst value of each run: the smallest headroom, the larger of the two delay spreads (rising and falling).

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
| ss_highR_hot_lowV | 96.53 | 15.96 | 0.442 | 76.54 | 14.13 | 0.1342 | 82.56 | 15.96 | 0.4421 | 62.56 | 14.12 | 0.1342 |
| ss_lowR_hot_lowV | 96.1 | 13.6 | 0.4397 | 75.99 | 12.25 | 0.1256 | 82.12 | 13.59 | 0.4398 | 62.02 | 12.24 | 0.1255 |
| fs_highR_hot_lowV | 95.85 | 16.1 | 0.4576 | 76.5 | 14.26 | 0.1416 | 81.87 | 16.11 | 0.4578 | 62.52 | 14.26 | 0.1417 |
| fs_lowR_hot_lowV | 95.06 | 14.02 | 0.4573 | 75.98 | 12.56 | 0.1343 | 81.08 | 14.02 | 0.4576 | 62 | 12.57 | 0.1343 |
| sf_highR_hot_lowV | 96.67 | 16.37 | 0.514 | 76.7 | 14.41 | 0.1751 | 82.69 | 16.37 | 0.5142 | 62.72 | 14.42 | 0.1751 |
| sf_lowR_hot_lowV | 96.4 | 14.12 | 0.5162 | 76.3 | 12.63 | 0.173 | 82.42 | 14.12 | 0.5164 | 62.33 | 12.63 | 0.173 |
| ff_highR_cold_lowV | 96.94 | 20.6 | 0.5052 | 77.42 | 17.76 | 0.2816 | 82.96 | 20.59 | 0.5055 | 63.44 | 17.76 | 0.2817 |
| ff_lowR_cold_lowV | 97.04 | 18.73 | 0.5173 | 77.17 | 16.25 | 0.2855 | 83.06 | 18.71 | 0.5175 | 63.19 | 16.24 | 0.2856 |

## bwspread

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 | bw_ratio hs=0 | bw_min_mhz hs=0 |
|---|---|---|---|---|
| ss_highR_hot_lowV | 1.13 | 14.13 | 1.13 | 14.12 |
| ss_lowR_hot_lowV | 1.11 | 12.25 | 1.11 | 12.24 |
| fs_highR_hot_lowV | 1.129 | 14.26 | 1.129 | 14.26 |
| fs_lowR_hot_lowV | 1.116 | 12.56 | 1.116 | 12.57 |
| sf_highR_hot_lowV | 1.136 | 14.41 | 1.136 | 14.42 |
| sf_lowR_hot_lowV | 1.117 | 12.63 | 1.117 | 12.63 |
| ff_highR_cold_lowV | 1.16 | 17.76 | 1.159 | 17.76 |
| ff_lowR_cold_lowV | 1.153 | 16.25 | 1.152 | 16.24 |

## thd

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 |
|---|---|---|
| ss_highR_hot_lowV | -30.39 **(misses thd)** | 292.3 |
| ss_lowR_hot_lowV | -28.94 **(misses thd)** | 286.4 |
| fs_highR_hot_lowV | -23.55 **(misses thd)** | 274.7 |
| fs_lowR_hot_lowV | -25.05 **(misses thd)** | 285 |
| sf_highR_hot_lowV | -32.32 **(misses thd)** | 298.6 |
| sf_lowR_hot_lowV | -33.97 **(misses thd)** | 300.5 |
| ff_highR_cold_lowV | -31.42 **(misses thd)** | 298.9 |
| ff_lowR_cold_lowV | -35.91 | 305.2 |

## step

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | step_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | step_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 2.313 | 25.28 | 85.84 | 0.4389 | 22.81 | 85.81 |
| ss_lowR_hot_lowV | 3.249 | 27.29 | 59.39 | 0.1804 | 23.66 | 59.45 |
| fs_highR_hot_lowV | 2.599 | 24.75 | 85.27 | 0.6106 | 22.3 | 85.23 |
| fs_lowR_hot_lowV | 3.568 | 26.44 | 61.12 | 0.3048 | 22.91 | 61.17 |
| sf_highR_hot_lowV | 2.914 | 24.75 | 91.09 | 0.7527 | 22.24 | 91.03 |
| sf_lowR_hot_lowV | 3.652 | 26.09 | 71.06 | 0.474 | 22.74 | 71.14 |
| ff_highR_cold_lowV | 2.975 | 18.65 | 95.33 | 0.8775 | 16.67 | 95.31 |
| ff_lowR_cold_lowV | 2.894 | 20.16 | 93.98 | 0.4936 | 18.09 | 94.02 |

## headroom

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=1 v=0.1 | headroom_mv hs=0 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|---|---|
| ss_highR_hot_lowV | 101.5 (fvf M2) | 186.1 | 78.32 (fvf M2) | 100.3 (fvf M2) | 78.19 (fvf M2) |
| ss_lowR_hot_lowV | 23.57 **(misses headroom)** (fvf M2) | 293.9 | -1.279 **(misses headroom)** (fvf M2) | 22.37 **(misses headroom)** (fvf M2) | -1.403 **(misses headroom)** (fvf M2) |
| fs_highR_hot_lowV | 59.48 (bias M5) | 174.3 | -1.447 **(misses headroom)** (cci2r MF) | 59.48 (bias M5) | -1.447 **(misses headroom)** (cci2r MF) |
| fs_lowR_hot_lowV | 59.48 (bias M5) | 276.7 | 22.39 **(misses headroom)** (cci2r MF) | 59.48 (bias M5) | 22.39 **(misses headroom)** (cci2r MF) |
| sf_highR_hot_lowV | 102.8 (cci1 MRss) | 169.1 | 96.45 (fvf M2) | 102.8 (cci1 MRss) | 96.31 (fvf M2) |
| sf_lowR_hot_lowV | 38.96 **(misses headroom)** (fvf M2) | 269.6 | 16.7 **(misses headroom)** (fvf M2) | 37.55 **(misses headroom)** (fvf M2) | 16.56 **(misses headroom)** (fvf M2) |
| ff_highR_cold_lowV | -2.447 **(misses headroom)** (cci2r Mot) | 32.85 | 97.42 (cci1 MRss) | -2.447 **(misses headroom)** (cci2r Mot) | 97.42 (cci1 MRss) |
| ff_lowR_cold_lowV | -1.833 **(misses headroom)** (cci2r Mot) | 91.88 | 58.65 (fvf M2) | -1.833 **(misses headroom)** (cci2r Mot) | 58.45 (fvf M2) |

Devices under 50 mV of headroom (|VDS| - |VDSAT|, the least over the four settings, mV):

- ss_highR_hot_lowV: none
- ss_lowR_hot_lowV: fvf M2 -1
- fs_highR_hot_lowV: cci2r MF -1
- fs_lowR_hot_lowV: cci2r MF 22; fvf M2 25
- sf_highR_hot_lowV: none
- sf_lowR_hot_lowV: fvf M2 17
- ff_highR_cold_lowV: cci2r Mot -2
- ff_lowR_cold_lowV: cci2r Mot -2

## delay

| crossing | delay_spread_ns |
|---|---|
| ss_highR_hot_lowV | 8.821 **(misses delay_spread_tr)** |
| ss_lowR_hot_lowV | 9.827 **(misses delay_spread_tr)** |
| fs_highR_hot_lowV | 8.66 **(misses delay_spread_tr)** |
| fs_lowR_hot_lowV | 9.846 **(misses delay_spread_tr)** |
| sf_highR_hot_lowV | 8.824 **(misses delay_spread_tr)** |
| sf_lowR_hot_lowV | 9.276 **(misses delay_spread_tr)** |
| ff_highR_cold_lowV | 6.079 **(misses delay_spread_tr)** |
| ff_lowR_cold_lowV | 6.643 **(misses delay_spread_tr)** |
