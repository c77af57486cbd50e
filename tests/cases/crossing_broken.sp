* a stand-in deck for tests/test_crossings.py that ngspice refuses: an undefined subcircuit
.param vdd=1.8 hs=1 vctrl=1.0
V1 a 0 {vdd}
X1 a 0 no_such_subckt
.control
op
echo "v_a = $&v(a)"
.endc
.end
