* dahtia test case: records of known reach for scripts/step.py --rise-at 200e-9 --fall-at 800e-9
*
* Each output is a resistor R = 1 kOhm to a 0.5 V bias with C = 10 pF to ground (tau = 10 ns), fed by a
* current that steps at 200 ns and again at 800 ns, each with a 1 ns linear edge: the output settles
* R times each current change away, 1 mV for every uA.
*   even:  0 -> 80 uA -> 0:        rises 80 mV, falls 80 mV
*   short: 0 -> 100 uA -> 20 uA:   rises 100 mV, falls 80 mV (a compressed falling step)
*   long:  20 uA -> 100 uA -> 0:   rises 80 mV, falls 100 mV

Vb  b 0 0.5
Ie  b even  pwl(0 0   200n 0   201n 80u  800n 80u  801n 0)
Re  even b 1k
Ce  even 0 10p
Is  b short pwl(0 0   200n 0   201n 100u 800n 100u 801n 20u)
Rs  short b 1k
Cs  short 0 10p
Il  b long  pwl(0 20u 200n 20u 201n 100u 800n 100u 801n 0)
Rl  long b 1k
Cl  long 0 10p

.control
set num_threads=1
tran 0.05n 1400n 0 0.1n
wrdata reach_even.txt v(even)
wrdata reach_short.txt v(short)
wrdata reach_long.txt v(long)
.endc
.end
