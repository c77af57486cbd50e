* step: output overshoot and 50% delay for a photocurrent step with a 1 ns edge, sized to move OUT by 100 mV,
* both ways: the photocurrent rises at 300 ns and falls back at 1.5 us, each edge 1 ns, each followed by
* 1.2 us to settle (the slowest tail, the DC loops', is a few mV over a microsecond).
* The step size comes from this setting's own low-frequency transimpedance (an ac point first).
* scripts/step.py reads step_out.txt and prints overshoot_pct and delay50_ns for the rising step, then
* for the falling one (a '#' line before each pair names it; both values of each name are judged).
.param vdd=1.8 hs=1 vctrl=1.0 istep=1u
.include ../netlist/dahtia.spice
Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {hs*vdd}
Rrg   rg_s RANGE 1k
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
Ipd   IN 0 dc 0 ac 1 pwl(0 0 300n 0 301n {istep} 1.5u {istep} 1.501u 0)
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
ac dec 5 1k 100k
meas ac tzm find vm(out) at=10k
let tz_ohm = tzm
let is = 0.1/tz_ohm
let is_ua = is*1e6
echo "istep_ua = $&is_ua"
alterparam istep = $&is
reset
tran 0.1n 2.7u
wrdata step_out.txt v(out)
.endc
.end
