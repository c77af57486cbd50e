* dahtia test case: one record that steps up and back down, for scripts/step.py --rise-at --fall-at
*
* Behavioural sources are allowed here, in a test case, never in the product.
* The output o is a capacitor C = 10 pF fed from the input i through a resistance that is 1 kOhm
* while the input is above the output (charging) and 2 kOhm while it is below (discharging): a
* first-order lag of tau = 10 ns on the way up and 20 ns on the way down, so the two directions
* have unequal delays (a swapped direction shows) and no overshoot. The input steps 0.5 V -> 0.6 V
* at 200 ns and back at 800 ns, each with a 1 ns linear edge; for such a ramp of length Te the
* 50 % delay from the input's midpoint is tau ln(2 tau (exp(Te/tau) - 1)/Te) - Te/2.
*   both:    as above (rises at 200 ns, falls at 800 ns).
*   swapped: the input falls 0.6 V -> 0.5 V at 200 ns and rises back at 800 ns.

Vi  i  0 pwl(0 0.5 200n 0.5 201n 0.6 800n 0.6 801n 0.5)
Bo  i  o i = (v(i) - v(o)) / (v(i) > v(o) ? 1k : 2k)
Co  o  0 10p
Vs  is 0 pwl(0 0.6 200n 0.6 201n 0.5 800n 0.5 801n 0.6)
Bs  is s i = (v(is) - v(s)) / (v(is) > v(s) ? 1k : 2k)
Cs  s  0 10p
.ic v(o)=0.5 v(s)=0.6

.control
set num_threads=1
tran 0.05n 1400n 0 0.1n
wrdata step_both.txt v(o)
wrdata step_swapped.txt v(s)
.endc
.end
