* dahtia test case: a loop broken inside a Miller loop of its own, and the same loop broken outside it
*
* Behavioural sources are allowed here, in a test case, never in the product.
* The shape of the first conveyor's hold loop: the driven side G steers a transconductor
* (gm = 100 uS, pulling current out of X as G rises) into node X (Rx = 10 MOhm, Cx = 1 pF);
* a non-inverting amplifier (gm2 = 10 uS into Ro = 10 MOhm, Co = 10 fF) turns X into the
* driving side D; a Miller capacitor Cc = 3 pF joins X to the loop. Closed (D = G) both loops
* are the same circuit; they differ only in where the probe cuts it:
*   rhp:    Cc from X to D, the driving side. Opened, X -> amplifier -> D -> Cc -> X is a
*           positive-feedback loop of its own (gain about gm2*Ro*Cc/(Cc + Cx) = 75): T has a
*           pair of right-half-plane poles, and its phase leads by about 360 degrees, so that
*           a crossing near 16 MHz looks like an 82 degree margin that means nothing.
*   rhpfix: Cc from X to G, the driven side. Opened, no loop is left: T is stable, T(0) =
*           gm*Rx*gm2*Ro = 1e5 (100 dB), one dominant pole at X, fu near 0.53 MHz, pm about 82 deg.
* tests/test_loopgain.py computes T of both from the same element values.

* ---- loop rhp ----
Grhp_x 0 rhp_x rhp_g 0 -100u
Rrhp_x rhp_x 0 10meg
Crhp_x rhp_x 0 1p
Grhp_d 0 rhp_d rhp_x 0 10u
Rrhp_o rhp_d 0 10meg
Crhp_o rhp_d 0 10f
Crhp_c rhp_x rhp_d 3p
Vprobe_rhp rhp_g rhp_d dc 0 ac 0
Iprobe_rhp 0 rhp_g dc 0 ac 0

* ---- loop rhpfix ----
Gfix_x 0 fix_x fix_g 0 -100u
Rfix_x fix_x 0 10meg
Cfix_x fix_x 0 1p
Gfix_d 0 fix_d fix_x 0 10u
Rfix_o fix_d 0 10meg
Cfix_o fix_d 0 10f
Cfix_c fix_x fix_g 3p
Vprobe_rhpfix fix_g fix_d dc 0 ac 0
Iprobe_rhpfix 0 fix_g dc 0 ac 0

.control
set num_threads=1
op
alter Vprobe_rhp acmag=1
alter Iprobe_rhp acmag=0
ac dec 40 1m 10g
set stab_run1 = $curplot
alter Vprobe_rhp acmag=0
alter Iprobe_rhp acmag=1
ac dec 40 1m 10g
set stab_run2 = $curplot
alter Iprobe_rhp acmag=0
wrdata stab_rhp.txt {$stab_run1}.v(rhp_g) {$stab_run1}.i(Vprobe_rhp) {$stab_run2}.v(rhp_g) {$stab_run2}.i(Vprobe_rhp)

alter Vprobe_rhpfix acmag=1
alter Iprobe_rhpfix acmag=0
ac dec 40 1m 10g
set stab_run1 = $curplot
alter Vprobe_rhpfix acmag=0
alter Iprobe_rhpfix acmag=1
ac dec 40 1m 10g
set stab_run2 = $curplot
alter Iprobe_rhpfix acmag=0
wrdata stab_rhpfix.txt {$stab_run1}.v(fix_g) {$stab_run1}.i(Vprobe_rhpfix) {$stab_run2}.v(fix_g) {$stab_run2}.i(Vprobe_rhpfix)
.endc
.end
