v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {converter: CCI2's cascoded Z drives OUT directly (no common gate: at 1.62 V its stack left no room for the Z cascode); node C = OUT = R*(I0 + IQ + A*Iph), load to VSS so C does not move with VDD} 0 -220 0 0 0.35 0.35 {}
T {I0 = 1.43 VST/R + 0.5 uA, with VST = VGS(M1 replica) - ~0.08 V: C idles at 1.43 VST + R*(0.5 uA + Z's idle ~2.5 uA), so it follows the output stage's} 0 -180 0 0 0.35 0.35 {}
T {input window (which moves with Vt) and hardly with the resistor: OUT idles at 0.16 to 0.29 V over the corners and crossings, where M2 needs ~0.14 V and the Z copy's top edge ~0.56 V} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 120 0 0 {name=p4 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MI0
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fixed part of I0, 0.5 uA (0.42/2): a part of I0 that does not scale with 1/R moves OUT with the resistor's spread (+-15%), so the level comes from the tracking copies instead} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MbI
L=1
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l5 sig_type=std_logic lab=VG}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2 uA into the replica stack} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 240 0 0 {name=Mr1
L=0.5
W=6.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 210 0 1 {name=l9 sig_type=std_logic lab=VG}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 270 0 1 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=N1}
T {replica of the fvf input device at its current density (16/0.5 at 5 uA), body on its source as M1's (own p-well), so VGS(Mr1) = VGS1} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=Mt2
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 210 0 1 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 240 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {level-shift diode, VG = VGS(Mr1) + VGS(Mt2): at a third of Mt's density (2 uA), so ST sits 0.07 to 0.10 V under VGS(Mr1) and Mt keeps 0.09 V or more from triode at 1.62 V} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 480 0 0 {name=Mt
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 1 {name=l17 sig_type=std_logic lab=TD}
C {lab_pin.sym} 180 480 0 0 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 510 0 1 {name=l19 sig_type=std_logic lab=ST}
C {lab_pin.sym} 220 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {V-to-I: its source ST sits near VGS(Mr1) (0.35 to 0.42 V), so ~6.5 uA flows in Rt; VDS 0.18 V or more at 1.62 V} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 480 0 0 {name=Rt
W=0.69
L=127
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 450 0 1 {name=l21 sig_type=std_logic lab=ST}
C {lab_pin.sym} 900 510 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 480 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {1.4 R, the same resistor type as R: the 1:2 copy gives 1.43 VST/R, so I0 tracks 1/R} 990 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=Mtd
L=8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 750 0 1 {name=l24 sig_type=std_logic lab=TD}
C {lab_pin.sym} 180 720 0 0 {name=l25 sig_type=std_logic lab=TD}
C {lab_pin.sym} 220 690 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {mirror input; L=8 (W/L 1.25): at L=0.5 DIBL made the copy 33% high (VSD 0.4 V against ~1 V at the copies), and a low gm per uA keeps the 1:2 copy's noise into C small; VSG 0.75 to 1.02 V} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 720 0 0 {name=Mtc1
L=8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l28 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 720 0 0 {name=l29 sig_type=std_logic lab=TD}
C {lab_pin.sym} 920 690 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 720 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {1:2 copy into the load node: R * 2 VST/(1.4 R) = 1.43 VST; 0.12 V or more over VDSAT at the top of the 300 mV swing at 1.62 V} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=Mtc2
L=8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 990 0 1 {name=l32 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 960 0 0 {name=l33 sig_type=std_logic lab=TD}
C {lab_pin.sym} 220 930 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 960 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {second unit of the 1:2 copy} 290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 960 0 0 {name=R
W=0.69
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 930 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 990 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 960 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {~43 kOhm load (91 squares): TZ = g_f k_r (VC2/VC1) R, 0.4 dB under the first cut's 95 squares, since the output stage's gain rose from ~0.84 to ~0.97} 990 940 0 0 0.2 0.2 {}
