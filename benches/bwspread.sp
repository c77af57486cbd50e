* bwspread: how far the -3 dB bandwidth moves with gain across VCTRL, in one range ({hs})
* One run: the ac bench's sweep and definitions (TZ at 10 kHz, the first fall 3 dB below it) at
* vctrl = 0.1, 0.2, 0.4, 0.7 and 1.0; prints bw_ratio = max/min of the five bandwidths and bw_min_mhz.
* Bench: photodiode = current source out of IN with 1 pF and 100 MOhm; VREF 0.9 V and VCTRL
* through 10 kOhm; IBIAS 10 uA from a source to VDD; RANGE through 1 kOhm; OUT into 200 fF.
.param vdd=1.8 hs=1 vctrl=0.1
.include ../netlist/dahtia.spice
Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {hs*vdd}
Rrg   rg_s RANGE 1k
Ipd   IN 0 dc 0 ac 1
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
.control
set num_threads=1
set bws = ( )
let k = 0
foreach v 0.1 0.2 0.4 0.7 1.0
  alter vctl dc = $v
  ac dec 40 1k 1g
  let tz = vdb(out)
* a measure that fails keeps its old value: each point has names of its own (a failure is an error)
  set ki = "$&k"
  meas ac tz_lf_$ki find tz at=10k
  let tz3 = tz_lf_$ki - 3
  meas ac bw_hz_$ki when tz=tz3 fall=1
  let bw = bw_hz_$ki
  let tzv = tz_lf_$ki
  set bws = ( $bws $&bw )
  echo "# at vctrl $v: tz $&tzv dBOhm, bw $&bw Hz"
  let k = k + 1
end
compose bwv values $bws
if length(bwv) = 5
  let bw_ratio = vecmax(bwv)/vecmin(bwv)
  let bw_min_mhz = vecmin(bwv)/1e6
  echo "bw_ratio = $&bw_ratio"
  echo "bw_min_mhz = $&bw_min_mhz"
else
  echo "error: not every vctrl point gave a bandwidth"
end
.endc
.end
