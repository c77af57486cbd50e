* a stand-in for the step bench: OUT steps up by rise and back down by fall, at the bench's 300 ns and 1.5 us
* hs = 1: the rising step is the shorter (92 mV, then 100 mV down); hs = 0: the falling one
.param vdd=1.8 hs=1 vctrl=1.0 rise={0.1-0.008*hs} fall={0.092+0.008*hs}
V1 out 0 pwl(0 0.5 300n 0.5 301n {0.5+rise} 1.5u {0.5+rise} 1.501u {0.5+rise-fall})
R1 out 0 1k
.control
set num_threads=1
tran 1n 2.7u
wrdata step_out.txt v(out)
.endc
.end
