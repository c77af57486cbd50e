* dahtia test case: a linear stand-in for subckt dahtia, for the thd bench deck's sizing
*
* IN is held at VREF through a 0 V sense source; OUT = 0.2 V + 10 kOhm times the photocurrent drawn out
* of IN (a current-controlled source): the transimpedance is 10 kOhm at every frequency and level, so
* a photocurrent sized for vpp peak-to-peak at OUT gives exactly vpp.
.subckt dahtia VDD VSS IN VREF VCTRL IBIAS RANGE OUT
Vsense IN VREF 0
Hout   o1 VSS Vsense -10k
Voff   OUT o1 0.2
Rvdd   VDD VSS 1meg
Rctl   VCTRL VSS 1meg
Rib    IBIAS VSS 1k
Rrng   RANGE VSS 1meg
.ends
