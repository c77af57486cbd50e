v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {RANGE high selects the high-sensitivity range (HS high)} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=RANGE}
C {iopin.sym} -300 120 0 0 {name=p4 lab=HS}
C {iopin.sym} -300 160 0 0 {name=p5 lab=HSB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {first inverter: restores the 1 kOhm-fed RANGE edge} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l5 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 920 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2x PMOS width for a balanced threshold} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 210 0 1 {name=l9 sig_type=std_logic lab=HS}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 220 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {second inverter drives the steering switches' gates} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 1 {name=l13 sig_type=std_logic lab=HS}
C {lab_pin.sym} 880 240 0 0 {name=l14 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 920 210 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2x PMOS width for a balanced threshold} 990 220 0 0 0.2 0.2 {}
