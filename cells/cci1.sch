v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input conveyor: X (the photodiode node) held at Y = VREF by a slow Miller loop; Z = copy of the X current} 0 -180 0 0 0.35 0.35 {}
T {Y drives only a gate: VREF carries no current} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=X}
C {iopin.sym} -300 160 0 0 {name=p5 lab=Z}
C {iopin.sym} -300 200 0 0 {name=p6 lab=ZR}
C {iopin.sym} -300 240 0 0 {name=p7 lab=HS}
C {iopin.sym} -300 280 0 0 {name=p8 lab=HSB}
C {iopin.sym} -300 320 0 0 {name=p9 lab=NB}
C {iopin.sym} -300 340 0 0 {name=p15 lab=NBD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=NC}
C {iopin.sym} -300 400 0 0 {name=p11 lab=PB}
C {iopin.sym} -300 440 0 0 {name=p12 lab=PC}
C {iopin.sym} -300 480 0 0 {name=p13 lab=CCI1_D}
C {iopin.sym} -300 520 0 0 {name=p14 lab=CCI1_G}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1a
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=TL}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {sense pair: L=4 at 0.5 uA keeps gm ~10 uS: with the 3.2 pF Miller cap the hold loop is slow, and IN's impedance does not peak; low Vt lifts the tail node (VREF - VGS) so the tail keeps 50 mV over VDSAT at ss_cold} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M1b
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=CCI1_D}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=TL}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {WL = 8 um2 each: offset sigma ~2 mV on V(IN)-VREF} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mt
L=4
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 210 0 1 {name=l9 sig_type=std_logic lab=TL}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {1 uA tail (0.1 of the NMOS unit)} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 0 {name=M2a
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
C {lab_pin.sym} 920 270 0 1 {name=l13 sig_type=std_logic lab=DA}
C {lab_pin.sym} 880 240 0 0 {name=l14 sig_type=std_logic lab=DA}
C {lab_pin.sym} 920 210 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {mirror load, diode side} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 480 0 0 {name=M2b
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
C {lab_pin.sym} 220 510 0 1 {name=l17 sig_type=std_logic lab=CCI1_D}
C {lab_pin.sym} 180 480 0 0 {name=l18 sig_type=std_logic lab=DA}
C {lab_pin.sym} 220 450 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {mirror load, output side: drives the X and Z gates through the loop break} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 480 0 0 {name=Cc model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 450 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 900 510 0 1 {name=l22 sig_type=std_logic lab=CCI1_G}
T {3.2 pF Miller: above C_IN, so the sense pair's noise reaches Z attenuated by C_IN/Cc} 990 460 0 0 0.2 0.2 {}
T {Cc on the gate side of the loop break: the opened loop holds no Miller loop of its own, so its return ratio is open-loop stable} 990 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MX0
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 750 0 1 {name=l23 sig_type=std_logic lab=XC}
C {lab_pin.sym} 180 720 0 0 {name=l24 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 220 690 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {X device, 5 units of 16.8/0.7 (W/L 24, near weak inversion): at 11.2/0.7 the hs=0 bottom's full scale (~200 uA at ss, 1.62 V, 0 C) left CCI1_G at the sense pair's stall and IN 70 mV under VREF; 11.8 um2 a unit, as are the Z legs, the top-up legs and the replica's units: at 8/0.5 the X-to-Z copy set the 300-sample tail at ff_hot (-1.74 dB), and at 16/1 the gate capacitance on CCI1_G against the Miller capacitor took the bandwidth at tt to 13.6 MHz} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=MX1
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l27 sig_type=std_logic lab=XC}
C {lab_pin.sym} 880 720 0 0 {name=l28 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 920 690 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 720 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {X unit 2 of 5 (units, not a wide device: the Z legs must copy it unit for unit)} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MX2
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 990 0 1 {name=l31 sig_type=std_logic lab=XC}
C {lab_pin.sym} 180 960 0 0 {name=l32 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 220 930 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 960 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {X unit 3 of 5} 290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MX3
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 990 0 1 {name=l35 sig_type=std_logic lab=XC}
C {lab_pin.sym} 880 960 0 0 {name=l36 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 920 930 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 960 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {X unit 4 of 5} 990 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MX4
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1230 0 1 {name=l39 sig_type=std_logic lab=XC}
C {lab_pin.sym} 180 1200 0 0 {name=l40 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 220 1170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {X unit 5 of 5} 290 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MXc0
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1230 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 1200 0 0 {name=l44 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 1170 0 1 {name=l45 sig_type=std_logic lab=XC}
C {lab_pin.sym} 920 1200 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {X cascodes: the X units see the same VSD as the Z units} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1440 0 0 {name=MXc1
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1470 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 1440 0 0 {name=l48 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 1410 0 1 {name=l49 sig_type=std_logic lab=XC}
C {lab_pin.sym} 220 1440 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {X cascode unit 2} 290 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1440 0 0 {name=MXc2
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1470 0 1 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 1440 0 0 {name=l52 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 1410 0 1 {name=l53 sig_type=std_logic lab=XC}
C {lab_pin.sym} 920 1440 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {X cascode unit 3} 990 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1680 0 0 {name=MXc3
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1710 0 1 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 1680 0 0 {name=l56 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 1650 0 1 {name=l57 sig_type=std_logic lab=XC}
C {lab_pin.sym} 220 1680 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {X cascode unit 4} 290 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1680 0 0 {name=MXc4
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1710 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 1680 0 0 {name=l60 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 1650 0 1 {name=l61 sig_type=std_logic lab=XC}
C {lab_pin.sym} 920 1680 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {X cascode unit 5} 990 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=Msc
L=2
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
C {lab_pin.sym} 220 1890 0 1 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 1920 0 0 {name=l64 sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 1950 0 1 {name=l65 sig_type=std_logic lab=XS}
C {lab_pin.sym} 220 1920 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {cascode of the X sink: high DC impedance at IN} 290 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=Ms
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1890 0 1 {name=l67 sig_type=std_logic lab=XS}
C {lab_pin.sym} 880 1920 0 0 {name=l68 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 920 1950 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1920 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {X sink, IB (10 to 18 uA over PVT: the dark-point servo on NBD, above its floor): the core's dark input current, 1:1 input-referred noise: L=4 for its 1/f, W=16 for VDSAT at 18 uA; its gate on the filtered NBD below} 990 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2160 0 0 {name=Rnb
W=0.35
L=970
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2130 0 1 {name=l71 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 200 2190 0 1 {name=l72 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 180 2160 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {0.9 MOhm with Cnb: 50 kHz pole keeps the servo diode NBD's noise out of the X sink (the slow replica no longer cancels it)} 290 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2160 0 0 {name=Cnb
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2130 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2160 0 0 {name=l75 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 920 2190 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2160 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {3.4 pF MOS cap; tau ~3 us} 990 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MZ0
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 2430 0 1 {name=l78 sig_type=std_logic lab=ZC0}
C {lab_pin.sym} 180 2400 0 0 {name=l79 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 220 2370 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2400 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {Z leg 0, one X unit's copy: 1/5 of (IB + Iph), always to Z} 290 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2400 0 0 {name=MZc0
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 2430 0 1 {name=l82 sig_type=std_logic lab=ZD0}
C {lab_pin.sym} 880 2400 0 0 {name=l83 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 2370 0 1 {name=l84 sig_type=std_logic lab=ZC0}
C {lab_pin.sym} 920 2400 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {Z leg 0 cascode} 990 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2640 0 0 {name=MZs0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 2610 0 1 {name=l86 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 2640 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2670 0 1 {name=l88 sig_type=std_logic lab=ZD0}
C {lab_pin.sym} 220 2640 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {always-on switch: leg 0 sees the same drop as the steered legs} 290 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2640 0 0 {name=MZ1
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2670 0 1 {name=l90 sig_type=std_logic lab=ZC1}
C {lab_pin.sym} 880 2640 0 0 {name=l91 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 920 2610 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2640 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {Z leg 1} 990 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2880 0 0 {name=MZc1
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 2910 0 1 {name=l94 sig_type=std_logic lab=ZD1}
C {lab_pin.sym} 180 2880 0 0 {name=l95 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 2850 0 1 {name=l96 sig_type=std_logic lab=ZC1}
C {lab_pin.sym} 220 2880 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {Z leg 1 cascode} 290 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2880 0 0 {name=MZa1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2850 0 1 {name=l98 sig_type=std_logic lab=Z}
C {lab_pin.sym} 880 2880 0 0 {name=l99 sig_type=std_logic lab=HS}
C {lab_pin.sym} 920 2910 0 1 {name=l100 sig_type=std_logic lab=ZD1}
C {lab_pin.sym} 920 2880 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {leg 1 to Z in the high-sensitivity range (NMOS: Z sits at VC1 ~0.15 V)} 990 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3120 0 0 {name=MZb1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 3090 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 3120 0 0 {name=l103 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 220 3150 0 1 {name=l104 sig_type=std_logic lab=ZD1}
C {lab_pin.sym} 220 3120 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {leg 1 to ground in the high-current range} 290 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3120 0 0 {name=MZ2
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3150 0 1 {name=l106 sig_type=std_logic lab=ZC2}
C {lab_pin.sym} 880 3120 0 0 {name=l107 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 920 3090 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 3120 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {Z leg 2} 990 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3360 0 0 {name=MZc2
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 3390 0 1 {name=l110 sig_type=std_logic lab=ZD2}
C {lab_pin.sym} 180 3360 0 0 {name=l111 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 3330 0 1 {name=l112 sig_type=std_logic lab=ZC2}
C {lab_pin.sym} 220 3360 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {Z leg 2 cascode} 290 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3360 0 0 {name=MZa2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3330 0 1 {name=l114 sig_type=std_logic lab=Z}
C {lab_pin.sym} 880 3360 0 0 {name=l115 sig_type=std_logic lab=HS}
C {lab_pin.sym} 920 3390 0 1 {name=l116 sig_type=std_logic lab=ZD2}
C {lab_pin.sym} 920 3360 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {leg 2 to Z (hs=1)} 990 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3600 0 0 {name=MZb2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 3570 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 3600 0 0 {name=l119 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 220 3630 0 1 {name=l120 sig_type=std_logic lab=ZD2}
C {lab_pin.sym} 220 3600 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {leg 2 to ground (hs=0)} 290 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3600 0 0 {name=MZ3
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3630 0 1 {name=l122 sig_type=std_logic lab=ZC3}
C {lab_pin.sym} 880 3600 0 0 {name=l123 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 920 3570 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 3600 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {Z leg 3} 990 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3840 0 0 {name=MZc3
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 3870 0 1 {name=l126 sig_type=std_logic lab=ZD3}
C {lab_pin.sym} 180 3840 0 0 {name=l127 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 3810 0 1 {name=l128 sig_type=std_logic lab=ZC3}
C {lab_pin.sym} 220 3840 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {Z leg 3 cascode} 290 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3840 0 0 {name=MZa3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3810 0 1 {name=l130 sig_type=std_logic lab=Z}
C {lab_pin.sym} 880 3840 0 0 {name=l131 sig_type=std_logic lab=HS}
C {lab_pin.sym} 920 3870 0 1 {name=l132 sig_type=std_logic lab=ZD3}
C {lab_pin.sym} 920 3840 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {leg 3 to Z (hs=1)} 990 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4080 0 0 {name=MZb3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 4050 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 4080 0 0 {name=l135 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 220 4110 0 1 {name=l136 sig_type=std_logic lab=ZD3}
C {lab_pin.sym} 220 4080 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {leg 3 to ground (hs=0)} 290 4060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4080 0 0 {name=MZ4
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 4110 0 1 {name=l138 sig_type=std_logic lab=ZC4}
C {lab_pin.sym} 880 4080 0 0 {name=l139 sig_type=std_logic lab=CCI1_G}
C {lab_pin.sym} 920 4050 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 4080 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {Z leg 4} 990 4060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 4320 0 0 {name=MZc4
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 4350 0 1 {name=l142 sig_type=std_logic lab=ZD4}
C {lab_pin.sym} 180 4320 0 0 {name=l143 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 4290 0 1 {name=l144 sig_type=std_logic lab=ZC4}
C {lab_pin.sym} 220 4320 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {Z leg 4 cascode} 290 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4320 0 0 {name=MZa4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 4290 0 1 {name=l146 sig_type=std_logic lab=Z}
C {lab_pin.sym} 880 4320 0 0 {name=l147 sig_type=std_logic lab=HS}
C {lab_pin.sym} 920 4350 0 1 {name=l148 sig_type=std_logic lab=ZD4}
C {lab_pin.sym} 920 4320 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {leg 4 to Z (hs=1)} 990 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4560 0 0 {name=MZb4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 4530 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 4560 0 0 {name=l151 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 220 4590 0 1 {name=l152 sig_type=std_logic lab=ZD4}
C {lab_pin.sym} 220 4560 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {leg 4 to ground (hs=0)} 290 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4560 0 0 {name=MRss
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 4530 0 1 {name=l154 sig_type=std_logic lab=RSS}
C {lab_pin.sym} 880 4560 0 0 {name=l155 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 920 4590 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 4560 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {dark replica of the X path: a copy of the X sink, on NBD as Ms} 990 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4800 0 0 {name=MRs
L=2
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
C {lab_pin.sym} 220 4770 0 1 {name=l158 sig_type=std_logic lab=RS}
C {lab_pin.sym} 180 4800 0 0 {name=l159 sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 4830 0 1 {name=l160 sig_type=std_logic lab=RSS}
C {lab_pin.sym} 220 4800 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {... with its cascode} 290 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4800 0 0 {name=MRd0
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 4830 0 1 {name=l162 sig_type=std_logic lab=RD}
C {lab_pin.sym} 880 4800 0 0 {name=l163 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 4770 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 4800 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {... into 5 X units, gate on the cascode drain (wide-swing diode)} 990 4780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 5040 0 0 {name=MRd1
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 5070 0 1 {name=l166 sig_type=std_logic lab=RD}
C {lab_pin.sym} 180 5040 0 0 {name=l167 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 5010 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 5040 0 1 {name=l169 sig_type=std_logic lab=VDD}
T {replica diode unit 2} 290 5020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 5040 0 0 {name=MRd2
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 5070 0 1 {name=l170 sig_type=std_logic lab=RD}
C {lab_pin.sym} 880 5040 0 0 {name=l171 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 5010 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 5040 0 1 {name=l173 sig_type=std_logic lab=VDD}
T {replica diode unit 3} 990 5020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 5280 0 0 {name=MRd3
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 5310 0 1 {name=l174 sig_type=std_logic lab=RD}
C {lab_pin.sym} 180 5280 0 0 {name=l175 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 5250 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 5280 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {replica diode unit 4} 290 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 5280 0 0 {name=MRd4
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 5310 0 1 {name=l178 sig_type=std_logic lab=RD}
C {lab_pin.sym} 880 5280 0 0 {name=l179 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 5250 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 5280 0 1 {name=l181 sig_type=std_logic lab=VDD}
T {replica diode unit 5} 990 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 5520 0 0 {name=MRdc0
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 5550 0 1 {name=l182 sig_type=std_logic lab=RS}
C {lab_pin.sym} 180 5520 0 0 {name=l183 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 5490 0 1 {name=l184 sig_type=std_logic lab=RD}
C {lab_pin.sym} 220 5520 0 1 {name=l185 sig_type=std_logic lab=VDD}
T {replica diode cascodes, as in the X path} 290 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 5520 0 0 {name=MRdc1
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 5550 0 1 {name=l186 sig_type=std_logic lab=RS}
C {lab_pin.sym} 880 5520 0 0 {name=l187 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 5490 0 1 {name=l188 sig_type=std_logic lab=RD}
C {lab_pin.sym} 920 5520 0 1 {name=l189 sig_type=std_logic lab=VDD}
T {replica diode cascode 2} 990 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 5760 0 0 {name=MRdc2
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 5790 0 1 {name=l190 sig_type=std_logic lab=RS}
C {lab_pin.sym} 180 5760 0 0 {name=l191 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 5730 0 1 {name=l192 sig_type=std_logic lab=RD}
C {lab_pin.sym} 220 5760 0 1 {name=l193 sig_type=std_logic lab=VDD}
T {replica diode cascode 3} 290 5740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 5760 0 0 {name=MRdc3
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 5790 0 1 {name=l194 sig_type=std_logic lab=RS}
C {lab_pin.sym} 880 5760 0 0 {name=l195 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 5730 0 1 {name=l196 sig_type=std_logic lab=RD}
C {lab_pin.sym} 920 5760 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {replica diode cascode 4} 990 5740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 6000 0 0 {name=MRdc4
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 6030 0 1 {name=l198 sig_type=std_logic lab=RS}
C {lab_pin.sym} 180 6000 0 0 {name=l199 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 5970 0 1 {name=l200 sig_type=std_logic lab=RD}
C {lab_pin.sym} 220 6000 0 1 {name=l201 sig_type=std_logic lab=VDD}
T {replica diode cascode 5} 290 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6000 0 0 {name=MR0
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 6030 0 1 {name=l202 sig_type=std_logic lab=RC}
C {lab_pin.sym} 880 6000 0 0 {name=l203 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 5970 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 6000 0 1 {name=l205 sig_type=std_logic lab=VDD}
T {ZR: 5 units = IB into the core's replica, built like Z so dark currents cancel} 990 5980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 6240 0 0 {name=MR1
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 6270 0 1 {name=l206 sig_type=std_logic lab=RC}
C {lab_pin.sym} 180 6240 0 0 {name=l207 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 6210 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 6240 0 1 {name=l209 sig_type=std_logic lab=VDD}
T {ZR unit 2} 290 6220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6240 0 0 {name=MR2
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 6270 0 1 {name=l210 sig_type=std_logic lab=RC}
C {lab_pin.sym} 880 6240 0 0 {name=l211 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 6210 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 6240 0 1 {name=l213 sig_type=std_logic lab=VDD}
T {ZR unit 3} 990 6220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 6480 0 0 {name=MR3
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 6510 0 1 {name=l214 sig_type=std_logic lab=RC}
C {lab_pin.sym} 180 6480 0 0 {name=l215 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 6450 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 6480 0 1 {name=l217 sig_type=std_logic lab=VDD}
T {ZR unit 4} 290 6460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6480 0 0 {name=MR4
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 6510 0 1 {name=l218 sig_type=std_logic lab=RC}
C {lab_pin.sym} 880 6480 0 0 {name=l219 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 6450 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 6480 0 1 {name=l221 sig_type=std_logic lab=VDD}
T {ZR unit 5} 990 6460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 6720 0 0 {name=MRc0
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 6750 0 1 {name=l222 sig_type=std_logic lab=ZR}
C {lab_pin.sym} 180 6720 0 0 {name=l223 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 6690 0 1 {name=l224 sig_type=std_logic lab=RC}
C {lab_pin.sym} 220 6720 0 1 {name=l225 sig_type=std_logic lab=VDD}
T {ZR cascodes} 290 6700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 6720 0 0 {name=MRc1
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 6750 0 1 {name=l226 sig_type=std_logic lab=ZR}
C {lab_pin.sym} 880 6720 0 0 {name=l227 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 6690 0 1 {name=l228 sig_type=std_logic lab=RC}
C {lab_pin.sym} 920 6720 0 1 {name=l229 sig_type=std_logic lab=VDD}
T {ZR cascode 2} 990 6700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 6960 0 0 {name=MRc2
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 6990 0 1 {name=l230 sig_type=std_logic lab=ZR}
C {lab_pin.sym} 180 6960 0 0 {name=l231 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 6930 0 1 {name=l232 sig_type=std_logic lab=RC}
C {lab_pin.sym} 220 6960 0 1 {name=l233 sig_type=std_logic lab=VDD}
T {ZR cascode 3} 290 6940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 6960 0 0 {name=MRc3
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 6990 0 1 {name=l234 sig_type=std_logic lab=ZR}
C {lab_pin.sym} 880 6960 0 0 {name=l235 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 6930 0 1 {name=l236 sig_type=std_logic lab=RC}
C {lab_pin.sym} 920 6960 0 1 {name=l237 sig_type=std_logic lab=VDD}
T {ZR cascode 4} 990 6940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 7200 0 0 {name=MRc4
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 7230 0 1 {name=l238 sig_type=std_logic lab=ZR}
C {lab_pin.sym} 180 7200 0 0 {name=l239 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 7170 0 1 {name=l240 sig_type=std_logic lab=RC}
C {lab_pin.sym} 220 7200 0 1 {name=l241 sig_type=std_logic lab=VDD}
T {ZR cascode 5} 290 7180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 7200 0 0 {name=MT0
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 7230 0 1 {name=l242 sig_type=std_logic lab=TC}
C {lab_pin.sym} 880 7200 0 0 {name=l243 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 7170 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 7200 0 1 {name=l245 sig_type=std_logic lab=VDD}
T {top-up: 4 replica units = 4/5 IB, so the core idles at IB in both ranges} 990 7180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 7440 0 0 {name=MT1
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 7470 0 1 {name=l246 sig_type=std_logic lab=TC}
C {lab_pin.sym} 180 7440 0 0 {name=l247 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 7410 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 7440 0 1 {name=l249 sig_type=std_logic lab=VDD}
T {top-up unit 2} 290 7420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 7440 0 0 {name=MT2
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 7470 0 1 {name=l250 sig_type=std_logic lab=TC}
C {lab_pin.sym} 880 7440 0 0 {name=l251 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 7410 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 7440 0 1 {name=l253 sig_type=std_logic lab=VDD}
T {top-up unit 3} 990 7420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 7680 0 0 {name=MT3
L=0.7
W=16.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 7710 0 1 {name=l254 sig_type=std_logic lab=TC}
C {lab_pin.sym} 180 7680 0 0 {name=l255 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 7650 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 7680 0 1 {name=l257 sig_type=std_logic lab=VDD}
T {top-up unit 4} 290 7660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 7680 0 0 {name=MTc0
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 7710 0 1 {name=l258 sig_type=std_logic lab=TD}
C {lab_pin.sym} 880 7680 0 0 {name=l259 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 7650 0 1 {name=l260 sig_type=std_logic lab=TC}
C {lab_pin.sym} 920 7680 0 1 {name=l261 sig_type=std_logic lab=VDD}
T {top-up cascodes} 990 7660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 7920 0 0 {name=MTc1
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 7950 0 1 {name=l262 sig_type=std_logic lab=TD}
C {lab_pin.sym} 180 7920 0 0 {name=l263 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 7890 0 1 {name=l264 sig_type=std_logic lab=TC}
C {lab_pin.sym} 220 7920 0 1 {name=l265 sig_type=std_logic lab=VDD}
T {top-up cascode 2} 290 7900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 7920 0 0 {name=MTc2
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 7950 0 1 {name=l266 sig_type=std_logic lab=TD}
C {lab_pin.sym} 880 7920 0 0 {name=l267 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 7890 0 1 {name=l268 sig_type=std_logic lab=TC}
C {lab_pin.sym} 920 7920 0 1 {name=l269 sig_type=std_logic lab=VDD}
T {top-up cascode 3} 990 7900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 8160 0 0 {name=MTc3
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 8190 0 1 {name=l270 sig_type=std_logic lab=TD}
C {lab_pin.sym} 180 8160 0 0 {name=l271 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 8130 0 1 {name=l272 sig_type=std_logic lab=TC}
C {lab_pin.sym} 220 8160 0 1 {name=l273 sig_type=std_logic lab=VDD}
T {top-up cascode 4} 290 8140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 8160 0 0 {name=MTa
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 8130 0 1 {name=l274 sig_type=std_logic lab=Z}
C {lab_pin.sym} 880 8160 0 0 {name=l275 sig_type=std_logic lab=HSB}
C {lab_pin.sym} 920 8190 0 1 {name=l276 sig_type=std_logic lab=TD}
C {lab_pin.sym} 920 8160 0 1 {name=l277 sig_type=std_logic lab=VSS}
T {top-up to Z in the high-current range} 990 8140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 8400 0 0 {name=MTb
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 8370 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 8400 0 0 {name=l279 sig_type=std_logic lab=HS}
C {lab_pin.sym} 220 8430 0 1 {name=l280 sig_type=std_logic lab=TD}
C {lab_pin.sym} 220 8400 0 1 {name=l281 sig_type=std_logic lab=VSS}
T {top-up to ground in the high-sensitivity range (constant supply current)} 290 8380 0 0 0.2 0.2 {}
C {capa.sym} 900 8400 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 900 8370 0 1 {name=l282 sig_type=std_logic lab=XC}
C {lab_pin.sym} 900 8430 0 1 {name=l283 sig_type=std_logic lab=VSS}
T {estimated wire load} 990 8380 0 0 0.2 0.2 {}
C {capa.sym} 200 8640 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 200 8610 0 1 {name=l284 sig_type=std_logic lab=RS}
C {lab_pin.sym} 200 8670 0 1 {name=l285 sig_type=std_logic lab=VSS}
T {estimated wire load} 290 8620 0 0 0.2 0.2 {}
