# dahtia: variable-transimpedance photoreceiver front end (SKY130)

dahtia is the analog front end of a phase-shift laser ranging chip on SKY130 (sky130A, 1.8 V devices). It
takes the current of an off-chip PIN photodiode and gives the ranging comparator (200 fF) a voltage, with a
transimpedance set by a control voltage over two overlapping ranges: up to 94 dBOhm and more at the top of the
high-sensitivity range, down to 66 dBOhm and less at the bottom of the high-current range, with no ringing at
any gain and with bandwidth and delay that move little with gain. The gain changes inside a current-mode path,
a resistive-mirror variable-gain current amplifier: two triode MOSFETs on one gate, whose drain voltages VC2
and VC1 set the current gain VC2/VC1, with a replica pair cancelling the bias current. The technique follows a
master's thesis of the University of Montenegro, Faculty of Electrical Engineering (Podgorica, 2023), "Optical
receiver with variable transimpedance based on a current amplifier with a resistive mirror in 0.35 um
integrated CMOS technology" (in translation); this design is new, on SKY130.

```
 PD (bench: Iph out of IN, 1 pF, 100 MOhm)
   |
 IN --[cci1: X held at VREF by a slow Miller loop; Z = 5 unit legs, range steering 1:1 / 1:5 + 4/5 IB top-up]
                      | Z = IB + k_r*Iph                       ZR = IB (dark replica of the X path)
                      v                                          v
 VC1 --[core: follower M8] -- M6 (triode, VDS=VC1) == G == M7 (triode, VDS=VC2)     replica M15/M16 + M17
                                                          | D7                       | D16
 VC2 --[cci2: fast pair + slow trim pair]--> Mg (regulated common gate, all of I7) | D7 held at VC2
                      | node R: diode Mp; in: [cci2r: replica conveyor] Z = M16's whole current; out: 6 uA sink
                      | Z = copy of Mp, less 3 uA = ~3 uA + (VC2/VC1)*k_r*Iph
                      v
       C --[cvc: res_high_po load R to VSS, I0 = VGS/R + 2 uA]      C --[fvf: flipped voltage follower]-- OUT (200 fF)
 VCTRL --[ctrl: VC2 = 0.3*VCTRL, VC1 = IB1*R1]      IBIAS --[bias, filtered lines]      RANGE --[range_drv]
```

TZ = g_f * k_r * (VC2/VC1) * R, with VC2 = 0.3*VCTRL, VC1 = IB1*R1, k_r = 1 (RANGE high) or 1/5 (RANGE low),
g_f the output stage's gain; every factor is a ratio of like devices or a bench input.

## Results

From `signoff run signoff/dahtia.toml` on commit 65bd63f (the project's sign-off, every row; corners tt, ss_cold = ss/1.62 V/0 C/
high R and C, ff_hot = ff/1.98 V/85 C/low R and C). The **core is extracted** from its layout (layout/core.tcl,
Magic, capacitance only); the other eight leaves are **schematics** with estimated wire loads (signoff's table
words every row "on the schematic" while any leaf is). Worst over the corners and settings of each row.

| row | limit | figure | where | state |
|---|---|---|---|---|
| function_tt / function (overlap of 80 dBOhm inside both ranges) | >= 0 dB | 2.58 / 2.40 dB | tt / ss_cold | met |
| tz_hs_top | >= 94 dBOhm | 97.3 dBOhm (98.1 at tt) | ff_hot | met |
| tz_hc_bottom | <= 66 dBOhm | 64.3 dBOhm | ss_cold | met |
| bandwidth | >= 5 MHz | 13.0 MHz (up to 20.6) | ff_hot, hs=1, vctrl=1.0 | met |
| bandwidth_goal / bandwidth_tt (own rows) | >= 10 / >= 15 MHz | 13.0 / 16.3 MHz | ff_hot / tt | met |
| bw_ratio (own row: max/min over VCTRL in a range) | <= 1.3 | 1.12 (first cut 2.4) | ss_cold, hs=0 | met |
| overshoot, rising and falling steps | <= 10 % | 5.5 % | ff_hot, hs=1, vctrl=1.0 | met |
| noise at 1 MHz | <= 6 pA/rtHz | 5.50 pA/rtHz | tt | met (stretch 4: not met) |
| mismatch_pd_bias (40 samples) | <= 50 mV | 24.7 mV | ss_cold | met |
| mismatch_tz (40 samples, top) | +-1.5 dB | -1.08 to +1.12 dB | ss_cold | met |
| mismatch_tz_bottom (own row, 40 samples, vctrl = 0.1, both ranges) | +-1.5 dB | -0.93 to +1.18 dB | ss_cold | met |
| d7_offset (own row: sigma of D7 - VC2) | <= 1 mV | 0.76 mV (first cut 4.1) | ss_cold | met |
| thd, 300 mVpp at 1 MHz | <= -34 dB | -41.1 dB | ss_cold | met |
| power | <= 400 uW | 390.4 uW | tt, hs=1, vctrl=1.0 | met |
| stability (phase margin, dark, step and full-scale current; the two slow loops too) | >= 60 deg | 62.8 deg | tt, hs=0, vctrl=1.0 | met |
| loop_alive (own row: DC loop gain of every loop) | >= 20 dB | -16.8 dB | core's follower at full scale, range bottoms, ff_hot | **not met** |
| delay_spread_tr (own row: transistors' 50% delay over all settings, each direction) | <= 4 ns | 3.58 ns (tt 2.67, ss_cold 2.43; first cut 15.8) | ff_hot | met |
| headroom (own row: VDS - VDSAT of every named source and cascode) / m7_triode | >= 50 / >= 0 mV | 76 / 41 mV | ss_cold | met |
| model (Verilog-A, parameters from block runs, against the transistors' TZ) | <= 1 dB | 0.041 dB | ss_cold | met |
| delay_spread (the model's 50% delay spread; stretch) | <= 4 ns | 3.03 ns (tt 2.44, ss_cold 2.25) | ff_hot | met |

The model (model/dahtia.va) takes its parameters from block runs at each corner (benches/model.py) and is
held against the whole receiver on transistors at settings that no block run used; its 50% delay is printed
beside the transistors' at each setting in the model bench's log. Supply rejection, the linear input range,
TZ against IBIAS and the noise spectrum are in docs/datasheet.md; no row holds supply rejection, and ripple
at 10 MHz reaches OUT above 0 dB at the top setting (docs/failures.md, item 33).

The drawn core on its own (`signoff run signoff/core.toml`, kind analog): zero DRC errors (KLayout deck and
Magic), an LVS match, core_match -0.87 to +0.63 dB over 40 samples at ss_cold (limit +-1.5 dB) on the
extracted core, and the planted layout fault (an M7 finger left open) caught by LVS. Layout:
`docs/img/core_layout.png`, 82 x 60 um.

Records outside CI, each on the same circuit: `make mismatch300` (docs/mismatch300.md: 300 samples at the top
setting, no dead sample at ss_cold or ff_hot, none outside +-1.5 dB at either, worst -1.33 dB
at ff_hot, sigma 0.38 dB) and `make crossings`
(docs/crossings.md: the eight crossings of process, 1.62 V, temperature and R, on the schematic core: THD
misses at two, -31.4 and -30.8 dB with low R at 85 C, signoff/pending; the transistors' delay spread at most
3.95 ns and overshoot at most 9.3 %, both thin; every other figure there within its row). What is not met stands in
`signoff/pending`, each with its figure and reason; CI prints it. Only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that every failing item is on that list.

With the release bars (`signoff run ... --release`, on 65bd63f's circuit): signoff/core.toml SIGNOFF PASS;
signoff/dahtia.toml SIGNOFF FAIL, its one failing item loop_alive (a pending row is no excuse at a release),
faults 4 of 4 caught, the noise stretch printed as missed (5.50 pA/rtHz) and the model's delay stretch as met (3.03 ns).

## Set-up

Two commands, on a machine with the kit under `$PDK_ROOT` (sky130A), xschem, ngspice and `signoff` on PATH,
and make and python3 (Debian 13's /usr/bin/python3 will do):

    make && signoff sim signoff/dahtia.toml func --corner tt    # the main job: the whole receiver at typical
    make test                                                   # the project's own tests (pytest)

`make` does the rest of the set-up: it makes the project's Python virtual environment `.venv` (gitignored)
and installs `requirements.txt` (numpy, scipy, pytest, matplotlib) into it, since Debian's python3 takes no
pip install of its own; run as root it first installs the Debian packages python3-venv and patch where they
are missing. The post scripts and command benches of `signoff/dahtia.toml`, the tests and the tools all run
on `.venv/bin/python`. `bash .ci/run` installs the Debian packages (make, patch, mawk, python3-venv), does
both commands' work, then runs the whole sign-off, `signoff run signoff/dahtia.toml` (every bench at every corner,
the 40-sample mismatch runs and the planted faults, about 15 minutes on 8 cores) and `signoff run
signoff/core.toml` (the drawn core: DRC, LVS, its match row and its layout fault), and prints `signoff/pending`.
`signoff` is a tool this project needs (it is not part of the project; `signoff help`). Its last line is
the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all that failed is on the pending
list.

While designing: `signoff sim signoff/dahtia.toml BENCH --corner tt` runs one bench at one corner;
`make crossings` runs benches at the crossings outside the locked corners; `make datasheet` runs the
datasheet's own benches (`signoff sim`: psrr, tzbias, range) and rewrites the datasheet from them and the last
whole run.

## Files

- `cells/NAME.sch`: the leaf schematics (bias, cci1, ctrl, core, cci2, cci2r, cvc, fvf, range_drv), each
  leaf's one source, edited in xschem; each device has the reason for its size as text beside it.
- `layout/core.tcl`: the drawn core, one Magic script on the kit's device generators (`make layout` writes
  build/layout/core.gds; `make layout-png` draws docs/img/core_layout.png); `signoff/core.toml` judges it.
- `netlist/dahtia.spice`: the level above; `dahtia_open` leaves each loop's break ports apart for `stab`.
- `benches/*.sp`: one plain ngspice deck for each row (func, ac, step, noise, mismatch, thd, power, stab,
  bwspread, delay; match for the drawn core), `range.sp` (the linear input range and the full-scale swing),
  `psrr.sp` (supply rejection) and `tzbias.sp` (TZ against IBIAS), for the datasheet, `vrefz.sp` (VREF's source
  resistance: noise, DC error and TZ from 10 kOhm to 1 MOhm), and
  `headroom.py` (a command bench: VDS - VDSAT of every named source and cascode, on the schematic core).
- `tests/faults/`: planted faults (patches applied by signoff to a copy), each with the row that catches it:
  in signoff/dahtia.toml m7_width_slip (M7 at half width in the schematic and the layout alike: tz_hs_top),
  mpz_width_slip (tz_hs_top), miller_cap_slip (overshoot) and cci2_bias_slip (the second conveyor on the wrong
  bias line at the level above, which no block run sees: the model row); in signoff/core.toml m7_finger_open
  (a drawn finger left unconnected: LVS).
- `tools/crossings.py` (`make crossings`, docs/crossings.md): the benches at the crossings of the
  specification's ranges outside the locked corners; `tools/mismatch300.py` (`make mismatch300`,
  docs/mismatch300.md): the 300-sample mismatch record.
- `model/dahtia.va`: the Verilog-A model (OpenVAF), block by block; `benches/model.py` runs single leaves at
  each corner, `model/fit.py` fits each block's parameters to its own runs, and the model is compared with
  the whole receiver on transistors (TZ at 10 kHz and the step delay, at settings no block run used).
- `scripts/`: the measurement code in Python (THD, step overshoot and delay, loop gain by Tian's method),
  tested in `tests/`.
- `signoff/dahtia.toml` (benches, cells, the project's own rows), `signoff/core.toml` (the drawn core),
  `signoff/*.limits.toml` (the locked specification rows, not edited here), `signoff/pending`.
- `docs/datasheet.md` with `docs/img/*.png`: generated by `tools/datasheet.py` (`make datasheet`) from a
  whole `signoff run` and the datasheet's own `signoff sim` runs; the page names its runs and commit.
- `docs/review.md` (one table: the findings of both design reviews and the second review's cases, each with
  what shows it gone or why it is still open), `docs/failures.md`.
