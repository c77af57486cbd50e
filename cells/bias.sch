v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wide-swing cascode bias from IBIAS = 10 uA; IBIAS itself is the NMOS gate line NB} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -300 120 0 0 {name=p4 lab=PB}
C {iopin.sym} -300 160 0 0 {name=p5 lab=PC}
C {iopin.sym} -300 200 0 0 {name=p6 lab=NC}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input diode: W/L 2 gives VGS ~0.75 V at 10 uA; L=4 (every NB device) for copy matching and a quarter of the 1/f noise power} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M1
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA copy that sets the PMOS gate line} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=M2a
L=1
W=4.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l100 sig_type=std_logic lab=PBM1}
C {lab_pin.sym} 180 240 0 0 {name=l101 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 220 210 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 240 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {PB diode: four 4.65/1 units, two in series in each of two legs (W/L 4.65/2 each leg, 5 uA): the 4/1 unit's VSG at 10 uA within 2 mV at tt, ss and ff, on four times its gate area, so PB's copy mismatch (which sets VC1 = IB1*R1, so TZ) halves} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 240 0 0 {name=M2b
L=1
W=4.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l110 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 1580 240 0 0 {name=l111 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 1620 210 0 1 {name=l112 sig_type=std_logic lab=PBM1}
C {lab_pin.sym} 1620 240 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 480 0 0 {name=M2c
L=1
W=4.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 510 0 1 {name=l120 sig_type=std_logic lab=PBM2}
C {lab_pin.sym} 1580 480 0 0 {name=l121 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 1620 450 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 480 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 720 0 0 {name=M2d
L=1
W=4.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 750 0 1 {name=l130 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 1580 720 0 0 {name=l131 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 1620 690 0 1 {name=l132 sig_type=std_logic lab=PBM2}
C {lab_pin.sym} 1620 720 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 900 240 0 0 {name=Rpb
W=0.35
L=800
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 210 0 1 {name=l13 sig_type=std_logic lab=PBD}
C {lab_pin.sym} 900 270 0 1 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 880 240 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {0.75 MOhm with Cpb: 66 kHz pole, so the diode pair's noise (1:1 into the core through every PMOS source) stays off PB at 1 MHz} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=Cpb model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 1 {name=l16 sig_type=std_logic lab=PB}
C {lab_pin.sym} 200 510 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {3.2 pF to VDD (PB tracks VDD); tau ~2.4 us, settled long before the power bench reads} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M3
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 450 0 1 {name=l18 sig_type=std_logic lab=PC}
C {lab_pin.sym} 880 480 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 510 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 480 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {5 uA into the PMOS cascode diode} 990 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=M4
L=1
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 750 0 1 {name=l22 sig_type=std_logic lab=PC}
C {lab_pin.sym} 180 720 0 0 {name=l23 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 690 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {quarter-density diode: PC = VDD-(Vt+2Vov) keeps each PMOS source one Vov from triode} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 720 0 0 {name=M5
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l26 sig_type=std_logic lab=NC}
C {lab_pin.sym} 880 720 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 690 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 720 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {5 uA into the NMOS cascode diode} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=M6
L=3
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 1 {name=l30 sig_type=std_logic lab=NC}
C {lab_pin.sym} 180 960 0 0 {name=l31 sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 990 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 960 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {NC = Vt+2Vov, gate of the NMOS cascodes; 0.5/3: NC high enough that the first conveyor's X and ZR sinks keep 50 mV over VDSAT at ff_hot, yet their cascodes keep it at ss_cold} 290 940 0 0 0.2 0.2 {}
