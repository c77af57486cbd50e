v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dark-point servo: sets IB (NBD) from the replica gate REP_G to hold the pair's dark overdrive, above a floor} 0 -180 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=REP_G}
C {iopin.sym} -300 120 0 0 {name=p4 lab=PB}
C {iopin.sym} -300 160 0 0 {name=p5 lab=NBD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=DKP_D}
C {iopin.sym} -300 240 0 0 {name=p7 lab=DKP_G}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Msn
L=2.2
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=DKP_D}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=REP_G}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {sense: regular Vt, wide, near weak inversion: VGS ~ VTH, so REP_G - VTH(lvt) = the Vt gap + Iref*Rs} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rs
W=0.69
L=275
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l5 sig_type=std_logic lab=SN}
C {lab_pin.sym} 900 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {~135 kOhm, 3.9 x R1: Iref*Rs tracks VC1 = IB1*R1} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=Mpe
L=4
W=4.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l8 sig_type=std_logic lab=DKP_D}
C {lab_pin.sym} 180 240 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 210 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 240 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {Iref ~2.1 uA, about IB1/2 (M9r's W at twice its L)} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=Ce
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
C {lab_pin.sym} 920 210 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 240 0 0 {name=l13 sig_type=std_logic lab=DKP_D}
C {lab_pin.sym} 920 270 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 240 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {3.4 pF MOS cap: the servo's dominant pole} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=Mo
L=4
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
C {lab_pin.sym} 220 450 0 1 {name=l16 sig_type=std_logic lab=NX}
C {lab_pin.sym} 180 480 0 0 {name=l17 sig_type=std_logic lab=DKP_G}
C {lab_pin.sym} 220 510 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 480 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {output: long, small gm keeps the loop gain near 30 dB} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 480 0 0 {name=Mpx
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
C {lab_pin.sym} 920 510 0 1 {name=l20 sig_type=std_logic lab=NX}
C {lab_pin.sym} 880 480 0 0 {name=l21 sig_type=std_logic lab=NX}
C {lab_pin.sym} 920 450 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {mirror diode} 990 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=Mpy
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
C {lab_pin.sym} 220 750 0 1 {name=l24 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 180 720 0 0 {name=l25 sig_type=std_logic lab=NX}
C {lab_pin.sym} 220 690 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {mirror output, IB/4} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=Mnd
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
C {lab_pin.sym} 920 690 0 1 {name=l28 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 880 720 0 0 {name=l29 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 920 750 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 720 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {NBD diode, 1:4 of the X sink Ms and its replica MRss (16/4)} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=Mpf
L=4
W=4.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 990 0 1 {name=l32 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 180 960 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 930 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 960 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {IB floor, ~10 uA through the 1:4: below it cci1's X is too slow at ff, 85 C (bandwidth, delay spread)} 290 940 0 0 0.2 0.2 {}
