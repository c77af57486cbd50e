* step: a photocurrent step up and back down, sized for 100 mV at OUT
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
* 1.2 us after each edge: the DC loops' tail still moves OUT a few mV over the first microsecond
Ipd   IN 0 dc 0 ac 1 pwl(0 0 300n 0 301n {istep} 1.5u {istep} 1.501u 0)
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
* the step from this setting's own low-frequency TZ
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
