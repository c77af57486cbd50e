* the level above for tests/test_headroom.py: one instance of each cell in dahtia_open
.subckt dahtia_open VDD VSS IN OUT
+ a_d a_g
xsrc VDD VSS OUT PB src
xsnk VDD VSS OUT NB
+ snk
xcore VDD VSS D7 G PB core
Cw_out OUT VSS 10f
.ends dahtia_open
.subckt dahtia VDD VSS IN OUT
xo VDD VSS IN OUT n n dahtia_open
.ends dahtia
