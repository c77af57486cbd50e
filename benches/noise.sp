* noise: input-referred current noise at 1 MHz, from .noise on the whole receiver (in_pa_rthz).
* Also prints load_noise_share_pct, the share of the output noise power at 1 MHz that the converter's
* res_high_po load xdut.xo.xcvc.xr makes (the kit's subcircuit: rhead and rbody, each a plain R model with
* thermal noise in ngspice), from .noise's per-device contributions: it must be above zero, or the
* load's noise is not simulated and the deck stops. A renamed load is an ngspice error, never a zero.
* Writes noise_spec.txt, both spectra from 100 kHz to 100 MHz, for the datasheet's plot.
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
op
noise v(out) Ipd dec 10 100k 100meg 1
setplot noise1
let k = 10
if abs(frequency[k] - 1e6) > 1
  echo "error: the noise grid does not hold 1 MHz"
  quit 1
end
let in_pa_rthz = inoise_spectrum[k]*1e12
let on_tot = onoise_spectrum[k]
echo "in_pa_rthz = $&in_pa_rthz"
let on_load = sqrt(onoise_r.xdut.xo.xcvc.xr.rbody[k]^2 + onoise_r.xdut.xo.xcvc.xr.rhead[k]^2)
let load_noise_share_pct = 100*on_load^2/on_tot^2
if load_noise_share_pct <= 0
  echo "error: the converter load xdut.xo.xcvc.xr makes no noise in .noise"
  quit 1
end
echo "load_noise_share_pct = $&load_noise_share_pct"
* the spectra for the datasheet: columns frequency, input-referred (A/rtHz), frequency, output (V/rtHz)
wrdata noise_spec.txt inoise_spectrum onoise_spectrum
.endc
.end
