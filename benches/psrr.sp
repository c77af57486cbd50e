* psrr: supply rejection of the whole receiver at 100 kHz, 1 MHz and 10 MHz (datasheet; no locked row)
* Bench as benches/ac.sp. Two ac runs on one grid (10 points a decade from 10 kHz: the three
* frequencies are grid points): first the photocurrent alone (ac 1 A on Ipd, the supply quiet) gives this
* setting's TZ at each frequency; then the supply alone (ac 1 V on Vdd, Ipd's ac off).
*   psrr_out_db_F  = 20 log10 |V(OUT)/V(VDD)|, output ripple per volt of supply ripple, in dB
*   psrr_in_nav_F  = |V(OUT)/V(VDD)| / |TZ(F)|, the photocurrent that would give the same output ripple,
*                    in nA per volt of supply ripple
* IBIAS is a current source from VDD, so its current carries no ripple; VREF, VCTRL and the RANGE source
* are referred to VSS and stay quiet (the range driver's inverters run from the rippled VDD).
.param vdd=1.8 hs=1 vctrl=1.0 acv=0 aci=1
.include ../netlist/dahtia.spice
Vdd   VDD 0 dc {vdd} ac {acv}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {hs*vdd}
Rrg   rg_s RANGE 1k
Ipd   IN 0 dc 0 ac {aci}
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
* the photocurrent alone: TZ in ohms at the three frequencies
ac dec 10 10k 100meg
meas ac tz_a find vm(out) at=100k
meas ac tz_b find vm(out) at=1meg
meas ac tz_c find vm(out) at=10meg
set tz_100k = $&tz_a
set tz_1m = $&tz_b
set tz_10m = $&tz_c
let tzdb = db(tz_a)
echo "tz_dbohm_100k = $&tzdb"
* the supply alone
alterparam acv = 1
alterparam aci = 0
reset
ac dec 10 10k 100meg
let vin_chk = vm(vdd)
meas ac vdd_ac find vin_chk at=1meg
if abs(vdd_ac - 1) > 1e-6
  echo "error: the supply's ac magnitude is not 1 V in the second run"
  quit 1
end
meas ac r_a find vm(out) at=100k
meas ac r_b find vm(out) at=1meg
meas ac r_c find vm(out) at=10meg
let psrr_out_db_100k = db(r_a)
let psrr_out_db_1m = db(r_b)
let psrr_out_db_10m = db(r_c)
let psrr_in_nav_100k = r_a/$tz_100k*1e9
let psrr_in_nav_1m = r_b/$tz_1m*1e9
let psrr_in_nav_10m = r_c/$tz_10m*1e9
echo "psrr_out_db_100k = $&psrr_out_db_100k"
echo "psrr_out_db_1m = $&psrr_out_db_1m"
echo "psrr_out_db_10m = $&psrr_out_db_10m"
echo "psrr_in_nav_100k = $&psrr_in_nav_100k"
echo "psrr_in_nav_1m = $&psrr_in_nav_1m"
echo "psrr_in_nav_10m = $&psrr_in_nav_10m"
wrdata psrr_out.txt vdb(out)
.endc
.end
