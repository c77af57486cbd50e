# Mismatch at the top setting and at the range bottoms, 300 samples

Made by `make mismatch300` (tools/mismatch300.py): `signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples 300 --at hs=1 --at vctrl=1.0` (mismatch_tz); `signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples 300 --at hs=0,1 --at vctrl=0.1` (mismatch_tz_bottom), one fixed seed a sample, at ss_cold and ff_hot, on commit 1234abc. Netlist: **schematic, with core extracted from its layout**.

A synthetic record for tests/test_datasheet.py: two corners, three settings each, made-up figures.

| corner | setting | row (bounds) | samples | no value | dead | outside +-1.5 dB | tz_dev_db min | max | sigma | d7_offset_mv sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | hs=1.0 vctrl=1.0 | mismatch_tz (-1.5 to +1.5 dB) | 300 | 0 | 0 | 1 | -1.61 dB | +1.20 dB | 0.50 dB | 0.80 mV |
| ss_cold | hs=0.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 1 | 0 | 2 | -1.14 dB | +1.58 dB | 0.53 dB | 0.86 mV |
| ss_cold | hs=1.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 0 | 0 | 0 | -1.41 dB | +1.22 dB | 0.47 dB | 0.86 mV |
| ff_hot | hs=1.0 vctrl=1.0 | mismatch_tz (-1.5 to +1.5 dB) | 300 | 0 | 2 | 3 | -1.75 dB | +1.07 dB | 0.52 dB | 0.73 mV |
| ff_hot | hs=0.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 0 | 0 | 0 | -1.04 dB | +1.24 dB | 0.48 dB | 0.84 mV |
| ff_hot | hs=1.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 0 | 0 | 0 | -1.35 dB | +1.18 dB | 0.43 dB | 0.84 mV |

ss_cold hs=1.0 vctrl=1.0: dead samples: none.
