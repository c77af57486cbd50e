* power: idle power after a 2 us supply ramp, averaged over 80-100 us
.param vdd=1.8 hs=1 vctrl=1.0
.include ../netlist/dahtia.spice
Vdd   VDD 0 pwl(0 0 2u {vdd})
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 pwl(0 0 2u {hs*vdd})
Rrg   rg_s RANGE 1k
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
Ipd   IN 0 0
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
* the dark-point servo settles 20 to 30 us after the ramp
tran 10n 100u 0 50n
* counted: VDD (feeds IBIAS too), VREF, VCTRL, RANGE driver
let p_vdd  = -v(vdd)*i(vdd)
let p_vref = -v(vref_s)*i(vref)
let p_vctl = -v(vctl_s)*i(vctl)
let p_rg   = -v(rg_s)*i(vrg)
meas tran pvdd avg p_vdd from=80u to=100u
meas tran pvref avg p_vref from=80u to=100u
meas tran pvctl avg p_vctl from=80u to=100u
meas tran prg avg p_rg from=80u to=100u
let power_uw = (pvdd + max(pvref,0) + max(pvctl,0) + max(prg,0))*1e6
echo "power_uw = $&power_uw"
.endc
.end
