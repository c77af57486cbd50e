# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit 4178e31 with uncommitted changes, on the **core extracted from its layout, every other leaf schematic** (the leaves that signoff's rows simulate: build/crossings/extracted/ from `signoff extract`, build/CELL.spice, with the estimated wire loads of netlist/dahtia.spice), one plain ngspice run per bench and setting with the kit's models of the crossing. The headroom bench alone takes the schematic core (its probes name the schematic's devices); each bench's table names its netlist. A figure in bold misses a row of signoff/dahtia.toml that holds at every corner, or one of this page's marks (below). Worst value of each run: the smallest headroom, the smaller of the two step reaches (rising and falling), the larger of the two delay spreads.

Marks, this page's own and not rows of the configuration: thd_100mVpp: thd.thd_db at most -34 at hs = [0, 1], vctrl = 0.1, vpp = 0.1 (THD at the range bottoms, 100 mV peak-to-peak at OUT); reach_95mV: step.reach_mv at least 95 at hs = [0, 1], vctrl = 0.1 (the smaller of the rising and the falling step's settled change, for a step sized for 100 mV).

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
| ff_highR_hot_lowV | ff | high | 85 C | 1.62 V |
| ff_lowR_hot_lowV | ff | low | 85 C | 1.62 V |

## ac

Netlist: the drawn core's extraction.

| crossing | tz_dbohm hs=1 v=1.0 | bw_mhz hs=1 v=1.0 | peaking_db hs=1 v=1.0 | tz_dbohm hs=1 v=0.1 | bw_mhz hs=1 v=0.1 | peaking_db hs=1 v=0.1 | tz_dbohm hs=0 v=1.0 | bw_mhz hs=0 v=1.0 | peaking_db hs=0 v=1.0 | tz_dbohm hs=0 v=0.1 | bw_mhz hs=0 v=0.1 | peaking_db hs=0 v=0.1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 97.82 | 14.22 | 0.4393 | 77.97 | 17 | 0.00103 | 83.84 | 14.22 | 0.4382 | 64 | 17.01 | 0.00155 |
| ss_lowR_hot_lowV | 97.54 | 7.618 **(misses bandwidth_goal)** | 1.089 | 78.11 | 7.495 **(misses bandwidth_goal)** | 0.484 | 83.56 | 7.622 **(misses bandwidth_goal)** | 1.086 | 64.13 | 7.497 **(misses bandwidth_goal)** | 0.4806 |
| fs_highR_hot_lowV | 97.81 | 14.52 | 0.4329 | 78.34 | 17.89 | 0.0018 | 83.83 | 14.54 | 0.4319 | 64.36 | 17.92 | 0.00238 |
| fs_lowR_hot_lowV | 97.69 | 7.954 **(misses bandwidth_goal)** | 1.059 | 78.49 | 8 **(misses bandwidth_goal)** | 0.4817 | 83.71 | 7.961 **(misses bandwidth_goal)** | 1.057 | 64.51 | 8.006 **(misses bandwidth_goal)** | 0.4784 |
| sf_highR_hot_lowV | 97.76 | 16.13 | 0.426 | 77.89 | 18.99 | 3e-05 | 83.79 | 16.14 | 0.4249 | 63.91 | 19.02 | 0.00055 |
| sf_lowR_hot_lowV | 97.55 | 9.289 **(misses bandwidth_goal)** | 0.9878 | 78.02 | 9.24 **(misses bandwidth_goal)** | 0.3621 | 83.57 | 9.297 **(misses bandwidth_goal)** | 0.9847 | 64.04 | 9.247 **(misses bandwidth_goal)** | 0.3584 |
| ff_highR_cold_lowV | 97.88 | 25.46 | 0.2661 | 78.11 | 29.84 | 0.00226 | 83.9 | 25.38 | 0.266 | 64.14 | 29.77 | 0.00116 |
| ff_lowR_cold_lowV | 97.49 | 16.7 | 0.5585 | 78.25 | 17.94 | 0.1332 | 83.51 | 16.69 | 0.5562 | 64.27 | 17.93 | 0.131 |
| ff_highR_hot_lowV | 97.91 | 16.3 | 0.4279 | 78.25 | 19.75 | 3e-05 | 83.93 | 16.32 | 0.4269 | 64.28 | 19.8 | 0.00031 |
| ff_lowR_hot_lowV | 97.78 | 9.502 **(misses bandwidth_goal)** | 0.981 | 78.39 | 9.635 **(misses bandwidth_goal)** | 0.3579 | 83.8 | 9.514 **(misses bandwidth_goal)** | 0.978 | 64.41 | 9.649 **(misses bandwidth_goal)** | 0.354 |

## bwspread

Netlist: the drawn core's extraction.

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 | bw_ratio hs=0 | bw_min_mhz hs=0 |
|---|---|---|---|---|
| ss_highR_hot_lowV | 1.196 | 14.22 | 1.196 | 14.22 |
| ss_lowR_hot_lowV | 1.016 | 7.495 | 1.017 | 7.497 |
| fs_highR_hot_lowV | 1.232 | 14.52 | 1.233 | 14.54 |
| fs_lowR_hot_lowV | 1.008 | 7.943 | 1.008 | 7.95 |
| sf_highR_hot_lowV | 1.178 | 16.13 | 1.178 | 16.14 |
| sf_lowR_hot_lowV | 1.008 | 9.24 | 1.008 | 9.247 |
| ff_highR_cold_lowV | 1.172 | 25.46 | 1.173 | 25.38 |
| ff_lowR_cold_lowV | 1.074 | 16.7 | 1.075 | 16.69 |
| ff_highR_hot_lowV | 1.212 | 16.3 | 1.213 | 16.32 |
| ff_lowR_hot_lowV | 1.014 | 9.502 | 1.014 | 9.514 |

## thd

Netlist: the drawn core's extraction.

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 | thd_db hs=1 v=0.1 vpp=0.1 | out_pp_mv hs=1 v=0.1 vpp=0.1 | thd_db hs=0 v=0.1 vpp=0.1 | out_pp_mv hs=0 v=0.1 vpp=0.1 | thd_db hs=1 v=0.1 vpp=0.3 | out_pp_mv hs=1 v=0.1 vpp=0.3 | thd_db hs=0 v=0.1 vpp=0.3 | out_pp_mv hs=0 v=0.1 vpp=0.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | -39.54 | 305.9 | -30.84 **(misses thd_100mVpp)** | 89.9 | -30.98 **(misses thd_100mVpp)** | 88.23 | -11.27 | 160 | -11.44 | 157.3 |
| ss_lowR_hot_lowV | -33.95 **(misses thd)** | 326.1 | -26.88 **(misses thd_100mVpp)** | 90.66 | -28.12 **(misses thd_100mVpp)** | 87.21 | -9.548 | 144.9 | -9.778 | 140.7 |
| fs_highR_hot_lowV | -36.77 | 305.9 | -30.87 **(misses thd_100mVpp)** | 90.21 | -30.92 **(misses thd_100mVpp)** | 88.55 | -12.19 | 167.8 | -12.39 | 165.1 |
| fs_lowR_hot_lowV | -33.82 **(misses thd)** | 325.7 | -27.1 **(misses thd_100mVpp)** | 91.28 | -28.19 **(misses thd_100mVpp)** | 87.8 | -10.35 | 152.9 | -10.62 | 148.4 |
| sf_highR_hot_lowV | -41.37 | 306.7 | -33.2 **(misses thd_100mVpp)** | 91.27 | -33.14 **(misses thd_100mVpp)** | 89.65 | -12.69 | 176.8 | -12.88 | 174.3 |
| sf_lowR_hot_lowV | -36.59 | 324 | -29.05 **(misses thd_100mVpp)** | 92.42 | -29.99 **(misses thd_100mVpp)** | 89.07 | -10.71 | 161 | -10.97 | 156.5 |
| ff_highR_cold_lowV | -41.64 | 302.1 | -37.88 | 94.12 | -37.52 | 93.21 | -19.28 | 228.8 | -19.75 | 228.4 |
| ff_lowR_cold_lowV | -45.13 | 317 | -34.33 | 95.06 | -34.41 | 93.18 | -16.42 | 214.3 | -16.8 | 211.7 |
| ff_highR_hot_lowV | -40.17 | 307.6 | -33.35 **(misses thd_100mVpp)** | 91.42 | -33.22 **(misses thd_100mVpp)** | 89.8 | -13.63 | 184.2 | -13.86 | 181.7 |
| ff_lowR_hot_lowV | -36.69 | 324.8 | -29.26 **(misses thd_100mVpp)** | 92.76 | -30.09 **(misses thd_100mVpp)** | 89.4 | -11.5 | 168.5 | -11.81 | 163.8 |

## step

Netlist: the drawn core's extraction.

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | reach_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | reach_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 0.7347 | 21.87 | 89.1 **(misses step_reach)** | 1.676 | 19.68 | 88.95 **(misses step_reach)** |
| ss_lowR_hot_lowV | 3.031 | 26.64 | 87.72 **(misses step_reach)** | 0.3413 | 22.06 | 87.54 **(misses step_reach)** |
| fs_highR_hot_lowV | 1.521 | 21.52 | 89 **(misses step_reach)** | 2.798 | 19.42 | 88.87 **(misses step_reach)** |
| fs_lowR_hot_lowV | 3.639 | 26.05 | 87.69 **(misses step_reach)** | 0.4419 | 21.66 | 87.55 **(misses step_reach)** |
| sf_highR_hot_lowV | 1.565 | 20.64 | 90.11 **(misses step_reach)** | 1.359 | 18.75 | 90.06 **(misses step_reach)** |
| sf_lowR_hot_lowV | 3.404 | 24.76 | 88.95 **(misses step_reach)** | 0.4756 | 20.89 | 88.91 **(misses step_reach)** |
| ff_highR_cold_lowV | 3.469 | 15.49 | 93.13 **(misses step_reach)** | 3.929 | 14.48 | 93.24 **(misses step_reach)** |
| ff_lowR_cold_lowV | 2.493 | 17.73 | 92.41 **(misses step_reach)** | 0.5887 | 15.7 | 92.54 **(misses step_reach)** |
| ff_highR_hot_lowV | 2.023 | 20.38 | 90.11 **(misses step_reach)** | 2.045 | 18.55 | 90.08 **(misses step_reach)** |
| ff_lowR_hot_lowV | 3.77 | 24.35 | 89.02 **(misses step_reach)** | 0.5005 | 20.6 | 89.01 **(misses step_reach)** |

## headroom

Netlist: the schematic core, build/core.spice, which the bench reads itself.

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=1 v=0.1 | headroom_mv hs=0 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|---|---|
| ss_highR_hot_lowV | 114.1 (cci1 MXc0) | 103 | 114.1 (cci1 MXc0) | 114.1 (cci1 MXc0) | 114.1 (cci1 MXc0) |
| ss_lowR_hot_lowV | 87.71 (fvf M2) | 29.74 | 76.49 (fvf M2) | 86.95 (fvf M2) | 76.41 (fvf M2) |
| fs_highR_hot_lowV | 63.9 (bias M5) | 97.46 | 59.43 (cci2r MF) | 63.9 (bias M5) | 59.43 (cci2r MF) |
| fs_lowR_hot_lowV | 63.9 (bias M5) | 25.77 | 37.77 **(misses headroom)** (cci2r MF) | 63.9 (bias M5) | 37.77 **(misses headroom)** (cci2r MF) |
| sf_highR_hot_lowV | 54.64 (cci1 MRss) | 113.3 | 54.64 (cci1 MRss) | 54.64 (cci1 MRss) | 54.64 (cci1 MRss) |
| sf_lowR_hot_lowV | 91.44 (fvf M2) | 39.2 | 79.5 (fvf M2) | 90.57 (fvf M2) | 79.41 (fvf M2) |
| ff_highR_cold_lowV | -26.26 **(misses headroom)** (cci1 MRss) | 75.34 | -26.26 **(misses headroom)** (cci1 MRss) | -26.26 **(misses headroom)** (cci1 MRss) | -26.26 **(misses headroom)** (cci1 MRss) |
| ff_lowR_cold_lowV | 97.34 (cci1 MRss) | 7.342 | 97.34 (cci1 MRss) | 97.34 (cci1 MRss) | 97.34 (cci1 MRss) |
| ff_highR_hot_lowV | 61.27 (cci1 MRss) | 105.3 | 61.27 (cci1 MRss) | 61.27 (cci1 MRss) | 61.27 (cci1 MRss) |
| ff_lowR_hot_lowV | 92.98 (cci1 MXc0) | 33.38 | 92.98 (cci1 MXc0) | 92.98 (cci1 MXc0) | 92.98 (cci1 MXc0) |

Devices under 50 mV of headroom (|VDS| - |VDSAT|, the least over the four settings, mV):

- ss_highR_hot_lowV: none
- ss_lowR_hot_lowV: none
- fs_highR_hot_lowV: none
- fs_lowR_hot_lowV: cci2r MF 38
- sf_highR_hot_lowV: none
- sf_lowR_hot_lowV: none
- ff_highR_cold_lowV: cci1 MRss -26; cci1 Ms -23
- ff_lowR_cold_lowV: none
- ff_highR_hot_lowV: none
- ff_lowR_hot_lowV: none

## delay

Netlist: the drawn core's extraction.

| crossing | delay_spread_ns |
|---|---|
| ss_highR_hot_lowV | 3.487 |
| ss_lowR_hot_lowV | 6.905 **(misses delay_spread_tr)** |
| fs_highR_hot_lowV | 3.234 |
| fs_lowR_hot_lowV | 6.393 **(misses delay_spread_tr)** |
| sf_highR_hot_lowV | 3.176 |
| sf_lowR_hot_lowV | 5.101 **(misses delay_spread_tr)** |
| ff_highR_cold_lowV | 2.313 |
| ff_lowR_cold_lowV | 2.899 |
| ff_highR_hot_lowV | 3.004 |
| ff_lowR_hot_lowV | 4.899 **(misses delay_spread_tr)** |
