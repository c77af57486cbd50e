* a core netlist for tests/test_headroom.py: the triode device M7 and a follower source M9
.subckt core VDD VSS D7 G PB
XM7 D7 G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2.6 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XM9 G PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends
