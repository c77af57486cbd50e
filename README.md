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
 VC2 --[cci2: flipped follower in a slow DC loop]---------+ <---- Z of [cci2r: replica conveyor] (dark less IQ)
                      | Z (through its cascode, the common gate) = IQ + (VC2/VC1)*k_r*Iph
                      v
       C --[cvc: res_high_po load R to VSS, I0 = VGS/R + 2 uA]      C --[fvf: flipped voltage follower]-- OUT (200 fF)
 VCTRL --[ctrl: VC2 = 0.3*VCTRL, VC1 = IB1*R1]      IBIAS --[bias, filtered lines]      RANGE --[range_drv]
```

TZ = g_f * k_r * (VC2/VC1) * R, with VC2 = 0.3*VCTRL, VC1 = IB1*R1, k_r = 1 (RANGE high) or 1/5 (RANGE low),
g_f the output stage's gain; every factor is a ratio of like devices or a bench input.

## Results

From `signoff run signoff/dahtia.toml` (the project's sign-off, all rows, corners tt, ss_cold = ss/1.62 V/0 C/
high R and C, ff_hot = ff/1.98 V/85 C/low R and C), on the **schematic** (xschem leaf netlists with estimated
wire loads; no layout yet). Worst over the corners and settings of each row unless a corner is named.

| row | limit | figure | where | state |
|---|---|---|---|---|
| function_tt (overlap of 80 dBOhm inside both ranges) | >= 0 dB | 2.60 dB | tt | met |
| function | >= 0 dB | 2.40 dB | ss_cold | met |
| tz_hs_top | >= 94 dBOhm | 96.5 dBOhm (96.8 at tt) | ss_cold | met |
| tz_hc_bottom | <= 66 dBOhm | 63.9 dBOhm | ss_cold | met |
| bandwidth | >= 5 MHz | 6.2 MHz (up to 21.2) | ff_hot, hs=1, vctrl=0.1 | met |
| overshoot | <= 10 % | 4.3 % | tt, hs=1, vctrl=1.0 | met |
| noise at 1 MHz | <= 6 pA/rtHz | 4.82 pA/rtHz | tt | met (stretch 4: not met) |
| mismatch_pd_bias (40 samples) | <= 50 mV | 25.1 mV | ss_cold | met |
| mismatch_tz (40 samples) | +-1.5 dB | -1.26 to +1.21 dB | ss_cold | met |
| thd, 300 mVpp at 1 MHz | <= -34 dB | -40.1 dB (-46.4 at tt) | ss_cold | met |
| power | <= 400 uW | 348 uW | tt, hs=1, vctrl=1.0 | met |
| stability (phase margin of every loop, dark and at the step current) | >= 60 deg | 64.1 deg | ss_cold, hs=0, vctrl=1.0 | met |
| model (Verilog-A against transistors, control sweep, both ranges) | <= 1 dB | 0.04 dB | ss_cold | met (model fitted at each corner) |
| delay_spread (stretch, on the model) | <= 4 ns | 11 to 13 ns | every corner | not met (stretch: gates nothing) |

Bandwidth and delay still move with VCTRL (at tt 7.3 to 17.2 MHz and 16.6 to 31.4 ns from vctrl = 0.1 to 1.0, the
same in both ranges): the second conveyor cannot hold M7's drain against its drain conductance at VC2 = 30 mV
as fast as at 0.3 V (docs/failures.md, item 7; signoff/pending, stretch_delay_spread). The datasheet
(`docs/datasheet.md`) gives every setting at every corner.

The last whole run ends **SIGNOFF PASS** for what this configuration holds: every row above on the leaf
schematics, at three corners, and two planted circuit faults. That is not the whole specification yet: the
drawn core, its configuration and the extracted rows, the layout fault and a fault that the model row catches
are not built. `signoff/pending` lists each of them (keys without a colon, which signoff does not check)
with its reason; CI prints it.

## Set-up

Two commands, on a machine with the kit under `$PDK_ROOT` (sky130A) and xschem, ngspice and `signoff` on PATH:

    make && signoff sim signoff/dahtia.toml func --corner tt    # the main job: the whole receiver at typical
    make test                                                   # the project's own tests (pytest)

`bash .ci/run` does both after installing what they use (apt: make, patch, mawk; pip: numpy, scipy, pytest,
matplotlib), then runs the whole sign-off, `signoff run signoff/dahtia.toml` (every bench at every corner,
the 40-sample mismatch run and the planted faults, about 2 minutes on 8 cores), and prints `signoff/pending`.
`signoff` is a tool this project needs (it is not part of the project; `signoff help`). Its last line is
the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all that failed is on the pending
list.

While designing: `signoff sim signoff/dahtia.toml BENCH --corner tt` runs one bench at one corner;
`make crossings` runs benches at the crossings outside the locked corners; `make datasheet` rewrites the
datasheet from the last whole run.

## Files

- `cells/NAME.sch`: the leaf schematics (bias, cci1, ctrl, core, cci2, cci2r, cvc, fvf, range_drv), each
  leaf's one source, edited in xschem; each device has the reason for its size as text beside it.
- `netlist/dahtia.spice`: the level above; `dahtia_open` leaves each loop's break ports apart for `stab`.
- `benches/*.sp`: one plain ngspice deck for each row (func, ac, step, noise, mismatch, thd, power, stab), and
  `range.sp` (the linear input range, for the datasheet).
- `tests/faults/`: planted faults (patches applied by signoff to a copy), each with the row that catches it.
- `tools/crossings.py`: the benches at the crossings of the specification's ranges outside the locked corners.
- `model/dahtia.va`: the Verilog-A model (OpenVAF); `benches/model.py` fits it at each corner to runs of the
  transistors and compares the two.
- `scripts/`: the measurement code in Python (THD, step overshoot and delay, loop gain by Tian's method),
  tested in `tests/`.
- `signoff/dahtia.toml` (benches and cells), `signoff/dahtia.limits.toml` (the locked specification rows,
  not edited here), `signoff/pending`.
- `docs/datasheet.md` with `docs/img/*.png`: generated by `tools/datasheet.py` (`make datasheet`) from the last
  whole `signoff run`.
- `docs/review.md` (the design review's findings and what shows each gone), `docs/failures.md`,
  `doc/design_review.rst` (cases from the second review of the plan).
