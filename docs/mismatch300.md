# Mismatch at the top setting, 300 samples

Made by `make mismatch300` (tools/mismatch300.py): `signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples 300 --at hs=1 --at vctrl=1.0`, one fixed seed a sample, at ss_cold and ff_hot, on commit 20d14eb. Netlist: **schematic, with core extracted from its layout**.

A record, not a row: the locked rows hold 40 samples. Dead: tz_dev_db below -20 dB or D7 more than 50 mV off VC2. tz_dev_db is the sample's transimpedance less the mismatch-free value of the same run; d7_offset_mv is V(D7) - V(VC2) in the dark; sigma over the samples (n - 1).

| corner | setting | samples | no value | dead | outside +-1.5 dB | tz_dev_db min | max | sigma | d7_offset_mv sigma |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | hs=1.0 vctrl=1.0 | 300 | 0 | 0 | 0 | -1.08 dB | +1.16 dB | 0.40 dB | 0.78 mV |
| ff_hot | hs=1.0 vctrl=1.0 | 300 | 0 | 0 | 0 | -1.33 dB | +1.10 dB | 0.38 dB | 0.74 mV |

ss_cold: dead samples: none.

ss_cold: outside +-1.5 dB: none.

ff_hot: dead samples: none.

ff_hot: outside +-1.5 dB: none.
