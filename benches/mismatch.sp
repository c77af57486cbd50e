* mismatch: one fixed-seed sample (signoff sets the seed) and, in the same run, the mismatch-free device
* pd_bias_err_mv: |V(IN) - VREF| in mV, the larger of dark and the setting's full-scale DC photocurrent
*   (full scale: the photocurrent that moves OUT by 300 mV, from the sample's own transimpedance)
* tz_dev_db: the sample's low-frequency transimpedance less the mismatch-free one
* d7_offset_mv: V(D7) - V(VC2) of the sample in the dark, in mV: the second conveyor's offset (design review 10)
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
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
Ipd   IN 0 dc {ipd} ac 1
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
op
let e = abs(v(in) - 0.9)*1e3
set e_dark = $&e
let d7o = (v(xdut.xo.d7) - v(xdut.xo.vc2))*1e3
set d7_off = $&d7o
ac dec 5 1k 100k
meas ac tzm find vm(out) at=10k
let tzs = db(tzm)
set tz_s = $&tzs
let ifs = 0.3/tzm
set i_fs = $&ifs
alterparam ipd = $i_fs
reset
op
let e = abs(v(in) - 0.9)*1e3
set e_fs = $&e
alterparam ipd = 0
alterparam mc_mm_switch = 0
reset
ac dec 5 1k 100k
meas ac tzn find vm(out) at=10k
let tz_dev_db = $tz_s - db(tzn)
let pd_bias_err_mv = $e_dark
if $e_fs > $e_dark
  let pd_bias_err_mv = $e_fs
end
echo "pd_bias_err_mv = $&pd_bias_err_mv"
echo "tz_dev_db = $&tz_dev_db"
echo "d7_offset_mv = $d7_off"
.endc
.end
