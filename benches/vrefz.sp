* vrefz: the source impedance of VREF (second review, case C3). VREF drives two MOS gates of the first
* conveyor's sense pair and carries no DC current, so its source resistance sets no DC error; its
* thermal noise does reach the input: the pair holds IN at VREF, so the resistor's noise voltage
* appears on IN and charges the photodiode's 1 pF as if it were photocurrent. For Rref = 10 kOhm
* (every other bench's value, the largest the datasheet states), 100 kOhm and 1 MOhm, prints the
* input-referred noise at 1 MHz (in_pa_rthz_10k, _100k, _1meg), V(IN) - VREF in the dark
* (vin_err_mv_...) and the low-frequency transimpedance (tz_dbohm_...), at the maximum gain.
.param vdd=1.8 hs=1 vctrl=1.0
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
Ipd   IN 0 dc 0 ac 1
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
* Rref = 10k
alter rref = 10k
op
let e = (v(in) - v(vref))*1e3
echo "vin_err_mv_10k = $&e"
ac dec 5 1k 100k
meas ac tz_10k find vm(out) at=10k
let tzdb = db(tz_10k)
echo "tz_dbohm_10k = $&tzdb"
noise v(out) Ipd dec 10 100k 10meg 1
setplot noise1
let k = 10
if abs(frequency[k] - 1e6) > 1
  echo "error: the noise grid does not hold 1 MHz"
  quit 1
end
let in = inoise_spectrum[k]*1e12
echo "in_pa_rthz_10k = $&in"
* Rref = 100k
alter rref = 100k
op
let e = (v(in) - v(vref))*1e3
echo "vin_err_mv_100k = $&e"
ac dec 5 1k 100k
meas ac tz_100k find vm(out) at=10k
let tzdb = db(tz_100k)
echo "tz_dbohm_100k = $&tzdb"
noise v(out) Ipd dec 10 100k 10meg 1
setplot noise3
let k = 10
if abs(frequency[k] - 1e6) > 1
  echo "error: the noise grid does not hold 1 MHz"
  quit 1
end
let in = inoise_spectrum[k]*1e12
echo "in_pa_rthz_100k = $&in"
* Rref = 1meg
alter rref = 1meg
op
let e = (v(in) - v(vref))*1e3
echo "vin_err_mv_1meg = $&e"
ac dec 5 1k 100k
meas ac tz_1meg find vm(out) at=10k
let tzdb = db(tz_1meg)
echo "tz_dbohm_1meg = $&tzdb"
noise v(out) Ipd dec 10 100k 10meg 1
setplot noise5
let k = 10
if abs(frequency[k] - 1e6) > 1
  echo "error: the noise grid does not hold 1 MHz"
  quit 1
end
let in = inoise_spectrum[k]*1e12
echo "in_pa_rthz_1meg = $&in"
.endc
.end
