* a stand-in for the step bench whose reach is garbled: overshoot and delay only
.param vdd=1.8 hs=1 vctrl=1.0
V1 a 0 {vdd}
R1 a 0 1k
.control
op
echo "overshoot_pct = 1.5"
echo "delay50_ns = 2.0"
echo "reach_mv = nan"
.endc
.end
