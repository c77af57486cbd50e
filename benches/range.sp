* range: linear input range of the whole receiver at the four extreme settings (datasheet; no locked row)
* DC sweep of the photocurrent from dark to twice the full scale (0.3 V / TZ); the input range is the
* photocurrent where the incremental transimpedance d V(OUT)/d Iph has fallen 1 dB below its dark value
* Each sweep reaches well past the plan's input range, so the 1 dB point is always inside it.
* swing_mv_*: how far OUT moves from dark at the setting's full scale, the photocurrent that would move it
* 300 mV at the dark incremental transimpedance (0.3 V over the sweep's first slope): 300 where the
* receiver is linear up to full scale, less where the input range caps it (datasheet, at 1.62 V).
.param vdd=1.8 hsf=1 vcf=1.0
.include ../netlist/dahtia.spice
Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vcf}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {hsf*vdd}
Rrg   rg_s RANGE 1k
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
Ipd   IN 0 dc 0
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
alterparam hsf = 1
alterparam vcf = 1.0
reset
dc Ipd 0 20u 0.05u
let g_a = deriv(v(out))
let gl_a = g_a[1]*0.891
meas dc i1db_a when g_a=gl_a fall=1
let r_a = i1db_a*1e6
echo "range_ua_hs1_vctrl1p0 = $&r_a"
let fs_a = 0.3/g_a[1]
meas dc vo_a find v(out) at=$&fs_a
let sw_a = (vo_a - v(out)[0])*1e3
echo "swing_mv_hs1_vctrl1p0 = $&sw_a"
alterparam hsf = 1
alterparam vcf = 0.1
reset
dc Ipd 0 100u 0.25u
let g_b = deriv(v(out))
let gl_b = g_b[1]*0.891
meas dc i1db_b when g_b=gl_b fall=1
let r_b = i1db_b*1e6
echo "range_ua_hs1_vctrl0p1 = $&r_b"
let fs_b = 0.3/g_b[1]
meas dc vo_b find v(out) at=$&fs_b
let sw_b = (vo_b - v(out)[0])*1e3
echo "swing_mv_hs1_vctrl0p1 = $&sw_b"
alterparam hsf = 0
alterparam vcf = 1.0
reset
dc Ipd 0 100u 0.25u
let g_c = deriv(v(out))
let gl_c = g_c[1]*0.891
meas dc i1db_c when g_c=gl_c fall=1
let r_c = i1db_c*1e6
echo "range_ua_hs0_vctrl1p0 = $&r_c"
let fs_c = 0.3/g_c[1]
meas dc vo_c find v(out) at=$&fs_c
let sw_c = (vo_c - v(out)[0])*1e3
echo "swing_mv_hs0_vctrl1p0 = $&sw_c"
alterparam hsf = 0
alterparam vcf = 0.1
reset
dc Ipd 0 400u 1u
let g_d = deriv(v(out))
let gl_d = g_d[1]*0.891
meas dc i1db_d when g_d=gl_d fall=1
let r_d = i1db_d*1e6
echo "range_ua_hs0_vctrl0p1 = $&r_d"
let fs_d = 0.3/g_d[1]
meas dc vo_d find v(out) at=$&fs_d
let sw_d = (vo_d - v(out)[0])*1e3
echo "swing_mv_hs0_vctrl0p1 = $&sw_d"
.endc
.end
