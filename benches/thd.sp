* thd: 1 MHz photocurrent, fully modulated (0 to its peak), sized from this setting's own transimpedance
* for vpp peak-to-peak at OUT. scripts/thd.py reads thd_out.txt and prints thd_db and out_pp_mv.
.param vdd=1.8 hs=1 vctrl=1.0 ipk=1u vpp=0.3
* vpp for the control block (a .param is not a vector there)
.csparam vpp_v = {vpp}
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
Ipd   IN 0 dc 0 ac 1 sin({ipk/2} {ipk/2} 1meg 0 0 -90)
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
ac dec 5 1k 100k
meas ac tzm find vm(out) at=10k
let pk = vpp_v/tzm
alterparam ipk = $&pk
reset
tran 2n 8u 0 2n
wrdata thd_out.txt v(out)
.endc
.end
