# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit ea665b9, on the **core extracted from its layout, every other leaf schematic** (the leaves that signoff's rows simulate: build/crossings/extracted/ from `signoff extract`, build/CELL.spice, with the estimated wire loads of netlist/dahtia.spice), one plain ngspice run per bench and setting with the kit's models of the crossing. The headroom bench alone takes the schematic core (its probes name the schematic's devices); each bench's table names its netlist. A figure in bold misses a row of signoff/dahtia.toml that holds at every corner, or one of this page's marks (below). Worst value of each run: the smallest headroom, the smaller of the two step reaches (rising and falling), the larger of the two delay spreads.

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
| ss_highR_hot_lowV | 97.82 | 13.6 | 0.4255 | 77.96 | 16.15 | 0.00091 | 83.84 | 13.65 | 0.4243 | 63.98 | 16.23 | 0.00102 |
| ss_lowR_hot_lowV | 97.58 | 11.01 | 0.4152 | 77.58 | 11.77 | 0.00126 | 83.61 | 11.03 | 0.4129 | 63.6 | 11.81 | 0.0012 |
| fs_highR_hot_lowV | 97.8 | 13.8 | 0.4256 | 78.33 | 16.87 | 0.00176 | 83.82 | 13.87 | 0.4244 | 64.35 | 16.99 | 0.00229 |
| fs_lowR_hot_lowV | 97.4 | 11 | 0.448 | 78 | 12.01 | 0.00155 | 83.42 | 11.03 | 0.4462 | 64.02 | 12.06 | 0.00151 |
| sf_highR_hot_lowV | 97.76 | 15.41 | 0.4196 | 77.88 | 18.03 | 2e-05 | 83.78 | 15.47 | 0.4178 | 63.9 | 18.14 | 0.00052 |
| sf_lowR_hot_lowV | 97.63 | 11.72 | 0.5219 | 77.69 | 12.24 | 0.00058 | 83.65 | 11.75 | 0.52 | 63.71 | 12.29 | 0.00053 |
| ff_highR_cold_lowV | 97.89 | 24.56 | 0.2636 | 78.11 | 28.82 | 0.00215 | 83.91 | 24.6 | 0.2622 | 64.13 | 28.88 | 0.00116 |
| ff_lowR_cold_lowV | 97.52 | 15.7 | 0.5566 | 78.24 | 16.71 | 0.1338 | 83.54 | 15.74 | 0.5554 | 64.26 | 16.76 | 0.1323 |
| ff_highR_hot_lowV | 97.91 | 15.53 | 0.4225 | 78.25 | 18.72 | 4e-05 | 83.93 | 15.61 | 0.4208 | 64.27 | 18.86 | 0.00029 |
| ff_lowR_hot_lowV | 97.77 | 11.54 | 0.5688 | 78.1 | 12.27 | 0.00027 | 83.79 | 11.58 | 0.5673 | 64.12 | 12.33 | 0.00023 |

## bwspread

Netlist: the drawn core's extraction.

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 | bw_ratio hs=0 | bw_min_mhz hs=0 |
|---|---|---|---|---|
| ss_highR_hot_lowV | 1.187 | 13.6 | 1.19 | 13.65 |
| ss_lowR_hot_lowV | 1.07 | 11.01 | 1.07 | 11.03 |
| fs_highR_hot_lowV | 1.223 | 13.8 | 1.226 | 13.87 |
| fs_lowR_hot_lowV | 1.092 | 11 | 1.093 | 11.03 |
| sf_highR_hot_lowV | 1.17 | 15.41 | 1.172 | 15.47 |
| sf_lowR_hot_lowV | 1.046 | 11.71 | 1.047 | 11.74 |
| ff_highR_cold_lowV | 1.174 | 24.56 | 1.174 | 24.6 |
| ff_lowR_cold_lowV | 1.064 | 15.7 | 1.065 | 15.74 |
| ff_highR_hot_lowV | 1.206 | 15.53 | 1.208 | 15.61 |
| ff_lowR_hot_lowV | 1.063 | 11.54 | 1.064 | 11.58 |

## thd

Netlist: the drawn core's extraction.

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 | thd_db hs=1 v=0.1 vpp=0.1 | out_pp_mv hs=1 v=0.1 vpp=0.1 | thd_db hs=0 v=0.1 vpp=0.1 | out_pp_mv hs=0 v=0.1 vpp=0.1 | thd_db hs=1 v=0.1 vpp=0.3 | out_pp_mv hs=1 v=0.1 vpp=0.3 | thd_db hs=0 v=0.1 vpp=0.3 | out_pp_mv hs=0 v=0.1 vpp=0.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | -39.44 | 305.3 | -30.59 **(misses thd_100mVpp)** | 89.63 | -30.67 **(misses thd_100mVpp)** | 87.98 | -11.14 | 158.2 | -11.29 | 155.4 |
| ss_lowR_hot_lowV | -36.8 | 301.1 | -19.23 **(misses thd_100mVpp)** | 75.32 | -19.42 **(misses thd_100mVpp)** | 73.96 | -7.33 | 104.2 | -7.451 | 101.3 |
| fs_highR_hot_lowV | -36.73 | 305.7 | -30.71 **(misses thd_100mVpp)** | 90.04 | -30.71 **(misses thd_100mVpp)** | 88.36 | -12.12 | 166.7 | -12.29 | 163.8 |
| fs_lowR_hot_lowV | -36.44 | 308.2 | -20.88 **(misses thd_100mVpp)** | 78.78 | -21.08 **(misses thd_100mVpp)** | 77.25 | -8.342 | 115.8 | -8.484 | 112.7 |
| sf_highR_hot_lowV | -41.28 | 306.4 | -33.12 **(misses thd_100mVpp)** | 91.16 | -32.99 **(misses thd_100mVpp)** | 89.52 | -12.62 | 175.9 | -12.79 | 173.2 |
| sf_lowR_hot_lowV | -39.49 | 307.7 | -25.79 **(misses thd_100mVpp)** | 86.54 | -26.09 **(misses thd_100mVpp)** | 84.71 | -8.832 | 131.5 | -8.968 | 128.2 |
| ff_highR_cold_lowV | -41.85 | 302.2 | -37.84 | 94.07 | -37.39 | 93.12 | -19.24 | 228.4 | -19.55 | 227.1 |
| ff_lowR_cold_lowV | -44.3 | 316.4 | -34.23 | 95.03 | -34.23 | 93.07 | -16.28 | 213.2 | -16.6 | 210.2 |
| ff_highR_hot_lowV | -40.13 | 307.4 | -33.27 **(misses thd_100mVpp)** | 91.32 | -33.06 **(misses thd_100mVpp)** | 89.67 | -13.56 | 183.4 | -13.76 | 180.6 |
| ff_lowR_hot_lowV | -39.45 | 311.9 | -27.11 **(misses thd_100mVpp)** | 88.22 | -27.37 **(misses thd_100mVpp)** | 86.19 | -9.843 | 143 | -10.01 | 139.5 |

## step

Netlist: the drawn core's extraction.

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | reach_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | reach_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| ss_highR_hot_lowV | 0.4322 | 22.29 | 88.92 **(misses step_reach)** | 1.772 | 19.9 | 88.59 **(misses step_reach)** |
| ss_lowR_hot_lowV | 1.209 | 24.83 | 74.8 **(misses step_reach)** | 0.1376 | 21.21 | 74.66 **(misses step_reach)** |
| fs_highR_hot_lowV | 1.148 | 21.97 | 88.9 **(misses step_reach)** | 2.928 | 19.67 | 88.63 **(misses step_reach)** |
| fs_lowR_hot_lowV | 1.688 | 24.34 | 77.78 **(misses step_reach)** | 0.1255 | 21.07 | 77.64 **(misses step_reach)** |
| sf_highR_hot_lowV | 1.121 | 21.04 | 90.08 **(misses step_reach)** | 1.034 | 18.96 | 89.94 **(misses step_reach)** |
| sf_lowR_hot_lowV | 1.772 | 23.71 | 85.11 **(misses step_reach)** | 0.2014 | 20.93 | 84.98 **(misses step_reach)** |
| ff_highR_cold_lowV | 2.935 | 15.74 | 93.12 **(misses step_reach)** | 3.632 | 14.61 | 93.2 **(misses step_reach)** |
| ff_lowR_cold_lowV | 2.461 | 18.21 | 92.4 **(misses step_reach)** | 0.6084 | 15.93 | 92.34 **(misses step_reach)** |
| ff_highR_hot_lowV | 1.519 | 20.79 | 90.08 **(misses step_reach)** | 1.679 | 18.78 | 89.97 **(misses step_reach)** |
| ff_lowR_hot_lowV | 2.206 | 23.56 | 86.41 **(misses step_reach)** | 0.2307 | 20.69 | 86.27 **(misses step_reach)** |

## headroom

Netlist: the schematic core, build/core.spice, which the bench reads itself.

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=1 v=0.1 | headroom_mv hs=0 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|---|---|
| ss_highR_hot_lowV | 114.1 (cci1 MXc0) | 106.2 | 114.1 (cci1 MXc0) | 114.1 (cci1 MXc0) | 114.1 (cci1 MXc0) |
| ss_lowR_hot_lowV | 95.42 (fvf M2) | 163.6 | 76.15 (fvf M2) | 94.39 (fvf M2) | 76.04 (fvf M2) |
| fs_highR_hot_lowV | 63.9 (bias M5) | 100.1 | 60.66 (cci2r MF) | 63.9 (bias M5) | 60.66 (cci2r MF) |
| fs_lowR_hot_lowV | 63.9 (bias M5) | 145.8 | 63.9 (bias M5) | 63.9 (bias M5) | 63.9 (bias M5) |
| sf_highR_hot_lowV | 132 (cci1 MXc0) | 115.6 | 130.9 (fvf M2) | 132 (cci1 MXc0) | 130.7 (fvf M2) |
| sf_lowR_hot_lowV | 96.68 (fvf M2) | 134.1 | 79.16 (fvf M2) | 95.57 (fvf M2) | 79.05 (fvf M2) |
| ff_highR_cold_lowV | 110.2 (cci1 MRss) | 75.97 | 110.2 (cci1 MRss) | 110.2 (cci1 MRss) | 110.2 (cci1 MRss) |
| ff_lowR_cold_lowV | 124.8 (cci2 Mta) | 9.516 | 121.5 (fvf M2) | 124.8 (cci2 Mta) | 121.4 (fvf M2) |
| ff_highR_hot_lowV | 111 (cci1 MXc0) | 107.4 | 111 (cci1 MXc0) | 111 (cci1 MXc0) | 111 (cci1 MXc0) |
| ff_lowR_hot_lowV | 104.9 (cci1 MXc0) | 116.4 | 104.9 (cci1 MXc0) | 104.9 (cci1 MXc0) | 104.9 (cci1 MXc0) |

Devices under 50 mV of headroom (|VDS| - |VDSAT|, the least over the four settings, mV):

- ss_highR_hot_lowV: none
- ss_lowR_hot_lowV: none
- fs_highR_hot_lowV: none
- fs_lowR_hot_lowV: none
- sf_highR_hot_lowV: none
- sf_lowR_hot_lowV: none
- ff_highR_cold_lowV: none
- ff_lowR_cold_lowV: none
- ff_highR_hot_lowV: none
- ff_lowR_hot_lowV: none

## delay

Netlist: the drawn core's extraction.

| crossing | delay_spread_ns |
|---|---|
| ss_highR_hot_lowV | 3.55 |
| ss_lowR_hot_lowV | 4.435 **(misses delay_spread_tr)** |
| fs_highR_hot_lowV | 3.305 |
| fs_lowR_hot_lowV | 4.241 **(misses delay_spread_tr)** |
| sf_highR_hot_lowV | 3.258 |
| sf_lowR_hot_lowV | 4.278 **(misses delay_spread_tr)** |
| ff_highR_cold_lowV | 2.251 |
| ff_lowR_cold_lowV | 3.019 |
| ff_highR_hot_lowV | 3.076 |
| ff_lowR_hot_lowV | 4.142 **(misses delay_spread_tr)** |
