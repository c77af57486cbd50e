# loop_alive, attempt 2: VC1 at 0.30 V with the converter's R doubled

Scratch runs of the schematic core (`signoff sim signoff/dahtia.toml stab`, noise and step at tt and
ff_hot; docs/failures.md, item 26), before the dark-point servo.

- Change: VC1 at 0.30 V (R1 doubled), the converter's R doubled to keep TZ (I0's resistors with it), the
  pair at 2.03/2.2 to keep the dark VGT near 0.42 V.
- loop_alive: 20.3 dB at tt, 1.7 dB at ff_hot (G needs about 1.72 V, where M9 sits at VSD 0.26 V against
  VDSAT 0.31 V).
- Cost: noise 6.08 pA/rtHz (limit 6), overshoot 19.9 % at the hs=0 bottom (limit 10); power 334 uW.
- Not taken: two rows missed.
