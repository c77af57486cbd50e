* delay: the transistors' 50% step delay at all ten settings (hs 0/1 x vctrl 0.1 0.2 0.4 0.7 1.0),
* rising and falling, in one run (design review 8: the delay must move little with gain).
* Each setting: its own low-frequency transimpedance from an ac point sizes a photocurrent step for
* 100 mV at OUT (as benches/step.sp does); a rising step 0 -> istep and a falling step istep -> 0,
* each with a 1 ns edge at 300 ns, written to delay_hs{hs}_v{vctrl}_{rise,fall}.txt.
* scripts/delay.py reads the twenty records and prints delay_spread_ns (max - min over the settings)
* once for the rising and once for the falling steps.
* Bench: photodiode = current source out of IN with 1 pF and 100 MOhm; VREF 0.9 V and VCTRL
* through 10 kOhm; IBIAS 10 uA from a source to VDD; RANGE through 1 kOhm; OUT into 200 fF.
.param vdd=1.8 hs=1 vctrl=1.0 i0=0 i1=0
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
Ipd   IN 0 dc {i0} ac 1 pwl(0 {i0} 300n {i0} 301n {i1})
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.save v(out)
.control
set num_threads=1
foreach h 0 1
  foreach v 0.1 0.2 0.4 0.7 1.0
    alterparam hs = $h
    alterparam vctrl = $v
    alterparam i0 = 0
    alterparam i1 = 0
    reset
    ac dec 5 1k 100k
    meas ac tzm find vm(out) at=10k
    let is = 0.1/tzm
    let is_ua = is*1e6
    echo "# hs $h vctrl $v: step $&is_ua uA"
    set i_step = "$&is"
    alterparam i1 = $i_step
    reset
    tran 0.1n 1.5u
    wrdata delay_hs{$h}_v{$v}_rise.txt v(out)
    alterparam i0 = $i_step
    alterparam i1 = 0
    reset
    tran 0.1n 1.5u
    wrdata delay_hs{$h}_v{$v}_fall.txt v(out)
    destroy all
  end
end
.endc
.end
