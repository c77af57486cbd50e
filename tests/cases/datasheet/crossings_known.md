# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit 1234abc, on the **core extracted from its layout, every other leaf schematic** (a synthetic page for tests/test_datasheet.py: two crossings, made-up figures, each worst placed first in one row and last in the other).

Marks, this page's own and not rows of the configuration: thd_100mVpp: thd.thd_db at most -34 at hs = [0, 1], vctrl = 0.1, vpp = 0.1 (THD at the range bottoms, 100 mV peak-to-peak at OUT); reach_95mV: step.reach_mv at least 95 at hs = [0, 1], vctrl = 0.1 (the smaller of the rising and the falling step's settled change, for a step sized for 100 mV).

| crossing | fets | R and C | temp | vdd |
|---|---|---|---|---|
| aa_hot_lowV | ss | high | 85 C | 1.62 V |
| bb_cold_lowV | ff | low | 0 C | 1.62 V |

## ac

Netlist: the drawn core's extraction.

| crossing | tz_dbohm hs=1 v=1.0 | bw_mhz hs=1 v=1.0 | peaking_db hs=1 v=1.0 | bw_mhz hs=1 v=0.1 | bw_mhz hs=0 v=1.0 |
|---|---|---|---|---|---|
| aa_hot_lowV | 96.5 | 12.5 **(misses bandwidth_goal, bw_floor)** | 0.4 | 14.0 | 13.1 |
| bb_cold_lowV | 97.0 | 18.0 | 0.3 | 17.2 | 16.2 |

## bwspread

Netlist: the drawn core's extraction.

| crossing | bw_ratio hs=1 | bw_min_mhz hs=1 |
|---|---|---|
| aa_hot_lowV | 1.12 | 1.5 |
| bb_cold_lowV | 1.05 | 2.0 |

## thd

Netlist: the drawn core's extraction.

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 | thd_db hs=1 v=0.1 vpp=0.1 | out_pp_mv hs=1 v=0.1 vpp=0.1 | thd_db hs=0 v=0.1 vpp=0.1 | out_pp_mv hs=0 v=0.1 vpp=0.1 | thd_db hs=1 v=0.1 vpp=0.3 | out_pp_mv hs=1 v=0.1 vpp=0.3 | thd_db hs=0 v=0.1 vpp=0.3 | out_pp_mv hs=0 v=0.1 vpp=0.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| aa_hot_lowV | -30.39 **(misses thd)** | 292.3 | -31.2 **(misses thd_100mVpp)** | 90.1 | -33.5 **(misses thd_100mVpp)** | 88.2 | -12.9 | 160 | -11.4 | 157.3 |
| bb_cold_lowV | -35.91 | 305.2 | -36.8 | 94.1 | -35 | 93.2 | -14.1 | 228.8 | -15.3 | 228.4 |

## step

Netlist: the drawn core's extraction.

| crossing | overshoot_pct hs=1 v=0.1 | delay50_ns hs=1 v=0.1 | reach_mv hs=1 v=0.1 | overshoot_pct hs=0 v=0.1 | delay50_ns hs=0 v=0.1 | reach_mv hs=0 v=0.1 |
|---|---|---|---|---|---|---|
| aa_hot_lowV | 2.3 | 21.9 | 89.1 **(misses reach_95mV)** | 1.7 | 19.7 | 91 **(misses reach_95mV)** |
| bb_cold_lowV | 2.9 | 15.5 | 96.2 | 3.9 | 14.5 | 94 **(misses reach_95mV)** |

## headroom

Netlist: the schematic core, build/core.spice, which the bench reads itself.

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=1 v=0.1 | headroom_mv hs=0 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|---|---|
| aa_hot_lowV | 101.5 (fvf M2) | 186.1 | 80 (fvf M2) | 90 (fvf M2) | -1.4 **(misses headroom)** (fvf M2) |
| bb_cold_lowV | -2.4 **(misses headroom)** (cci2r Mot) | -5 | 97.4 (cci1 MRss) | 50 (cci1 MRss) | 60 (cci1 MRss) |

Devices under 50 mV of headroom (|VDS| - |VDSAT|, the least over the four settings, mV):

- aa_hot_lowV: fvf M2 -1
- bb_cold_lowV: cci2r Mot -2

## delay

Netlist: the drawn core's extraction.

| crossing | delay_spread_ns |
|---|---|
| aa_hot_lowV | 8.8 **(misses delay_spread_tr)** |
| bb_cold_lowV | 6.1 |
