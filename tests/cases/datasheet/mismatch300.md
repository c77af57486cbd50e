# Mismatch at the top setting, 300 samples

Made by `make mismatch300` (tools/mismatch300.py): `signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples 300 --at hs=1 --at vctrl=1.0`, one fixed seed a sample, at ss_cold and ff_hot, on commit 1234abc. Netlist: **schematic, with core extracted from its layout**.

A synthetic record for tests/test_datasheet.py: two corners, made-up figures.

| corner | setting | samples | no value | dead | outside +-1.5 dB | tz_dev_db min | max | sigma | d7_offset_mv sigma |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | hs=1.0 vctrl=1.0 | 300 | 0 | 0 | 1 | -1.61 dB | +1.20 dB | 0.50 dB | 0.80 mV |
| ff_hot | hs=1.0 vctrl=1.0 | 300 | 0 | 2 | 3 | -1.75 dB | +1.07 dB | 0.52 dB | 0.73 mV |

ss_cold: dead samples: none.
