* dahtia test case: one loop read in the dark, at the step current and at full scale, as the stab bench does
*
* Behavioural sources are allowed here, in a test case, never in the product.
* The loop "st": NAME_g -> a driver that limits, v(st_n1) = -VSAT*tanh(A0*v(st_g)/VSAT), A0 = 1000,
* VSAT = 0.3 V -> R1 C1 (pole f1 = 1 kHz) -> unity buffer (st_n3, the "output") -> R2 = 1k -> NAME_d;
* Rg = 1k from NAME_g to ground; the "photocurrent" Ipd flows into NAME_g. In the dark
* T(0) = A0*Rg/(R2 + Rg) = 500 and the transimpedance to st_n3 is A0/(1/Rg + (1 + A0)/R2) = 998 Ohm.
* As in benches/stab.sp the deck reads that transimpedance at an ac point (10 Hz), sets Ipd to
* 0.1 V/TZ (the step) and 0.3 V/TZ (full scale), and probes the loop at each: st_n3 must then reach
* -0.1 V and -0.3 V, and the driver's small-signal gain falls as sech^2 of its argument, to about
* 0.89 of A0 at the step and to under 1% at full scale (T(0) about 4, 12 dB: a loop that still crosses
* unity but no longer holds its node). tests/test_loopgain.py solves the same operating points.

.param A0=1000 VSAT=0.3 ipd=0

Bst_a st_n1 0 v = -{VSAT}*tanh({A0}*v(st_g)/{VSAT})
Rst_1 st_n1 st_n2 1k
Cst_1 st_n2 0 159.1549n
Est_b st_n3 0 st_n2 0 1
Rst_2 st_n3 st_d 1k
Rst_g st_g 0 1k
Ipd 0 st_g dc {ipd} ac 0
Vprobe_st st_g st_d dc 0 ac 0
Iprobe_st 0 st_g dc 0 ac 0

.control
set num_threads=1
op
alter Ipd acmag=1
ac dec 5 1 100
meas ac tzm find vm(st_n3) at=10
alter Ipd acmag=0
let is = 0.1/tzm
set i_step = $&is
let ifs = 0.3/tzm
set i_fs = $&ifs
set sfx = ""
alter vprobe_st acmag=1
alter iprobe_st acmag=0
ac dec 40 1m 10g
set stab_run1 = $curplot
alter vprobe_st acmag=0
alter iprobe_st acmag=1
ac dec 40 1m 10g
set stab_run2 = $curplot
alter iprobe_st acmag=0
wrdata stab_st{$sfx}.txt {$stab_run1}.v(st_g) {$stab_run1}.i(vprobe_st) {$stab_run2}.v(st_g) {$stab_run2}.i(vprobe_st)
alterparam ipd = $i_step
reset
op
set sfx = "_step"
alter vprobe_st acmag=1
alter iprobe_st acmag=0
ac dec 40 1m 10g
set stab_run1 = $curplot
alter vprobe_st acmag=0
alter iprobe_st acmag=1
ac dec 40 1m 10g
set stab_run2 = $curplot
alter iprobe_st acmag=0
wrdata stab_st{$sfx}.txt {$stab_run1}.v(st_g) {$stab_run1}.i(vprobe_st) {$stab_run2}.v(st_g) {$stab_run2}.i(vprobe_st)
alterparam ipd = $i_fs
reset
op
set sfx = "_fs"
alter vprobe_st acmag=1
alter iprobe_st acmag=0
ac dec 40 1m 10g
set stab_run1 = $curplot
alter vprobe_st acmag=0
alter iprobe_st acmag=1
ac dec 40 1m 10g
set stab_run2 = $curplot
alter iprobe_st acmag=0
wrdata stab_st{$sfx}.txt {$stab_run1}.v(st_g) {$stab_run1}.i(vprobe_st) {$stab_run2}.v(st_g) {$stab_run2}.i(vprobe_st)
.endc
.end
