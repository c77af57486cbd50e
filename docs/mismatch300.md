# Mismatch at the top setting and at the range bottoms, 300 samples

Made by `make mismatch300` (tools/mismatch300.py): `signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples 300 --at hs=1 --at vctrl=1.0` (mismatch_tz); `signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples 300 --at hs=0,1 --at vctrl=0.1` (mismatch_tz_bottom), one fixed seed a sample, at ss_cold and ff_hot, on commit ea665b9. Netlist: **schematic, with core extracted from its layout**.

A record, not a row: the rows hold 40 samples, at ss_cold only. Dead: tz_dev_db below -20 dB or D7 more than 50 mV off VC2. tz_dev_db is the sample's transimpedance less the mismatch-free value of the same run; outside: beyond the bounds of the row that holds the setting; d7_offset_mv is V(D7) - V(VC2) in the dark; sigma over the samples (n - 1).

| corner | setting | row (bounds) | samples | no value | dead | outside +-1.5 dB | tz_dev_db min | max | sigma | d7_offset_mv sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | hs=1.0 vctrl=1.0 | mismatch_tz (-1.5 to +1.5 dB) | 300 | 0 | 0 | 0 | -0.99 dB | +1.30 dB | 0.37 dB | 0.85 mV |
| ss_cold | hs=0.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 0 | 0 | 2 | -1.40 dB | +1.78 dB | 0.51 dB | 0.83 mV |
| ss_cold | hs=1.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 0 | 0 | 0 | -1.22 dB | +1.46 dB | 0.46 dB | 0.83 mV |
| ff_hot | hs=1.0 vctrl=1.0 | mismatch_tz (-1.5 to +1.5 dB) | 300 | 0 | 0 | 0 | -0.79 dB | +1.13 dB | 0.33 dB | 0.81 mV |
| ff_hot | hs=0.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 0 | 0 | 1 | -1.30 dB | +1.55 dB | 0.44 dB | 0.83 mV |
| ff_hot | hs=1.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 0 | 0 | 0 | -1.00 dB | +1.19 dB | 0.40 dB | 0.83 mV |

ss_cold hs=1.0 vctrl=1.0: dead samples: none.

ss_cold hs=1.0 vctrl=1.0: outside -1.5 to +1.5 dB: none.

ss_cold hs=0.0 vctrl=0.1: dead samples: none.

ss_cold hs=0.0 vctrl=0.1: outside -1.5 to +1.5 dB: 49 (+1.78 dB, D7 +1.0 mV), 163 (+1.51 dB, D7 +0.3 mV).

ss_cold hs=1.0 vctrl=0.1: dead samples: none.

ss_cold hs=1.0 vctrl=0.1: outside -1.5 to +1.5 dB: none.

ff_hot hs=1.0 vctrl=1.0: dead samples: none.

ff_hot hs=1.0 vctrl=1.0: outside -1.5 to +1.5 dB: none.

ff_hot hs=0.0 vctrl=0.1: dead samples: none.

ff_hot hs=0.0 vctrl=0.1: outside -1.5 to +1.5 dB: 49 (+1.55 dB, D7 +1.1 mV).

ff_hot hs=1.0 vctrl=0.1: dead samples: none.

ff_hot hs=1.0 vctrl=0.1: outside -1.5 to +1.5 dB: none.
