* a stand-in deck for tests/test_crossings.py: vpp as the thd deck takes it, a .param and a .csparam
.param vdd=1.8 hs=1 vctrl=1.0 vpp=0.3
.csparam vpp_v = {vpp}
V1 a 0 {vpp}
R1 a 0 1k
.control
set num_threads=1
op
echo "v_pp = $&v(a)"
let w = vpp_v*1e3
echo "pp_mv = $&w"
.endc
.end
