* match: small-signal current gain of the core alone, from its input IN to M7's drain D7, at VC2 = 0.3 V
* (the high-range top), for one mismatch sample (signoff sets the seed) less the mismatch-free core in the
* same run (alterparam mc_mm_switch=0, reset, the same analysis): gain_dev_db.
* Loads as in the receiver:
*   IN   10 uA dark bias (the first conveyor's Z at IB) plus the ac current, from a current source out of
*        VDD, with 1 pF to VSS (the photodiode side's capacitance, as in benches/ac.sp)
*   D7, D16  held at VC2 = 0.3 V by sources, as the second conveyors hold them
*   INR  10 uA (the first conveyor's replica output ZR at IB)
*   VC1  returned to VSS through a res_high_po of R1's size in cells/ctrl.sch (0.69 x 35.4 um)
*   PB   from a pfet_01v8_lvt diode of M2's size in cells/bias.sch (4/1) fed 10 uA, as IBIAS feeds it there
*   CORE_D to CORE_G and REP_D to REP_G joined, as netlist/dahtia.spice closes the two loops
* The gain is read at 1 kHz, where the follower loops are closed and the gate filters do not act.
.param vdd=1.8 vc2=0.3
Vdd   VDD 0 {vdd}
Iin   VDD IN dc 10u ac 1
Cin   IN 0 1p
Iinr  VDD INR 10u
Vd7   D7 0 {vc2}
Vd16  D16 0 {vc2}
XR1   0 VC1 0 sky130_fd_pr__res_high_po W=0.69 L=35.4
XMpb  PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Ipb   PB 0 10u
xdut  VDD 0 IN INR D7 D16 VC1 PB CG CG RG RG core
.control
set num_threads=1
ac lin 1 1k 1k
let g_s = db(mag(i(vd7)))
alterparam mc_mm_switch = 0
reset
ac lin 1 1k 1k
let g_n = db(mag(i(vd7)))
let gain_dev_db = ac1.g_s - g_n
let gain_db = g_n
echo "gain_db = $&gain_db"
echo "gain_dev_db = $&gain_dev_db"
.endc
.end
