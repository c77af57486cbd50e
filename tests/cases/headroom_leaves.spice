* leaf netlists for tests/test_headroom.py: two cells, written as xschem writes them
.subckt src VDD VSS OUT PB
XMA0 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XMA1 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMAc OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XR1 OUT VSS VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
.ends
.subckt snk VDD VSS IN NB
XMs IN NB VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XCc VSS IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
