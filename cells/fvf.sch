v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {flipped voltage follower with a level shift: OUT = C - VGS(M1), low output impedance into the comparator's 200 fF.} 0 -220 0 0 0.35 0.35 {}
T {The follower Msf puts the shunt gate one VGS below M1's drain D1, so M1 keeps its saturation up to OUT = VGS2 + VGS(Msf) - VDSAT1:} 0 -180 0 0 0.35 0.35 {}
T {the plain FVF's window (OUT <= VGS2 - VDSAT1) left M1 in triode at the top of the swing at 1.62 V and 85 C with a wide, low-VDSAT shunt.} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 160 0 0 {name=p5 lab=PB}
C {iopin.sym} -300 200 0 0 {name=p6 lab=FVF_D}
C {iopin.sym} -300 240 0 0 {name=p7 lab=FVF_G}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
L=0.5
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=OUT}
T {input device, 16/0.5 in weak inversion at 5 uA; body on its source (its own p-well on deep n-well): no body effect, so the gain is ~0.97 instead of ~0.84 (node C swings 0.31 V, not 0.36 V, for 300 mV at OUT) and VGS1 is 0.42 to 0.52 V, 50 to 80 mV lower, which keeps C's top clear of the Z copy's triode edge at 1.62 V} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MI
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
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {5 uA bias (half the PB unit): D1 sits at VGS2 + VGS(Msf), 1.0 to 1.17 V, leaving MI 0.18 V or more over VDSAT at 1.62 V} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M2
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 210 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=FVF_G}
C {lab_pin.sym} 220 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {shunt device, regular Vt, W/L 12: VDSAT 0.06 to 0.09 V at 5 uA (2/1 had 0.16 to 0.21 V), so OUT may idle near 0.16 V and still keep M2 50 mV from triode; L = 0.5 keeps its gate small for the follower} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=Msf
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 210 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 240 0 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 920 270 0 1 {name=l15 sig_type=std_logic lab=FVF_D}
C {lab_pin.sym} 920 240 0 1 {name=l16 sig_type=std_logic lab=FVF_D}
T {level-shift follower, 8/0.5 low Vt at ~1.4 uA, body on its source (own p-well): a 0.38 to 0.49 V shift; its output pole (~40 uS into the shunt gate) sits far above the loop's crossing} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=Rl
W=0.35
L=466
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 450 0 1 {name=l17 sig_type=std_logic lab=FVF_D}
C {lab_pin.sym} 200 510 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 480 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {~0.43 MOhm follower load: 1.2 to 1.6 uA at VGS2 (only the shift depends on it, and that little); a resistor needs no bias port} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=Mcf
L=12
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 450 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 480 0 0 {name=l21 sig_type=std_logic lab=D1}
C {lab_pin.sym} 920 510 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 480 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {1.2 pF compensation on D1, the loop's high-impedance node: crossing ~13.5 MHz at 74 deg (tt, ss_cold, ff_hot); the OUT pole gm1/200 fF and the follower's sit above. The stage follows C up to gm1/200 fF (~100 MHz) whatever the loop's speed} 990 460 0 0 0.2 0.2 {}
