* stab: loop gain of every local feedback loop by Tian's method, each opened at its break ports
* (NAME_d drives, NAME_g is driven) in dahtia_open; scripts/loopgain.py reads stab_NAME.txt and prints
* loop_dc_db (the DC return ratio, against the loop_alive floor) and, for a live loop, pm_deg.
* Each loop is read three times (design reviews 4 and 12): in the dark (stab_NAME.txt); at the DC
* photocurrent of this setting's 100 mV output step (0.1 V / TZ, from an ac point; _step), where the
* range-bottom steps move the core from 10 to ~22 uA; and at the setting's full-scale DC photocurrent,
* the one that moves OUT by 300 mV (0.3 V / TZ; _fs). The sweep starts at 1 mHz: CCI1's hold loop has
* its dominant pole near a few Hz, and T must be read at DC.
* Bench: photodiode = current source out of IN with 1 pF and 100 MOhm; VREF 0.9 V and VCTRL
* through 10 kOhm; IBIAS 10 uA from a source to VDD; RANGE through 1 kOhm; OUT into 200 fF.
.param vdd=1.8 hs=1 vctrl=1.0 ipd=0
.include ../netlist/dahtia.spice
Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {hs*vdd}
Rrg   rg_s RANGE 1k
Ipd   IN 0 dc {ipd} ac 0
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
Vprobe_cci1 cci1_g cci1_d dc 0 ac 0
Iprobe_cci1 0 cci1_g dc 0 ac 0
Vprobe_core core_g core_d dc 0 ac 0
Iprobe_core 0 core_g dc 0 ac 0
Vprobe_rep rep_g rep_d dc 0 ac 0
Iprobe_rep 0 rep_g dc 0 ac 0
Vprobe_cci2 cci2_g cci2_d dc 0 ac 0
Iprobe_cci2 0 cci2_g dc 0 ac 0
Vprobe_cci2r cci2r_g cci2r_d dc 0 ac 0
Iprobe_cci2r 0 cci2r_g dc 0 ac 0
Vprobe_fvf fvf_g fvf_d dc 0 ac 0
Iprobe_fvf 0 fvf_g dc 0 ac 0
* the second conveyor's slow trim loop and the replica conveyor's DC loop
Vprobe_cci2t cci2t_g cci2t_d dc 0 ac 0
Iprobe_cci2t 0 cci2t_g dc 0 ac 0
Vprobe_cci2rt cci2rt_g cci2rt_d dc 0 ac 0
Iprobe_cci2rt 0 cci2rt_g dc 0 ac 0
* the dark-point servo
Vprobe_dkp dkp_g dkp_d dc 0 ac 0
Iprobe_dkp 0 dkp_g dc 0 ac 0
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT
+ cci1_d cci1_g core_d core_g rep_d rep_g cci2_d cci2_g cci2r_d cci2r_g fvf_d fvf_g
+ cci2t_d cci2t_g cci2rt_d cci2rt_g dkp_d dkp_g dahtia_open
.control
set num_threads=1
op
* the transimpedance of this setting in the dark, which sizes the step and full-scale currents
alter Ipd acmag=1
ac dec 5 1k 100k
meas ac tzm find vm(out) at=10k
alter Ipd acmag=0
let is = 0.1/tzm
set i_step = $&is
let ifs = 0.3/tzm
set i_fs = $&ifs
* every loop in the dark ...
set sfx = ""
foreach loop cci1 core rep cci2 cci2r fvf cci2t cci2rt dkp
  alter vprobe_{$loop} acmag=1
  alter iprobe_{$loop} acmag=0
  ac dec 40 1m 10g
  set stab_run1 = $curplot
  alter vprobe_{$loop} acmag=0
  alter iprobe_{$loop} acmag=1
  ac dec 40 1m 10g
  set stab_run2 = $curplot
  alter iprobe_{$loop} acmag=0
  wrdata stab_{$loop}{$sfx}.txt {$stab_run1}.v({$loop}_g) {$stab_run1}.i(vprobe_{$loop}) {$stab_run2}.v({$loop}_g) {$stab_run2}.i(vprobe_{$loop})
end
* ... at the DC photocurrent of the 100 mV step ...
alterparam ipd = $i_step
reset
op
set sfx = "_step"
foreach loop cci1 core rep cci2 cci2r fvf cci2t cci2rt dkp
  alter vprobe_{$loop} acmag=1
  alter iprobe_{$loop} acmag=0
  ac dec 40 1m 10g
  set stab_run1 = $curplot
  alter vprobe_{$loop} acmag=0
  alter iprobe_{$loop} acmag=1
  ac dec 40 1m 10g
  set stab_run2 = $curplot
  alter iprobe_{$loop} acmag=0
  wrdata stab_{$loop}{$sfx}.txt {$stab_run1}.v({$loop}_g) {$stab_run1}.i(vprobe_{$loop}) {$stab_run2}.v({$loop}_g) {$stab_run2}.i(vprobe_{$loop})
end
* ... and at the full-scale DC photocurrent (300 mV at OUT)
alterparam ipd = $i_fs
reset
op
set sfx = "_fs"
foreach loop cci1 core rep cci2 cci2r fvf cci2t cci2rt dkp
  alter vprobe_{$loop} acmag=1
  alter iprobe_{$loop} acmag=0
  ac dec 40 1m 10g
  set stab_run1 = $curplot
  alter vprobe_{$loop} acmag=0
  alter iprobe_{$loop} acmag=1
  ac dec 40 1m 10g
  set stab_run2 = $curplot
  alter iprobe_{$loop} acmag=0
  wrdata stab_{$loop}{$sfx}.txt {$stab_run1}.v({$loop}_g) {$stab_run1}.i(vprobe_{$loop}) {$stab_run2}.v({$loop}_g) {$stab_run2}.i(vprobe_{$loop})
end
.endc
.end
