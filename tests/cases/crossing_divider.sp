* a stand-in deck for tests/test_crossings.py: a divider from vctrl, reading the run's vdd and temp
.param vdd=1.8 hs=1 vctrl=1.0
V1 a 0 {vdd*vctrl}
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
echo "v_mid = $&v(b)"
let t = @r1[temp]
echo "t_run = $&t"
.endc
.end
