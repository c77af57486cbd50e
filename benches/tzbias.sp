* tzbias: low-frequency transimpedance and -3 dB bandwidth against the bias current, IBIAS = 9, 10 and 11 uA
* (the bench's 10 uA +-10 %; datasheet, no locked row). Bench as benches/ac.sp but for Ib, set by {ib}.
* By the gain law TZ goes as 1/IBIAS (VC1 = IB1*R1, IB1 a copy of IBIAS): +0.92 dB at 9 uA, -0.83 dB at 11 uA.
* Prints tz_dbohm_ibN and bw_mhz_ibN for N = 9, 10, 11.
.param vdd=1.8 hs=1 vctrl=1.0 ib=10u
.include ../netlist/dahtia.spice
Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS {ib}
Vrg   rg_s 0 {hs*vdd}
Rrg   rg_s RANGE 1k
Ipd   IN 0 dc 0 ac 1
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
alterparam ib = 9u
reset
ac dec 40 1k 1g
let tz_9 = vdb(out)
meas ac tz_lf_9 find tz_9 at=10k
let tz3_9 = tz_lf_9 - 3
meas ac bw_hz_9 when tz_9=tz3_9 fall=1
let bw_mhz_9 = bw_hz_9/1e6
echo "tz_dbohm_ib9 = $&tz_lf_9"
echo "bw_mhz_ib9 = $&bw_mhz_9"
alterparam ib = 10u
reset
ac dec 40 1k 1g
let tz_10 = vdb(out)
meas ac tz_lf_10 find tz_10 at=10k
let tz3_10 = tz_lf_10 - 3
meas ac bw_hz_10 when tz_10=tz3_10 fall=1
let bw_mhz_10 = bw_hz_10/1e6
echo "tz_dbohm_ib10 = $&tz_lf_10"
echo "bw_mhz_ib10 = $&bw_mhz_10"
alterparam ib = 11u
reset
ac dec 40 1k 1g
let tz_11 = vdb(out)
meas ac tz_lf_11 find tz_11 at=10k
let tz3_11 = tz_lf_11 - 3
meas ac bw_hz_11 when tz_11=tz3_11 fall=1
let bw_mhz_11 = bw_hz_11/1e6
echo "tz_dbohm_ib11 = $&tz_lf_11"
echo "bw_mhz_ib11 = $&bw_mhz_11"
.endc
.end
