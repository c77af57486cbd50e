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
same circuit. Findings 13 to 17 and 23 (the third review, of the window at 1.62 V) and S1 to S10 (a review of
the dark-point servo's plan, made before it went into the circuit, by simulation of the servo without its IB
floor: scratch decks, schematic core, except where a row names a bench): the whole `signoff run` on commit
ea665b9 (README), `make crossings` (ten crossings, extracted core) and
docs/failures.md items 41 to 46.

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
| 13 | the window was sized at tt and collapses at 1.62 V and 85 C; ff at 1.62 V and 85 C never run | the core's dark current lowered where hot (the follower's current halved) and held up where cold (the dark-point servo above an IB floor, cells/dkp); crossings ff/1.62 V/85 C with high and low R added | `make crossings` (ten crossings, extracted core), the whole run | gone for THD at the top: -36.4 dB worst over the ten crossings (fs/low R/85 C; -28.4 before on the extracted core); open for the step (74.7 to 93.2 mV against 95), THD at the bottoms at 100 mVpp (-19.2 dB worst, met only at ff/0 C) and the transistors' delay spread at the four low-R hot crossings (4.14 to 4.44 ns against 4): signoff/pending, crossings |
| 14 | taking the follower's current out of M6 cuts the window: M7's triode bound binds at ff, 1.62 V, 0 C | half the follower's current, with the servo lifting IB at the cold corners (15.7 uA at ss_cold) | the headroom bench's m7_triode at the corners (whole run) and at the crossings; a scratch copy without the servo: m7_triode -30.8 mV at ff/1.62 V/0 C/high R | holds at the corners: m7_triode 55 mV at tt, 79 at ss_cold, 117 at ff_hot (whole run); thin at ff/1.62 V/0 C/low R, 9.5 mV (crossings) |
| 15 | a wider pair with VC1 and VC2max scaled down stops short and breaks noise and the bottom mismatch first | not taken (README, design section); the attempts of docs/failures.md item 26 (2x pair; VC1 0.30 V) | noise at tt, mismatch_tz_bottom, d7_offset (whole run) | not taken; noise 5.05 pA/rtHz, mismatch_tz_bottom -0.89 to +1.04 dB, d7_offset 0.83 mV, whole run |
| 16 | full scale at the range bottoms is out of reach with the listed levers; targets restated (150 mVpp at the corners, 100 mVpp at the crossings, 300 mVpp recorded) | the servo and the halved follower current; DC cancellation not built | thd_bottom (own row, 150 mVpp, whole run); the crossings' thd table at 100 and 300 mVpp; the datasheet's linearity table (300 mVpp) | open: thd_bottom -32.0 dB at tt, -28.3 at ff_hot (signoff/pending; docs/failures.md item 44); at the crossings (100 mVpp) -19.2 dB worst, met at ff/0 C only; 300 mVpp -7.3 to -19.6 dB, recorded |
| 17 | the input conveyor cannot hold the photodiode at the hs=0 bottom's full scale | the X, Z, top-up and replica units of cells/cci1 at 16.8/0.7 (CCI1_G no longer at its stall); the X sink and its replica at 16/4 | pd_bias_all (own row: 40 samples at ss_cold at the four extreme settings' full-scale DC current, dark included) | gone at ss_cold: 44.4 mV worst (limit 50; 102 mV over 300 samples before), whole run; at sf/1.62 V/0 C/low R the no-mismatch bias reads -132.7 mV at 200 uA (S9), no row runs there |
| 23 | a dark point at constant overdrive helps at low R only, needs a circuit the design lacks, and cannot be paid for with a wider pair | the circuit named and shown: cells/dkp (regular-Vt sense device, res_high_po degeneration, IBIAS-copy reference, MOS-cap integrator, 1:4 onto cci1's sinks); paid for by the halved follower; no wider pair | scratch operating points over seven corners and crossings (VGT_dark 0.365 to 0.473 V without the floor); the stab bench's dkp loop; power at tt | partly: VGT_dark follows the R corner (S1), and the floor that the speed rows need parks the servo at the hot corners (docs/failures.md item 43; loop_alive); power 362.6 uW at tt, whole run |
| S1 | (review of the servo plan) VGT_dark follows the R corner: 88 to 97 mV higher at high R than at low R at every process and temperature (Iref*Rs is an IBIAS copy times a poly resistor); process and temperature move it at most 22 mV | none yet; the fix named: a reference current of the V/R kind on the same resistor type, or no resistor term, with a low-Vt sense device re-centred | operating points of the schematic over 19 crossings (scratch decks, the servo without the floor) | open (signoff/pending, review_servo) |
| S2 | M7's triode margin at the top setting at low R, 0 C, 1.62 V: 7 to 8 mV at ss and ff (HEAD 104 and 75 mV); 4 of 20 mismatch samples saturated at ss/low R/0 C | none yet (S1's fix); the crossing ss/1.62 V/0 C/low R is not in `make crossings` | scratch operating points and a 20-sample run (the servo without the floor); the crossings' m7_triode at ff/1.62 V/0 C/low R | open: 9.5 mV at ff/1.62 V/0 C/low R with the floor (crossings); ss/1.62 V/0 C/low R not run (signoff/pending, review_servo) |
| S3 | the lowest-IB crossing (ss/1.62 V/85 C/low R, IB 4.8 uA) lost about 40 % of its bandwidth and its delay spread reached 6.9 ns | the IB floor (about 10.5 uA) and the X sink at 16/4 | `make crossings` (ac, delay) | changed by the floor: bandwidth 11.0 MHz at ss/low R/85 C (12.7 before the change), delay spread 4.44 ns there (3.95 before; signoff/pending, crossings) |
| S4 | the core's follower loop at the step current at ss/1.62 V/85 C/low R reads 13.9 dB (below the 20 dB floor; full scale -17.8 dB) | none; loop_alive is read at the locked corners only | a stab deck at that crossing (scratch) | open: no row runs the stab bench at the crossings (signoff/pending, review_servo); at the corners every loop but the parked servo at ff_hot reads 22.4 dB or more at the step current (whole run) |
| S5 | the servo loop's margin | - | the stab bench's dkp loop at every state | holds: 78.5 to 85.3 deg at 0.33 to 0.41 MHz, 37 to 42 dB (scratch, without the floor); with the floor 88.6 deg and 28.3 dB at tt, 86.9 deg and 34.5 dB at ss_cold, parked at ff_hot (whole run) |
| S6 | start-up: no zero-current state | - | 2 us and 200 us supply ramps at five corners and crossings, IBIAS 30 us late, DKP_D clamped to either rail for 20 us (scratch transients, the servo without the floor) | holds: every case comes up, IB to 98 % in 19 to 29 us, recovery in 13 to 18 us; not rerun with the floor |
| S7 | does the servo see the light or the range? | - | DC operating points from dark to full scale at 19 crossings; RANGE toggled at tt and ss/low R/85 C (scratch) | holds: IB unchanged to six digits, under 2e-5 with RANGE; no modulated-light run |
| S8 | the power bench read before the servo settled (25 to 30 us; settled +3.9 uW) | benches/power.sp averages over 80 to 100 us | power (whole run) | gone: 362.6 uW at tt |
| S9 | the photodiode bias at the hs=0 bottom with 200 uA and no mismatch: -73.0 mV at ss_cold, -132.7 mV at sf/1.62 V/0 C/low R | the X units at 16.8/0.7 (17) | pd_bias_all at ss_cold; no run at sf/low R/0 C | gone at ss_cold (17); open at sf/1.62 V/0 C/low R (signoff/pending, review_servo) |
| S10 | IB is 4.52 x I(Mnd), not 4 (the diode and the sinks at different VDS) | - | - | noted: the loop closes through MRss, so the ratio does not set the dark point |
| M1 | the shipped model file's defaults were never simulated: 1.09 dB low at tt | defaults written from the tt fit (`make model-defaults`) | row model_defaults (benches/model.py, tt) | gone: 0.031 dB at tt (signoff sim, model bench) |
