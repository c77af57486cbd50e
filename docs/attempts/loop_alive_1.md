# loop_alive, attempt 1: the triode pair at twice its width

Scratch runs of the schematic core (`signoff sim signoff/dahtia.toml stab` and the side rows at tt and
ff_hot; docs/failures.md, item 26), before the dark-point servo.

- Change: M6, M7, M15 and M16 at 5.08/2.2 (2x width).
- loop_alive: 27.7 dB at tt, 22.3 dB at ff_hot (met there).
- Cost: M7 leaves triode at the top setting, m7_triode -60.5 mV (row: at least 0). At 1.5x width:
  21.0 dB at tt, 3.8 dB at ff_hot, m7_triode -7.9 mV.
- Not taken: ff_hot needs about 2x, the top setting allows at most about 1.45x.
