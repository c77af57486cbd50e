# Review table: every finding of the design reviews, and what in the project shows each gone

Two reviews: the first (findings 1 to 6) read the architecture plan before any circuit was drawn; the second
(findings 7 to 12) read the first cut of the whole receiver. The cases C1 to C3 come from the second review of
the plan, each checked on the circuit by the shortest simulation that shows it. Each row names the test or run
that shows the finding gone, or the reason it is still open.

Where the figures come from: for 1 to 6 and C3, the figures this file and the README held before this
table was remade, not rerun for it: the whole `signoff run signoff/dahtia.toml` on the leaf schematics
(estimated wire loads, no layout) at tt, ss_cold and ff_hot, and `make crossings` (tools/crossings.py: ac,
thd and step at four crossings outside the locked corners), both made on the circuit as it stood up to commit
c9495cf, before the second review's redesign (C3's vrefz run is on the rebuilt circuit). Findings 7 to 12, C1
and C2: the whole `signoff run signoff/dahtia.toml` on commit 65bd63f (the core extracted from its layout, the
other leaves schematic), and `make mismatch300` and `make crossings` (eight crossings, schematic core) on the
same circuit.

| # | finding | fix in the circuit | test or run that shows it | state |
|---|---|---|---|---|
| 1 | node C above the output stage's input window | res_high_po load to VSS (cells/cvc), C driven by CCI2's cascoded Z; I0 = VGS(replica of the follower's input device)/R + 2 uA, so C idles at VGS + R*(2 uA + IQ) and follows the window | `benches/ac.sp` (vc_dark_v, vout_dark_v) and `benches/thd.sp` (300 mVpp) at every corner; `make crossings` (ac, thd) at slow/low R and fast/high R | gone: THD -40.1 to -46.4 dB over the corners (limit -34), whole run; C idles at 0.70 to 0.81 V over the four crossings (C1) |
| 2 | CCI2 has no standing current in the dark | the replica conveyor (cells/cci2r) injects IQ = 3 uA into its own X node, so it delivers M7's dark current less IQ and the main X device keeps ~2.5 uA | `benches/stab.sp` (cci2, cci2r at vctrl 0.1 and 1.0), `benches/thd.sp`, `benches/mismatch.sp` (40 samples) | gone on the 40 samples (worst TZ deviation -1.26 dB, every loop >= 64 deg), whole run; reopened by 7 (300 samples) |
| 3 | 60 deg per loop cannot hold 10% overshoot in cascade | every loop's margin read at every corner and setting; CCI1's slow Miller loop (~0.4 MHz) keeps the input from peaking | `benches/stab.sp`, `benches/step.sp` | gone for overshoot: at most 4.3 % at every corner and setting, whole run; margins 64 to 90 deg, under the 70 deg target for the two conveyors' followers at vctrl = 1.0 (CCI1's margin in that run was read at its old break and is void: 12) |
| 4 | the range-bottom step is large-signal | CCI1's X device of 5 units with a 3.2 pF Miller cap; follower pull-up 8 uA; stab reads every loop again at the DC current of the 100 mV step | `benches/step.sp` at every corner (the step sized from each setting's TZ: ~67 uA at hs=0, vctrl=0.1); `benches/stab.sp` (NAME_step loops); `make crossings` (step) | gone: overshoot met everywhere, every stepped-current margin >= 60 deg, whole run |
| 5 | photodiode bias had no systematic term; the input range was wrong | CCI1 holds IN with DC loop gain, a 2 mV-sigma pair, Z from its own legs; VREF drives a gate only | `benches/mismatch.sp` (40 samples, dark and full scale); `benches/range.sp` (input range per setting and corner, docs/datasheet.md) | gone: worst 25.1 mV (limit 50), whole run; input range 4.7 to 6.1 uA at the top of hs=1, 98 to 120 uA at the bottom of hs=0 |
| 6 | the transimpedance law was off-centre | R set so that the top sits at 96.8 dBOhm at tt | `benches/ac.sp` at every corner, `benches/func.sp` (overlap_80_db) | gone: both TZ limits hold at every corner with 2.1 dB or more; overlap 2.60 dB at tt, 2.40 dB worst, whole run |
| 7 | the second conveyor's fixed IQ against a replica copy of a dark current of 20 to 45 uA: mismatch can leave the main conveyor with no current (one dead sample of 300 at ss_cold) | the second conveyor rebuilt (cells/cci2, cells/cci2r): the replica copies M16's whole current, and a fixed 6 uA keeps its diode's standing current | the 300-sample mismatch target (`make mismatch300`: the mismatch bench at ss_cold and ff_hot, 300 samples, recorded in docs/mismatch300.md, dead samples named) | gone: `make mismatch300` (docs/mismatch300.md) on 20d14eb (the circuit of 65bd63f), 300 samples at the top setting: no dead sample and none outside +-1.5 dB at ss_cold or ff_hot (first cut: one dead at ss_cold, 13 outside at ff_hot; worst now -1.33 dB at ff_hot), after the first conveyor's X-to-Z units were doubled in area (docs/failures.md, item 39; on 37e643c, before item 40's Cx, the worst was -1.47 dB: the drawn core's devices are numbered anew with each layout change, so the same seeds draw other samples); the 40-sample mismatch_tz row -1.08 to +1.12 dB, whole run |
| 8 | bandwidth and delay move with gain (CCI2's X impedance against M7's drain conductance); no wire load on the loop nets | the second conveyor rebuilt: a regulated common gate carries M7's current and a fast pair holds D7; the triode pair at 2.54/2.2 and a neutralizer (Cx, a diode and its copies into D7 and D16) against M7's gate-drain capacitance (cells/core); wire loads on every loop and bias net in netlist/dahtia.spice | `benches/bwspread.sp` (the bw_ratio row: largest over smallest bandwidth across VCTRL), the delay spread bench `benches/delay.sp` with scripts/delay.py (the delay_spread_tr row: the transistors' 50 % delay spread, rising and falling), ac at the crossings (`make crossings`) | gone: the whole run, with the wire loads: 13.0 to 20.6 MHz over every setting and corner (tt 16.3 to 17.9), bw_ratio at most 1.12 (first cut 2.4); the transistors' delay spread at most 3.58 ns (ff_hot; tt 2.67, ss_cold 2.43; first cut 15.8), after the triode pair at 2.54/2.2 and the core's gate-drain neutralizer (docs/failures.md, items 34, 35 and 40); at the eight crossings (`make crossings` on 65bd63f) at most 3.95 ns (ss, low R, 85 C; thin: 4.09 and 4.05 ns at ss and sf with low R before Cx went to 5.0 x 5.0, item 40), 12.7 MHz or more and max/min at most 1.14 |
| 9 | the signal stack runs out of headroom at 1.62 V and 85 C | the triode pair at VGT 0.40 V at ss_cold (cells/core) and the rebuilt second conveyor's current path; the rest being reworked | the headroom bench (`benches/headroom.py`: the headroom row, the smallest VDS - VDSAT of the named sources and cascodes, >= 50 mV; the m7_triode row), THD at the crossings (`make crossings`) | gone at the corners: every named source and cascode 76 mV or more from triode, M7 41 mV inside triode at ss_cold, THD -41.1 dB at ss_cold, whole run; at the eight crossings (`make crossings`, docs/crossings.md, on 65bd63f) every source and cascode 63.9 mV or more from triode and M7 in triode, but THD misses at ss and fs with low R at 85 C (-31.4 and -30.8 dB against -34), which lies in the core's gate drive (docs/failures.md, items 27 and 31; signoff/pending, crossings) |
| 10 | the second conveyor's offset far above its budget, and at VC2 = 30 mV it sets the gain | the rebuilt second conveyor: a slow precise pair trims the fast pair's offset | the bottom-setting mismatch row (mismatch_tz_bottom: the mismatch bench at vctrl = 0.1 in both ranges, 40 samples at ss_cold) and the d7_offset row (sigma of V(D7) - V(VC2) <= 1 mV) | gone: d7_offset 0.76 mV sigma (first cut 4.1) and mismatch_tz_bottom -0.93 to +1.18 dB (first cut 10 of 40 outside), 40 samples at ss_cold, whole run |
| 11 | the model row cannot fail: the model is fitted to the very runs it is compared with | parameters from block runs, the whole chain only for the comparison | `benches/model.py` (the model row: TZ across the control sweep in both ranges; the delay_spread row on the model; the model's 50 % delay beside the transistors' at each setting); the planted circuit fault cci2_bias_slip (tests/faults/, fails = spec:model) | gone: model/dahtia.va with block-run parameters (benches/model.py, model/fit.py, tests/test_model.py) is within 0.041 dB of the transistors' TZ at settings no block run used (whole run); its delay spread 3.03 ns at ff_hot against the transistors' 3.58; the planted fault cci2_bias_slip (the second conveyor's NB on the wrong line at the level above) fails the model row, whole run (faults 4 of 4) |
| 12 | the stability row printed margins without showing each loop alive: CCI1's return ratio had right-half-plane open-loop poles; loops not read at full scale | CCI1's Miller capacitor moved to the gate side of its loop break (cells/cci1), so the opened loop holds no Miller loop of its own and its return ratio is open-loop stable | `benches/stab.sp` reads every loop in the dark, at the step current and at full scale (0.3 V/TZ); scripts/loopgain.py prints loop_dc_db with the loop DC gain floor (the loop_alive row, >= 20 dB; a loop below it gets no margin) and refuses a loop whose phase shows an open-loop right-half-plane pole; tests/test_loopgain.py (a dead loop, a loop broken inside its own Miller loop, the dark, step and full-scale files) | gone for the reading: CCI1 read at its new break, every loop's DC gain printed with a 20 dB floor (row loop_alive), every loop read at full scale, and the two slow loops (the second conveyor's trim loop and the replica conveyor's DC loop) read at break ports of their own, 62.8 deg worst over every loop, whole run; the row shows a real open item: the core's follower at full scale at the range bottoms (-16.8 dB at ff_hot, -10.9 at tt, -8.6 at ss_cold), signoff/pending |
| C1 | node C leaves the output stage's window when resistors and transistors vary apart | I0 = VGS of a replica of the follower's input device over a res_high_po resistor of the load's type, plus 2 uA (cells/cvc) | `make crossings` (ac, thd) | gone for node C's window: at the eight crossings the output stage's devices keep 75 mV or more from triode and THD is -36.0 to -42.0 dB at six; the two misses (-31.4 and -30.8 dB at ss and fs with low R, 85 C) come from the core's own transfer, not from node C (docs/failures.md, item 31), crossing runs on 65bd63f |
| C2 | the core's gate drive at slow, 1.62 V, 85 C | low-Vt M6/M7 and replica from the start | `make crossings` (step, ac, thd) at slow/high R/85 C/1.62 V | open for THD: -31.4 dB at ss/low R/85 C/1.62 V and -38.5 dB at ss/high R (limit -34; signoff/pending, crossings); at ss/high R the 100 mV step reaches 86.7 mV at the hs=1 bottom, at least 14.9 MHz; at ss/low R the step reaches 61.4 mV (the core's input range, docs/failures.md item 32), crossing runs on 65bd63f |
| C3 | VREF must carry the photocurrent, but the benches drive it from an ideal source | CCI1 senses Y with a differential pair: VREF drives two gates and carries no DC current | `benches/power.sp` (the VREF source delivers under 1e-20 W); every bench drives VREF through 10 kOhm; `benches/vrefz.sp` (no row) sweeps that source resistance | gone: `signoff sim signoff/dahtia.toml vrefz --corner tt` (extracted core, top setting): with 10 kOhm, 100 kOhm and 1 MOhm, V(IN) - VREF stays -9.15 mV and TZ 98.05 dBOhm; the input-referred noise at 1 MHz is 5.42, 5.43 and 5.54 pA/rtHz (the resistor's noise voltage on IN charges the photodiode's 1 pF), so a source of up to 100 kOhm costs under 0.02 pA/rtHz |
