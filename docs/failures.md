# Design failures met, with their causes and fixes

Each was met in a simulation of the leaf schematics (ngspice 45, sky130A, typical corner unless named),
during the first cut of the whole receiver.

1. **Input-impedance peaking in the first conveyor (11 dB at 20 MHz).** The first CCI1 had a fast Miller
   loop (OTA gm ~35 uS, 128 fF). Its input impedance rises with frequency like an inductor, and with the
   1.2 pF at IN it formed a resonance: the transimpedance peaked 11 dB. Cause: a loop crossing near the input
   pole gm_X/C_IN. Fix: a slow loop (0.5 uA per side at L = 4, 3.2 pF Miller cap, crossing ~0.4 MHz) with a
   larger X device (gm ~190 uS, input pole ~25 MHz): peaking 0.5 dB, overshoot at most 5% at tt. The slow loop
   still leaves a small doublet (IN dips and recovers over ~1 us); its size is C_IN/(gm_X * recovery time).
2. **Z copies 47% above the X current.** X was one 10 um device, each Z leg a 2 um one; the low-Vt PMOS has a
   strong narrow-width Vt shift, so the legs carried 2.7 uA against 1.9 uA each. Fix: X, Z, the dark replica
   and the top-up are all made of the same 8/0.5 unit, repeated.
3. **PMOS steering switches could not pass the core's 0.15 V input.** A PMOS switch with its gate at 0 V is
   off at 0.15 V. Fix: NMOS switches (gate at VDD) for the range steering; leg 0 has an always-on NMOS so every
   leg sees the same drop.
4. **The second conveyor cannot draw its bias from VC2.** VC2 comes from a ~280 kOhm divider; a conveyor whose
   Y leg carries current would move it by tens of mV. Fix (plan change): CCI2 is a flipped follower (fast)
   inside a slow DC loop whose pair takes VC2 on a gate; the standing current IQ is injected into the replica's
   X node (a PMOS source), so that the replica delivers M7's dark current less IQ and the main X device keeps IQ.
5. **Replica dark current 30% high at ff_hot.** The dark replica's diode units were low-Vt PMOS in weak
   inversion (VSG 0.23 V at ff_hot), so their cascode went into triode and their VSD differed from the copies'
   by 0.3 V; the main CCI2 lost its standing current and the high-sensitivity top went dead at ff_hot. Fix: the
   mirror units are regular-Vt PMOS (VSG ~0.9 V), which keeps the wide-swing diode's cascode saturated.
6. **Converter input node 0.14 V from VDD at ff_hot.** The common gate's gate was two stacked low-Vt diodes
   below VDD; at ff_hot their VSG fell to 0.24 V, and the I0 source and the CCI2 Z copy went into triode (TZ
   6 dB low). Fix: a res_high_po drop of 0.45 V (4 uA * 0.11 MOhm) from VDD, with one diode matched to the
   common gate: the input node sits 0.45 V below VDD at every corner. (This stage was later removed
   with the common gate, item 9.)
7. **Second conveyor margin against bandwidth.** With one cell for main and replica, the replica's X device
   carries 30 to 45 uA and the main's 2 uA, and no size served both: at high current the flipped follower's
   margin fell to 47-55 deg, and a gate capacitor that restored it slowed the main loop at vctrl = 0.1 so much
   that the bandwidth fell to 5.3 MHz (M7's 110 uS drain conductance takes the signal when D7 is not held).
   At ff_hot the replica's 4/1 X device and cascode could not even carry its 45 uA (its loop gain fell under
   1). Fix (plan change): the replica is its own cell, cells/cci2r (X devices 4/1 with 6/0.5 cascodes, 0.5 uA
   follower bias, the IQ source); the main cci2 keeps small X devices and a 34 fF gate capacitor through a
   37 kOhm lead resistor: >= 63 deg and >= 6.2 MHz at every corner.
8. **Low-Vt PMOS below L = 0.35 um has no model** ("could not find a valid modelname"); switches use the
   regular-Vt 1.8 V devices.
9. **Distortion from the converter's stack (-25 to -32 dB).** VDD, CCI2's Z copy, its cascode, a common gate
   and node C (up to 1.2 V) left no room for three saturated devices: the Z cascode ran in triode at tt and
   ff_hot and the common gate at ss_cold, and the Z current split non-linearly. Fix (plan change): CCI2's
   cascoded Z drives the res_high_po load directly; its cascode (gate at PC) is the converter's common gate,
   and cells/cvc keeps the load and I0. THD -36 to -42 dB over the corners.
10. **Noise 6.6 to 7 pA/rtHz.** The bias diodes' noise reached the core 1:1 through the PB and NB lines, the
   replica's noise reached D7 (its gate filter did not slow it: its loop crossed near 11 MHz), and the X sink
   and follower sources had 1/f noise at L = 1-2. Fix: RC filters on PB (0.75 MOhm, 3.2 pF), on the X sink's
   gate, on the follower level and on M16's gate; L = 4 on the NMOS copies and L = 2 on the follower sources.
   4.9 pA/rtHz at tt.
11. **One mismatch sample of 40 dead, sigma 0.8 dB.** The main CCI2's X device worked near weak inversion at
   its 2 uA standing current, so its copy to Z varied ~9% per sample, and the replica's excess current could
   exceed IQ. Fix: the main's X device at W/L 2 (3/1.5: gm/Id ~11 at 2.5 uA, still 0.1 V of VSD to spare at
   10 uA and 1.62 V, where W/L 1 left the copy in triode and THD at -22 dB), IQ raised to 3 uA with the
   replica's follower bias cut to 0.5 uA: sigma 0.66 dB, worst sample -1.24 dB.
12. **Node C left the output stage's window with the resistor** (second review, case 1): C idled at R*I0
   with I0 a bias copy. Fix: I0 = VGS(replica of the follower's input device)/R + 2 uA, so that C idles
   at VGS + R*(2 uA + IQ) and follows the window; see docs/review.md (case C1) for the crossing runs.
13. **The tracking current 33% high, and the load shunted.** The 1:2 mirror that copies the V-to-I current
   into node C was at L = 0.5: its diode sits at VSD 0.4 V and its copies at ~1 V, so DIBL made the copy
   33% high (C idled at 0.95 V at fast/high-R/hot, THD -23 dB there), and the copies' output conductance
   took 1.4 dB off the transimpedance. Fix: L = 2 (8/2): C idles at 0.77 V at tt, THD -40 to -46 dB.
14. **The model stalled in transient** ("Timestep too small" on an OpenVAF implicit equation): a factor that
   moves with VCTRL multiplied a `ddt()`. Fix: the factor moved inside the `ddt()`; each model run takes ~0.1 s.

## The second conveyor rebuilt, and the core drawn

Met in `signoff sim signoff/dahtia.toml BENCH --corner C` runs on the leaf schematics (the core's
extraction from the last items on), during the rebuild of the second conveyor (design review 7 to 10).

15. **M7 left triode at the top setting** (review 9). M6/M7 at 3/2 had VGT 0.34 V at ss_cold against
   VDS 0.30 V (VDSAT 0.26 V). Fix: the pair and its replica at 3/2.6 (W/L 1.15): VGT 0.40 V, VDSAT 0.35 V
   at ss_cold (m7_triode 48 mV).
16. **A flipped follower cannot hold D7 at VC2 = 30 mV** (review 8). Every device whose source is at D7
   takes its current out of M7's dark current (4.4 uA at tt, vctrl = 0.1), while g7 = I7/VC2 is ~140 uS:
   the follower and X device had 1.3 and 2.9 uA, and the pole gm_c*gm_p/(C_G*g7) sat at ~8 MHz. Fix
   (attempt 1): a regulated common gate Mg that carries all of M7's current up to a node R, its gate
   driven by a PMOS pair whose gates take no current from D7; the replica's copy of the dark current enters
   at R, and a fixed 6 uA sink there sets the diode's standing current. tt bandwidth 17.8 to 20.2 MHz
   over every setting (was 7.3 to 17.2), but the loop had 45 deg at VC2 = 0.3 V.
17. **The regulated loop's margin against its speed.** 50 fF on Mg's gate gave 69 deg; after Mg was widened
   to 24/0.5 (item 19) the same cap slowed the loop at VC2 = 30 mV (bandwidth 13.3 MHz, max/min 1.33 at tt),
   and without it the margin fell to 60 deg at VC2 = 0.3 V (the 2/2 mirror's pole). Fix: no cap, a 1/1
   mirror and a 4/0.5 pair (the slow loop trims their offset): 77 deg at VC2 = 0.3 V, 89 deg at 30 mV,
   bandwidth 15.6 to 17.6 MHz at tt, max/min 1.13.
18. **TZ 1.6 dB low at ff_hot.** The replica's copy into R (12/1.5) sat near triode at 32 uA and 85 C:
   its 8 uS output conductance took a fifth of the signal from the 34 uS diode (94.97 dBOhm). Fix: W/L 16,
   then 18/3 (item 21): 96.0 dBOhm at ff_hot.
19. **The second conveyor's offset 3.6 mV sigma** (review 10; 40 samples at ss_cold, vctrl = 0.1) with one
   fast pair. Fix: a slow precise pair trims the fast pair's offset through a small trim pair: 1.39 mV with
   a 24/4 pair and 1/8 mirror, 1.08 with a 2/16 mirror, 0.71 with a 48/8 pair; 0.86 mV in the final
   sizes (regular Vt, 1/20 low-Vt mirror).
20. **High-Vt pairs at ss_cold.** pfet_01v8_hvt reads |Vt| 1.18 V at ss, 0 C: the pairs' tails fell 90 to
   141 mV into triode at VC2 = 0.3 V and 1.62 V. Fix: regular-Vt pairs, tails on a local low-VDSAT line PL
   (an 8/1 diode at 2 uA) instead of PB (0.26 V VDSAT at ss_cold); Mg at 24/0.5 so its VGS stays under the
   fast pair's drain limit at ff_hot.
21. **The replica's X device: triode, then starved followers.** With an X cascode the 4/1 and 12/1.5 X
   devices ran in triode at 45 uA (ff_hot); a W/L 16 lvt device without it left its follower source MF 8 mV
   into triode at ff_hot, vctrl = 0.1 (VSG 0.35 V); a regular-Vt one put the follower device Mc 0.34 V into
   triode at ss_cold. Fix: 9/1.5 lvt, no cascode (MF 73 mV). Its copy into R then ran 2 uA high at ss_cold
   (VSD 1.3 V against 0.8 V at the copy), which lifted node C by 80 mV and took THD to -33.1 dB; L = 3 (18/3)
   brought C down by 16 mV and THD to -34.2 dB (thin: see crossings).
22. **The first conveyor's sinks and tail 19 to 46 mV from triode** (review 9). Fix: the NC diode at 0.5/3
   (NC higher) and a low-Vt sense pair (its tail node higher): every named source and cascode keeps at least
   56 mV at tt, ss_cold and ff_hot.
23. **Drawn followers 0.46 dB low.** The core's followers and their sources drawn as two 4 um fingers
   simulated 0.46 dB below the schematic: the kit's models are binned by finger width. Fix: one finger each,
   as in the schematic: the extracted core is within 0.05 dB.

24. **Range-bottom TZ spread 0.62 dB sigma, one sample of 40 outside +-1.5 dB in each range** (review 10,
   after item 19). A scratch run split each sample's TZ into the chain's factors (40 samples, ss_cold, hs=1,
   vctrl = 0.1, zero-volt probes at ZIN and C): VC1 0.37 dB sigma, nearly all of it from IB1 (0.36 dB; R1
   0.03); CCI1's copy 0.23; D7 0.23; the rest of the mirror 0.3; the converter and output stage under 0.03.
   IB1 is M9r's copy of PB, and PB came from one 4/1 diode (4 um2). Fix: the PB diode as four 4.65/1 units,
   two in series in each of two legs: four times the gate area, and with L = 1 units its VSG tracks the 4/1's
   within 2 mV at tt, ss and ff (a single 8/2 sat 25 to 35 mV higher and moved every L = 1 copy: 404 uW).
   VC1 0.24 dB and TZ 0.50 dB sigma; the row: -0.90 to +1.34 dB over 80 samples; power 391 uW and noise
   5.52 pA/rtHz unchanged.

Still missed after these attempts (signoff/pending holds each with its best figure): the transistors'
delay spread (the range bottoms' large-signal step in the core: 6.8 to 9.7 ns against 4) and the core's
follower loop at full-scale current at the range bottoms (the input range, not the second conveyor).

## The model rebuilt from block runs

Met in `signoff sim signoff/dahtia.toml model --corner C` runs and in scratch runs of single leaves (the
core extracted, the other leaves as schematics).

25. **The model's row could not fail, then could not be built** (review 11). The first model's law and
   dynamics were fitted to the very whole-receiver runs it was compared with (0.001 to 0.04 dB whatever the
   circuit), and on the rebuilt second conveyor its cubic denominator, quadratic in VCTRL, went unstable
   (a3 < 0 at vctrl = 0.47) and the bench stopped. Fix: the model built block by block (model/fit.py, each
   block fitted on its own runs): tz_err_db 0.020, 0.021 and 0.038 dB at tt, ss_cold and ff_hot. Two misses
   on the way: the first chaining of the block responses took cci2's Z output conductance at node C
   (0.55 uS) with the wrong sign and read 0.42 dB high (with the right sign 0.01 dB); and the core's
   responses normalised at 10 kHz, where D7's doublet already acts, biased the dynamics fit (0.27 deg
   left on an exact synthetic response; normalised at 10 Hz, where the model's response is 1: 0.0003 deg).

## Rows left open, with their analysis

26. **The core's follower loop is dead at full scale at the range bottoms** (row loop_alive, review 12; the
   stab bench reads -12.7 to -19.4 dB there, every other loop and state 23 dB or more). Full scale is the
   photocurrent that moves OUT by 300 mV: 0.3 V / 7.0 kOhm = 43 uA at the hs=1 bottom (tt), 214 uA at the
   hs=0 bottom, of which the core takes a fifth, 43 uA; with its 10 uA dark current M6 must carry about
   53 uA. In triode I6 = beta6 * (VGT * VC1 - VC1^2/2); the dark point (10 uA at VGT 0.47 V, VC1 0.15 V)
   gives beta6 = 169 uA/V^2, so 53 uA needs VGT = 2.2 V, while the follower's source M9 leaves G at most
   about 1.1 V over Vt at 1.8 V: the core tops out near 26 uA, an input range of about 16 uA (the range
   bench: 16.2 uA at tt). Widening M6/M7 threefold puts the dark VGT near 0.16 V, under VC2 = 0.3 V, so M7
   leaves triode at the top setting; a threefold VC1 cuts the gain threefold, which a threefold R would have
   to win back at node C (its swing, its pole and the converter's noise). The full-scale state of the range
   bottoms lies outside this core's input range (architecture section 5 names that second limit).
   Correction from operating points of the schematic core at tt: M6 carries 18.3 uA in the dark (10 uA
   from the conveyor's Z and the follower M8's 8.5 uA), G sits at 0.94 V, gm6 is about 44 uS, and the
   core stays linear up to about 24 uA of photocurrent. The loop's DC return ratio is about
   (gm6/gds6) * gm8/(gds8 + gds9), with gm6/gds6 ~ VC1/(VGT - VC1): at full scale both factors fall, as
   VGT rises and as M9 (VDSAT 0.31 V on PB at ff_hot) reaches its knee (gds9 0.3 -> 11 uS). With dark
   current I6d the core adds at most dI6/I6d ~ (VGT_max - VGT_d)/(VGT_d - VC1/2), ~1.85 at tt against
   the 2.0 that full scale needs; hot mobility makes ff_hot worse. Three attempts, each on the schematic
   core (signoff sim stab and the side rows at tt and ff_hot), none taken:
   - attempt 1: M6/M7/M15/M16 at 2x width (5.08/2.2): loop_alive 27.7 dB at tt, 22.3 at ff_hot, but
     m7_triode -60.5 mV (M7 saturates at the top setting); 1.5x: 21.0 and 3.8 dB, m7_triode -7.9 mV.
     ff_hot needs about 2x, the top setting allows at most about 1.45x;
   - attempt 2: VC1 at 0.30 V (R1 doubled) and the converter's R doubled to keep TZ (I0's resistors
     with it), the pair at 2.03/2.2 to keep the dark VGT near 0.42 V: loop_alive 20.3 dB at tt, 1.7 dB
     at ff_hot (G needs ~1.72 V, where M9 sits at VSD 0.26 V against VDSAT 0.31 V); noise 6.08
     pA/rtHz (the core's gain halved, so the later stages count double) and overshoot 19.9 % at the
     hs=0 bottom: both rows missed; power 334 uW;
   - attempt 3: attempt 2 with M9, M9r and M18 at 32.8/2 on a local low-VDSAT line (VDSAT 0.18 V at
     ff_hot): 24.5 dB at tt, 6.8 dB at ff_hot (full scale 40.5 uA puts G at 1.75 V); noise 6.50 pA/rtHz,
     overshoot 19.0 %: missed.
   The row stays open with -16.8 dB (ff_hot), best figure in the circuit; a further attempt would spend
   attempt 2's freed power on the core's dark current with a 2x pair, and then retune the neutralizer.

## The step delay across gain

Met in `signoff sim signoff/dahtia.toml delay --corner C` runs (twenty transients each, extracted core) and
scratch runs of the core with its conveyors.

34. **The transistors' 50% step delay spread 7.4 ns at tt, 6.8 at ss_cold, 9.7 at ff_hot** (row
   delay_spread_tr, after items 16, 17 and 20). The model built from block runs (item 25) showed most of it
   small-signal: the model alone spread 6.3 ns at tt. M7's gate-drain capacitance (27 fF at VC2 = 30 mV with
   the 3/2.6 pair) feeds the gate's step into D7 against gm7 = beta*VC2 (9 uS there): a right-half-plane zero
   near 55 MHz at the range bottoms, ten times higher at the top; and the second conveyor's node pole, set by
   the capacitance on D7 and on Mg's gate, moves with VC2. Fix: the triode pair at 2.54/2.2 (the same W/L on
   72% of the area; layout/core.tcl's size line with it); a neutralizer in the core, Cx (a 3.6 x 3.6 MIM, 28 fF, from the
   pair's gate to NP, above Cgd7 at 30 mV) whose current the diode Mpd and its 1:1 copy Mpo take out of
   D7 with the sign opposite to Cgd7's, its twin Mpt feeding D16 so the replica cancels the copy's DC, on a
   0.8 uA sink Msk from the filtered follower level (1.9 uA after item 35); and Mg at 8/0.5 (24/0.5). 2.8, 2.6 and 3.6 ns at tt,
   ss_cold and ff_hot before the output-path and supply changes of items 27 to 33, 2.7 ns at tt after them.
   Costs: noise +0.1 pA/rtHz, the bottom-setting mismatch row's widest sample +1.45 dB of 1.5 (thin), the
   core's layout grows by the neutralizer beside the followers.

35. **The range-bottom step overshot 13.2 % at ss_cold** (row overshoot, limit 10; the whole run after
   item 34: 10.2 to 13.2 % at hs=0 and hs=1, vctrl = 0.1, rising and falling; 5.5 % before it). The
   output rose in one fast peak ~25 ns after the edge with no ringing after it: the neutralizer's
   current came late, after M7's own gate-drain feedthrough, through NP's pole (the diode Mpd at 0.8 uA
   against Cx and three 4/1 gates). Step runs of the whole receiver on the extracted core, Cx alone
   varied: none 7.7 %, 2.6 x 2.6 8.5 %, 3.0 x 3.0 10.2 %, 3.6 x 3.6 13.4 % at ss_cold, while the
   transistors' delay spread at ff_hot went 5.8, 4.1, 3.8 and 3.3 ns: Cx alone cannot meet both rows.
   A series resistor of 100 or 200 kOhm with Cx: 14.3 % (no gain). Msk at 0.84/4 (1.9 uA in the diode,
   2.2 uA in each copy): 7.4 % at ss_cold and 3.6 ns at ff_hot (1.5x, 0.63/4: 10.1 %; 2x with Cx at
   4.0 x 4.0: 9.6 % and 3.3 ns); the whole run then met every row but loop_alive (7.1 %), but at the
   fs/high R/85 C/1.62 V crossing the twin's 2.2 uA into D16 left the replica conveyor's follower
   source MF 13 mV from triode (limit 50; 64 mV before). Fix: Msk at 0.84/4 with the copies Mpo and Mpt
   at half size (2/1, ~1.1 uA each) and Cx doubled to 5.1 x 5.1 (55 fF), so the same neutralizing
   current reaches D7 with NP about as fast: step runs 5.8 % at ss_cold, 4.5 % at tt, delay spread 3.3
   ns at ff_hot and 2.6 at tt; MF back above 64 mV at that crossing (`tools/crossings.py --only
   fs_highR_hot_lowV headroom`). The whole run then met every row but loop_alive (overshoot 5.6 % at
   ss_cold), but `make crossings` on the schematic core read 10.0 and 10.1 % at the fs/85 C/1.62 V
   crossings (hs=0 bottom). Cx at 4.6 x 4.6: 7.4 and 7.5 % there, delay spread 3.62 ns at ff_hot;
   taken: 4.8 x 4.8 (49 fF): 8.4 % there, 3.46 ns at ff_hot (`signoff sim ... delay --corner ff_hot`);
   the whole run on it: overshoot 4.8 % at the ss_cold range bottom, 5.3 % worst (ff_hot, top).

## The output path at the 1.62 V crossings

Met in `tools/crossings.py` runs (thd, headroom, step, ac, bwspread at the eight crossings, schematic core)
and `signoff sim signoff/dahtia.toml BENCH --corner C` runs at the locked corners (extracted core), with DC
sweeps of the photocurrent to read each stage's static transfer.

27. **THD -23.7 to -34.0 dB at seven of eight crossings, -34.2 dB at ss_cold.** The static transfer of each
   stage showed the main conveyor's Z copy Mpz against its diode Mp as the worst stage (-25.8 dB at
   fs/high R/85 C, where its incremental copy gain fell from 0.98 to 0.79 across the swing): node C's top
   reached 1.15 to 1.23 V, 0.39 to 0.47 V under VDD, at Mpz's triode edge (VDSAT 0.39 V on slow PMOS). C
   swung 0.36 V for 300 mV at OUT (the output stage's input device lost ~16% of its gain to body effect)
   and idled 0.21 to 0.36 V above the output stage's VGS, R * 6.6 uA of it in direct proportion to the
   load resistor (39 to 53 kOhm over the crossings). Fix (attempt 1): the output stage's input device M1
   (and its replica Mr1 in cells/cvc) with its body on its source in its own p-well (gain ~0.97, C swings
   0.31 V, VGS1 50 to 80 mV lower); a wider shunt M2 (VDSAT 0.06 to 0.09 V); the converter's I0 taken from
   the tracking copies (1.43 VST/R) with 0.5 uA fixed, and 4.5 uA of IS taken off at Z, so OUT idles 0.16
   to 0.29 V over every corner and crossing; R 91 squares (TZ 0.4 dB above the first cut: function 2.20 dB
   worst). THD -36.3 to -42.1 dB at six crossings, -41.6 dB at ss_cold; -32.2 and -31.4 dB remain at
   ss and fs with low R at 85 C (item 31).
28. **The plain FVF's window with a low-VDSAT shunt.** With M2 at W/L 6 the shunt's VGS fell to 0.60 to
   0.69 V, and M1's drain (= M2's gate) left M1 49 mV into triode at the top of the swing at sf/high R/85 C.
   Fix: a low-Vt follower Msf (body on its source, ~1.4 uA into a 0.43 MOhm load) between M1's drain D1 and
   the shunt's gate: D1 sits 0.38 to 0.49 V higher, M1 keeps 0.33 V or more, MI 0.18 V or more.
29. **The level-shifted FVF at 15 deg.** With the compensation left on the shunt's gate behind the follower,
   and a 4/0.5 follower at 1 uA, the loop crossed at 41 MHz with 15 deg (the follower's pole near the
   crossing); 0.6 pF on D1 gave 62 to 67 deg at 26 MHz. Fix: 1.2 pF on D1, the loop's high-impedance node,
   M2 at L = 0.5: 74 deg at ~13.5 MHz at tt, ss_cold and ff_hot. The stage still follows C up to
   gm1/200 fF, so the receiver's bandwidth rose (tt 15.6 -> 17.6 MHz worst).
30. **Noise 5.67 to 6.09 pA/rtHz on the way.** A 1:3 tracking copy (to save its branch current) raised the
   input noise by 0.15 pA/rtHz; an RC filter on the copies' gate line (0.93 MOhm, ~1.3 pF) made it 6.09,
   the resistor's own noise at 1 MHz being larger than the diode's it was meant to filter; the replica's
   follower source MF on a weak-inversion line PL (4/1 at 1 uA) passed the line's noise 1:1 into node R
   (+0.09 pA/rtHz; a noiseless copy of the line's voltage, used to locate it, did not help, a noiseless
   MF bias would have). Fix: the 1:2 copy with its mirror at L = 8 (W/L 1.25), and PL in moderate
   inversion (4/2 at 2 uA): 5.51 pA/rtHz at tt (5.52 before), MF and Mot 0.12 V or more from triode.
31. **THD at ss and fs with low R at 85 C stays under -34 dB** (-32.2 and -31.4 dB). In the transient the
   core's own M7 current already reads -32.0 dB at fs/low R (-34.1 at ss/low R): there the core's gate G
   runs 1.10 to 1.25 V at 1.62 V, its follower source M9 (PB) loses 3% of its current near triode and M6's
   drain moves 3 mV of 140 mV, so the triode pair's ratio moves with the signal. Attempt 2: Mp and Mpz at
   12/3 (L = 3): -33.2 and -32.7 dB, not taken (the Z copy's fault patch names the 6/1.5 devices, node R's
   capacitance doubles, and the core's -32.0 dB stays). Attempt 3: the replica's X and Z devices at 27/3
   (less of its Z copy's output conductance at node R): -32.2 and -31.2 dB, no gain. The rest lies in the
   drawn core (cells/core.sch, layout/core.tcl), not in the output path. After items 34 and 35 (the pair
   at 2.54/2.2, the neutralizer): -31.4 and -30.8 dB (`make crossings` on b7e34cc, on 37e643c and on 65bd63f).
   Diagnosis on 65bd63f (scratch runs of the thd bench at fs/low R and ss/low R, 85 C, 1.62 V): with M9
   replaced by an ideal source of its own 8.69 uA, -40.4 and -40.6 dB, M7's second harmonic falls from
   124 to 24 nA and its fundamental rises 6.6 %. G idles at 1.11 V and, with the sine's mean current,
   swings 148 mV pp up to 1.26 V, 36 mV from M9's knee (VDSAT 0.327 V on slow PMOS at 85 C); M9's current
   then moves 140 nA at 1 MHz and 22 nA at 2 MHz. That error enters the core twice: as input current, and
   through M8 (gm8 133 uS) as a move of M6's drain, which the loop answers by moving VGT (VGT - VDS6)/VDS6,
   about 3 times as far, and M7 turns into current: 2.3 times M9's error again, about 94 nA at 2 MHz
   together. M9's gate on a clean copy of PB changed nothing (-30.8 and -31.4 dB). Attempts 4 and 5, not
   taken: M9, M9r and M18 at 16.4/4 on PB: -29.3 and -31.1 dB (M9's 2 MHz current unchanged; the L = 4
   device leaves the bias line's ratio, 7.7 uA), and the delay spread at ss/low R 4.24 ns; at 16.4/2 on
   a local line (a 4.1/2 diode on a 1.76/4 sink from IBIAS): -32.1 and -31.0 dB, and 4.85 ns (the wider
   drains on G). What is left is M9's knee at 1.62 V and 85 C (a cascode has no room under G's 1.26 V
   peak) or less swing at G (a wider pair, which M7's triode margin at ff/0 C, 21 mV, does not allow).
32. **The 100 mV step reaches 64 to 66 mV at low R and 85 C** (89 to 93 mV at high R, 95 to 96 mV at
   ff/0 C). Not the output stage: in a DC sweep at ss/low R/85 C, hs=1, vctrl=0.1, with 14 uA of the
   16 uA step, M2 keeps 77 to 143 mV from triode, while the core's follower source M9 is 121 mV into
   triode (its current falls from 8.7 to 6.4 uA) and M6 takes 11.8 uA of the 14 uA: the core's input
   range at the range bottoms (item 26), left as it is.

## Supply rejection

Met in `signoff sim signoff/dahtia.toml psrr --corner C` runs (benches/psrr.sp, extracted core) and scratch
ac runs with the supply alone rippled, each block on its own supply source, and single devices' supply
terminals rippled.

33. **Ripple on VDD reached OUT at +4 dB at 1 MHz at the range bottoms, +13.5 dB at 10 MHz at the top**
   (tt; input-referred 8.6 uA/V at the top, 1.1 mA/V at the hs=0 bottom, 1 MHz). Paths, by block at tt, top,
   1 MHz: cci1 0.71 V/V of OUT, cci2 0.60, cci2r 0.09, cvc 0.05, core 0.04, partly cancelling. In cci2 the
   slow loop's integrating capacitor Mcs was a PMOS cap to VDD (so VS rode the supply against OA on VSS,
   between the trim pair's gates: D7 0.33 V/V), and the slow pair's body sat on VDD (the body effect moved
   its tail, and 384 um2 of gate passed it to VC2: 0.17 V/V); M7 turns D7's ripple into signal current,
   g7 * v, about 42 uA/V at vctrl = 0.1. In cci2r the MOS cap Mcc to VSS held the X/Z gate still against the
   supply, so the Z copy fed the ripple into N7. Fix: Mcs a low-Vt NMOS cap to VSS (2.9 pF at every corner;
   the PMOS cap had been 1.0 pF at ss_cold), the slow pair's body on its tail in its own well, with 0.93 MOhm
   (Ry) from VC2 to its Y gate as Rf has on the X side (the body change alone added 0.13 pA/rtHz), and cci2r's
   cap an 80 fF MIM to VDD. Range bottoms at 1 MHz: -22 to -31 dB at every corner; noise 5.52 -> 5.43
   pA/rtHz; every row unchanged. The slow trim loop, read at a break at Mx1's gate in a scratch run (the stab
   bench has no break there), went from 47 deg at ss_cold to 62 to 66 deg at every corner. Not met: 10 MHz at
   every setting and 1 MHz at the top (-4 to -6 dB at the top at 1 MHz, +12 to +15 dB at 10 MHz). What remains
   is cci1's X node: its X units are PMOS on VDD and the 3.2 pF Miller capacitor makes them a diode at high
   frequency, so IN follows VDD, and the current that charges the photodiode's 1 pF is conveyed to Z as if it
   were photocurrent (61 of 73 uA/V input-referred at 10 MHz; with 0.01 pF on IN that part falls sixfold).
   A ground-referenced X node needs VDD - VSG(X) >= VREF + ~0.15 V: regular-Vt X units take VSG 1.05 V at
   ss_cold, leaving their gate at 0.57 V against IN at 0.89 V; low-Vt units leave ~0.1 V in the dark and
   nothing at full scale. That is an architecture decision (the input conveyor's topology, or VREF and the
   supply window), left open: no row holds supply rejection, and the datasheet states it.

## The noise stretch (4 pA/rtHz at 1 MHz, tt)

Scratch runs of the noise bench's deck printing each device's contribution, and `signoff sim
signoff/dahtia.toml noise --corner tt` runs (extracted core) on a copy of the tree before item 35. None is in
the circuit; the stretch row stays missed at 5.52 pA/rtHz (the limit of 6 is met).

Shares of the input noise power at 1 MHz (tt, hs=1, vctrl = 1.0): cci1 30.5 % (its X sink Ms, 8/4 at
9.8 uA, 13.4 %, thermal; the X and Z units 6.9 and 6.1 %), core 29.3 % (M6 9.3 %, the triode channel itself;
M9 7.2 %; M8 3.8 %; M7 and M16 3.6 and 3.7 %), cci2 23.8 % (2.69 pA/rtHz in quadrature, 62 % of it the fast
pair's 1/1 NMOS mirror Mm1/Mm2 in 1/f; node R's diode, its copy and the sinks together about 1.2 pA/rtHz, so
the 2.7 pA/rtHz that items 10 and 30 laid on them belongs mostly to the mirror), cci2r 10.6 %, cvc 3.8 %.

36. **Attempt 1: the second conveyor's mirror longer.** Mm1/Mm2 from 1/1 to 0.5/2 (its 1/f falls about as
   1/L^2 at a fixed current): 5.52 -> 5.27 pA/rtHz; the cci2 loop 67.9 -> 63.9 deg at tt, 62.8 at ss_cold;
   overshoot 8.3 -> 8.8 % at tt. L = 4 (W = 1) gave 5.19 with its pole further down than the 2/2 size that
   item 17 had already rejected for margin.
37. **Attempt 2 (on 1): the first conveyor's X sink degenerated.** Ms as ten 0.8/4 units over 10 kOhm of
   res_high_po (0.1 V), copying a local degenerated diode fed from a five-high stack of PB units (NBH),
   the replica sink MRss likewise, the cascodes at 8/2 and NC lifted by 3.7 kOhm under its diode: 5.27 ->
   4.94 pA/rtHz; TZ, bandwidth and stability unchanged, power +1.0 uW; the smallest headroom at ss_cold
   76 -> 72 mV, at ff_hot 111 -> 94 mV; 15 kOhm (4.92) put the replica's cascode 50 mV into triode at
   ss_cold. With attempt 1, the range-bottom overshoot at ss_cold rose by 0.8 %, before item 35's fix.
38. **Attempt 3 (on 1 and 2): the mirror at 0.5/3.** 4.86 pA/rtHz, but overshoot 9.7 % at tt and 15.3 % at
   ss_cold (limit 10), margins 61.2 deg at ss_cold: reverted.

Not taken: 1 and 2 together still leave the stretch 0.94 pA/rtHz short, for a thinner margin in the
cci2 loop (63.9 deg against 60) and in the overshoot at ss_cold, and 4 mV less headroom at ss_cold;
neither was run through the mismatch, THD, delay or crossing benches. What remains is the core (36 % after
both attempts: M6 11.6 %, M9 9 %), whose M6/M7 channel noise falls only with less dark current or a higher
VC1, and 4 pA/rtHz needs about a third of the input noise power removed, most of it there.

## The 300-sample record at ff_hot

39. **Two or three of 300 samples outside +-1.5 dB at ff_hot, the top setting** (`make mismatch300` on
   commit dc58543: -1.64, -1.75 and -1.70 dB, sigma 0.45 dB; on b7e34cc: -1.71 and
   -1.74 dB, sigma 0.44 dB; none dead; ss_cold none outside, worst -1.44 dB). The record on 6e17468 had none outside (worst -1.46 dB), the one on ca71507 four; these are
   different draws, not a better and a worse circuit: signoff fixes a seed a sample, but the drawn core's
   extraction numbered its devices anew when the layout changed (Cx was X39 in the extracted netlist,
   then X44), which changes the order in which each device's mismatch is drawn, so the same seeds fall
   on other devices. Checked by rerunning samples 31, 103 and 300 of the dc58543 record's decks with the neutralizer's
   copies put back to 1:1 (the 6e17468 circuit) in the extracted netlist: -1.62, -1.71 and -1.69 dB,
   so the neutralizer does not set them. In its sample 103 (ngspice on that deck, with signoff's
   compatibility mode hsa): VC1 and VC2 within 1 % of the mismatch-free run, but node C idles 124 mV
   low (0.545 V against 0.669 V), the main path brings 29.8 uA through Mg against 32.4 uA, the replica
   conveyor's Z brings 31.2 uA against 30.7 uA, and node R's diode Mp is left with 4.6 of its 7.6 uA;
   TZ at node C is 1.75 dB low with the output stage's gain unchanged. An ac run at 10 kHz of sample 103
   of the b7e34cc record (-1.74 dB there) places the loss upstream of node R: the signal current reaching Mp (its gm times the swing of
   N7) is 19 % below the mismatch-free run's, and the Z copy keeps its ratio to Mp (gm 35.3 against
   33.9 uS, 49.2 against 47.5 mismatch-free), so node R's low standing current is a symptom, not the
   cause; the core's follower source M9 keeps 0.65 V over its knee in that sample. Then the same deck
   with the mismatch of one cell's transistors, or of one group of cci1's devices, set to zero (a copy of
   the kit's four MOSFET subcircuits with the mismatch term multiplied by 0, so every other draw stays
   as it was; scratch runs, not in the project): -1.74 dB with all, -0.02 dB with cci1's off, and
   -1.37, -1.62, -1.86 and -1.76 dB with cci2r's, cci2's, the core's and bias's off; within cci1, the Z
   units MZ0-4 off give -0.85 dB, the X units MX0-4 -1.15, the replica units MR0-4 -1.26, MRd0-4 -1.48,
   every other group -1.70 to -1.76. The tail is the first conveyor's X-to-Z copy: five 8/0.5 regular-Vt
   units each side, W/L 16 near weak inversion (gm/I ~19/V), 4 um2 a unit at L = 0.5. Scratch runs of
   that sample and of the ac bench with every such unit (X, Z, top-up and replica) resized at the same
   W/L: 16/1 -0.74 dB, but 13.6 MHz at the tt top (the gate capacitance on CCI1_G against the 3.2 pF
   Miller capacitor lowers the input pole; goal 15); 11.2/0.7 -1.12 dB and 16.5 MHz. Fix: 11.2/0.7
   (cells/cci1.sch). `make mismatch300` on 37e643c: none dead and none outside +-1.5 dB at ss_cold or
   ff_hot (worst -1.47 dB at ff_hot, thin; sigma 0.39 and 0.38 dB against 0.43 and 0.44); the whole run:
   bandwidth 16.5 MHz worst at tt (18.2 before), 13.2 at ff_hot, every row but loop_alive met; but at
   the crossings (`make crossings` on 37e643c) the transistors' delay spread rose to 4.09 ns at ss/low R/85 C
   and 4.05 at sf/low R/85 C (3.72 and 3.78 before; limit 4): kept, as the yield target outweighs 0.1 ns
   at two crossings, and listed in signoff/pending (crossings); item 40 brought them back within 4 ns.

## The delay spread at the low-R crossings

40. **The transistors' delay spread 4.09 ns at ss/low R/85 C and 4.05 ns at sf/low R/85 C, 1.62 V**
   (`make crossings` on 37e643c, schematic; limit 4 ns, the row delay_spread_tr). The twenty delays at
   ss/low R: every hs=1 rising step lags the hs=0 one at the same vctrl by 1.1 to 2.1 ns, and the hs=1,
   vctrl = 0.1 falling step lags the other hs=1 settings by a further 1.6 ns (22.71 ns, against 18.62 ns at
   hs=0, vctrl = 0.2). An ac run at that crossing gives both ranges the same group delay (27.4 ns at 1 MHz,
   within 0.01 ns), so the range offset is large-signal: at hs=0 the step that moves OUT by 100 mV is five
   times the hs=1 step at the same vctrl, and it takes the first conveyor's X current from its 10 uA up to
   eightfold, raising gm_X and the input pole with it. The extra delay at the hs=1 bottom is the core's
   input range (items 26 and 32): the 100 mV step reaches 61 mV there, and the falling step first leaves
   the overload. Three attempts, in scratch runs of the schematic (the delay bench at ss/low R, the step
   bench at vctrl = 0.1 at the two fs crossings):
   - attempt 1: the core's follower sources M9, M9r and M18 at 32.8/2 on a local gate line (an 8.2/2
     diode on a 1.76/4 sink from IBIAS), to lift G's ceiling at 1.62 V: the bottom step reached 64.9 mV
     (61.4), but every delay rose by about 2 ns with the fourfold drain on G, and the spread by 0.9 ns
     (4.98 ns). Not taken;
   - attempt 2: the neutralizer's node NP made faster, with Cx at 5.2 x 5.2: Mpd, Mpo and Mpt at L = 0.5
     (the same W/L) gave 4.33 ns (the rising steps; hs=0, vctrl = 0.1 came 1 ns earlier) and 10.6 %
     overshoot at fs/low R; Msk at twice its current (1.68/4) cut that overshoot to 3.4 %, but every delay
     rose by 0.3 ns and the spread to 4.29 ns. Not taken;
   - attempt 3: Cx alone, trading the two rows: 4.8 x 4.8 gave 4.09 ns and 8.2 % overshoot at fs/low R,
     5.0 x 5.0 3.95 ns and 9.3 %, 5.2 x 5.2 3.81 ns and 10.5 %.
   Fix: Cx at 5.0 x 5.0 (53 fF; cells/core.sch, layout/core.tcl). `make crossings` on 65bd63f: the delay
   spread 3.95 ns at ss/low R and 3.93 ns at sf/low R, at most 3.64 ns elsewhere; overshoot at most 9.3 %
   (fs/low R); THD as before (two misses, item 31). Both margins are thin (0.05 ns and 0.7 %). The whole
   run on 65bd63f (extracted core): every row but loop_alive met, overshoot 5.5 %, the transistors' delay
   spread 3.58 ns worst (ff_hot), bandwidth 16.3 MHz worst at tt.

## The window at 1.62 V and 85 C (architecture section 6)

Runs: `signoff sim signoff/dahtia.toml BENCH --corner C` on scratch copies (core extracted, other leaves
schematic), `tools/crossings.py --only CROSSING` on scratch copies (core extracted), operating points of the
schematic for VGT_dark and IB, and two whole `signoff run signoff/dahtia.toml` on the work tree before and
after item 43 (core extracted).

41. **The dark point moved with PVT** (review 13, 16 and 23). With IB a fixed copy of IBIAS (10 uA) and the
   follower's 8.5 uA in M6, the pair's dark overdrive ran from 0.39 V (ff, 1.62 V, 0 C, high R) to 0.69 V
   (ss, 1.62 V, 85 C, low R), 0.48 V at tt. Attempt 1 on THD at the crossings, the bottoms' step and the
   window: a dark-point servo (cells/dkp.sch: a regular-Vt sense device Msn on the replica gate, degenerated
   by a res_high_po Rs, fed an IBIAS copy; the error on a MOS capacitor sets the NBD diode under cci1's X sink
   and its replica sink), with the core's follower sources M9, M9r, M18 at half width (half the current; R1
   doubled to keep VC1). A low-Vt sense device spread VGT_dark 0.33 to 0.46 V with the R corner; the
   regular one 0.365 to 0.473 V over tt, the two locked corners and four crossings (IB 4.7 to 18.3 uA; 11.3 at
   tt). At tt: power 362 uW (was 390), noise 4.86 pA/rtHz, THD at the top -45.2 dB, the dkp loop 83 deg at
   0.38 MHz with 40 dB of DC gain. At the crossings (extracted core): THD at the top -33.95 and -33.82 dB at
   ss and fs with low R at 85 C (-28.4 dB before on the extracted core), the bottoms' 100 mV step 87.5 to
   94 mV (61 to 63 before). The design review of this plan (docs/review.md, S1 to S10) found VGT_dark
   following the R corner (0.37 V at low R against 0.48 V at high R: Iref*Rs is an IBIAS copy times a poly
   resistor) and M7's triode margin at low R and 0 C down to 7 mV. Not taken alone: item 43.
42. **The photodiode bias at the hs=0 bottom's full scale** (review 17, row pd_bias_all). With the servo
   (IB 16.9 uA at ss_cold) `make mismatch300` read 102 mV worst at the range bottoms at ss_cold, 282 of 600
   samples beyond 50 mV: the 11.2/0.7 X units needed CCI1_G under the hold loop's output range. Fix: every X,
   Z, top-up and replica unit of cells/cci1 at 16.8/0.7 (the same gate drive carries 1.5x the current):
   44.4 mV worst over 40 samples at ss_cold at the four extreme settings (whole run), bandwidth at tt
   17.4 -> 16.3 MHz (the X gates on CCI1_G).
43. **The servo with the X units widened broke the speed rows at ff_hot** (whole run on the work tree): IB
   5.9 uA at ff_hot (the model bench's servo run), bandwidth_goal 9.17 MHz (limit 10), delay_spread_tr
   5.43 ns (limit 4), and the X sink Ms and its replica MRss 19 to 23 mV from triode at ss_cold (IB 16.9 uA;
   headroom 50); at the crossings the transistors' delay spread reached 5.65 to 7.94 ns with low R at 85 C,
   and THD at the top there -33.34 and -33.33 dB. cci1's X standing current is the core's dark current, so
   the servo's low IB at the hot corners slows the input conveyor. Fix: Ms and MRss at 16/4 (cascodes
   Msc, MRs at 8/2; the NBD diode at 4/4) and a floor under IB, an IBIAS copy into NBD (Mpf, 4.6/4, about
   10.5 uA of IB), sized by scratch runs at ff_hot: floor device at 3.5/4: bandwidth 10.58 MHz, delay
   spread 4.36 ns; 4.0/4: 11.22 MHz, 4.17 ns; 4.6/4: 11.82 MHz, 3.99 ns. IB is 9.4 uA at ff_hot, 10.9 at tt,
   15.7 at ss_cold (the model bench's servo runs): the servo lifts IB at the cold corners, where the halved
   follower current would cost M7 its triode margin, and parks on the floor at the hot ones, where the
   halved follower current lowers the dark overdrive. The whole run after it: every locked row met; headroom
   66 mV, delay spread 3.99 ns and bandwidth 11.8 MHz at ff_hot; open: loop_alive (item 46), step_reach
   (item 45) and thd_bottom (item 44). At ss and fs with low R at 85 C (crossings, extracted core): THD at the
   top -36.8 and -36.4 dB, the bottoms' step 74.7 to 75.4 mV, THD at the bottoms at 100 mVpp -19.2 to
   -21.1 dB. With the servo left out and the follower halved (a scratch copy of 4178e31 with the X units
   widened): THD at the top -28.3 and -29.0 dB there, the bottoms' step 55 mV, and M7 out of triode at the
   top at ff, 1.62 V, 0 C, high R (m7_triode -30.8 mV; 6.0 mV at low R).
44. **THD at the range bottoms, 150 mVpp (row thd_bottom, limit -34 dB)**: -31.3 and -30.7 dB at tt before the
   servo (hs=0, hs=1). Attempt 1, the servo: -32.5 and -32.0 dB at tt. Attempt 2, the servo's target 0.1 V
   higher (Rs at L = 370): -30.0 dB at tt, power 445 uW. Attempt 3, 0.06 V lower (Rs at L = 220): -31.6 dB,
   m7_triode 3.2 mV at tt. With items 42 and 43 (whole run): -32.3 and -32.0 dB at tt, -30.7 and -30.5 at
   ss_cold, -28.7 and -28.3 at ff_hot. The distortion grows as G rises and shrinks with less overdrive only
   until M7 meets its triode bound: a full-scale-sized tone moves the core's current by 19 uA pp on a dark
   current of about 15 uA, and G runs toward the follower source M9's knee (items 26, 31). Best figure
   -28.3 dB (ff_hot); open in signoff/pending.
45. **The 100 mV step at the bottoms reaches 90 to 93 mV (row step_reach, limit 95)**. At tt the bottom
   step loses about 2.8 % to a low-frequency doublet (TZ at 100 kHz 2.1 % below 10 kHz at hs=1, vctrl = 0.1:
   the second conveyor's slow trim loop; D7 held by the fast pair alone above it, depth about 1/VC2), about
   4 % to static compression in the pair (dI7/dI6 falls 4 % over 12 uA at tt, 8 % at ss, low R, 85 C: M6's
   VDS rises 1 to 3.8 mV through M8's VGS as M9's current droops) and about 0.8 % in the converter.
   Attempts, scratch runs at tt: the servo (92.1 -> 92.4 mV; 61 -> 87.5 mV at the low-R hot crossings);
   M9 at L = 4 and M8 at L = 2 (M6's VDS drift fell only from 3.8 to 3.2 mV; not carried further); the servo's
   target 0.1 V up or 0.06 V down (92.1 and 92.0 mV). With items 42 and 43 (whole run): 92.3 mV at tt,
   92.5 at ss_cold, 90.4 at ff_hot. Best figure 90.4 mV; open in signoff/pending.
46. **loop_alive after the change.** The core's follower loop at full scale at the bottoms: -6.7 dB at tt
   (-10.9 before), -8.6 at ss_cold, -13.5 at ff_hot (whole run after item 43); the three attempts of item 26
   stand (docs/attempts/). New: the dkp loop at ff_hot reads -72.3 dB in every state: the servo is parked on
   its floor there by the choice of item 43, so it holds no node; at tt 28.3 dB and 88.6 deg, at ss_cold
   34.5 dB and 86.9 deg. A servo alive at every corner needs the input conveyor's X standing current apart
   from the core's dark current (a fixed standing current in X, removed at Z by a matched sink), so that a
   low IB does not slow the input; not built.

## The model file's defaults

47. **The shipped model/dahtia.va read 1.09 dB low at tt** (row model_defaults, limit 1 dB;
   `signoff sim signoff/dahtia.toml model --corner tt`, schematic leaves, core extracted): -0.84 to -1.10 dB
   over the fourteen compared settings, worst at hs=1, vctrl = 0.1, while the fitted parameters read 0.031 dB.
   Cause: the defaults were typed in at the first fit and never simulated again; the model bench passes every
   fitted parameter on the .model line, so the model row could not see them go stale (gf 0.855 against
   0.987 at tt after the output stage's change, r1 and kib1 after the follower's). Fix: the bench writes its
   fit to params.txt and `make model-defaults` (model/fit.py defaults) writes the tt fit into the file; the
   same run then reads 0.031 dB with the defaults, and the row model_defaults runs them at tt in every
   sign-off.
