# loop_alive, attempt 3: attempt 2 with a low-VDSAT follower source

Scratch runs of the schematic core (`signoff sim signoff/dahtia.toml stab`, noise and step at tt and
ff_hot; docs/failures.md, item 26), before the dark-point servo.

- Change: attempt 2, with M9, M9r and M18 at 32.8/2 on a local low-VDSAT line (VDSAT 0.18 V at ff_hot).
- loop_alive: 24.5 dB at tt, 6.8 dB at ff_hot (full scale, 40.5 uA, puts G at 1.75 V).
- Cost: noise 6.50 pA/rtHz, overshoot 19.0 %.
- Not taken: two rows missed. With the dark-point servo in the circuit the row reads -6.7 dB at tt
  (-10.9 before it); docs/failures.md, item 46.
