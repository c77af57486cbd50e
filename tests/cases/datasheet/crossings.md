# Runs at the crossings outside the locked corners

Made by `make crossings` (tools/crossings.py) on commit 1234abc, on the **schematic** (a synthetic page for tests/test_datasheet.py: two crossings, made-up figures, each worst placed first in one row and last in the other).

| crossing | fets | R and C | temp | vdd |
|---|---|---|---|---|
| aa_hot_lowV | ss | high | 85 C | 1.62 V |
| bb_cold_lowV | ff | low | 0 C | 1.62 V |

## ac

| crossing | tz_dbohm hs=1 v=1.0 | bw_mhz hs=1 v=1.0 | bw_mhz hs=1 v=0.1 |
|---|---|---|---|
| aa_hot_lowV | 96.5 | 12.5 | 14.0 |
| bb_cold_lowV | 97.0 | 18.0 | 16.2 |

## thd

| crossing | thd_db hs=1 v=1.0 | out_pp_mv hs=1 v=1.0 |
|---|---|---|
| aa_hot_lowV | -30.39 **(misses thd)** | 292.3 |
| bb_cold_lowV | -35.91 | 305.2 |

## step

| crossing | overshoot_pct hs=1 v=0.1 | step_mv hs=1 v=0.1 | step_mv hs=0 v=0.1 |
|---|---|---|---|
| aa_hot_lowV | 2.3 | 59.4 | 61.0 |
| bb_cold_lowV | 2.9 | 95.3 | 94.0 |

## headroom

| crossing | headroom_mv hs=1 v=1.0 | m7_triode_mv hs=1 v=1.0 | headroom_mv hs=0 v=0.1 |
|---|---|---|---|
| aa_hot_lowV | 101.5 (fvf M2) | 186.1 | -1.4 **(misses headroom)** (fvf M2) |
| bb_cold_lowV | -2.4 **(misses headroom)** (cci2r Mot) | 32.9 | 97.4 (cci1 MRss) |

## delay

| crossing | delay_spread_ns |
|---|---|
| aa_hot_lowV | 8.8 **(misses delay_spread_tr)** |
| bb_cold_lowV | 6.1 **(misses delay_spread_tr)** |
