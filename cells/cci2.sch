v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {second conveyor: X (M7's drain D7) held at Y = VC2 by a regulated common gate. Mg passes all of M7's current up to node R,} 0 -260 0 0 0.35 0.35 {}
T {where the replica conveyor (cells/cci2r) brings in its copy of the dark current; the diode Mp takes the rest (IS + signal) and Mpz copies it to Z.} 0 -220 0 0 0.35 0.35 {}
T {A fast pair drives Mg's gate (the loop: D7 - Ma1 - Mg - D7, broken at CCI2_D/CCI2_G); a slow precise pair trims the fast pair's offset through a trim pair.} 0 -180 0 0 0.35 0.35 {}
T {Why: D7's impedance must stay far below 1/g7 (up to 140 uS at VC2 = 30 mV) to 50 MHz; Mg's gm grows with M7's own current, and no bias current of the loop flows into D7.} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=X}
C {iopin.sym} -300 160 0 0 {name=p5 lab=Z}
C {iopin.sym} -300 200 0 0 {name=p6 lab=R}
C {iopin.sym} -300 240 0 0 {name=p7 lab=NB}
C {iopin.sym} -300 280 0 0 {name=p8 lab=PB}
C {iopin.sym} -300 320 0 0 {name=p9 lab=CCI2_D}
C {iopin.sym} -300 360 0 0 {name=p10 lab=CCI2_G}
C {iopin.sym} -300 400 0 0 {name=p11 lab=CCI2T_D}
C {iopin.sym} -300 440 0 0 {name=p12 lab=CCI2T_G}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=Mg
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=R}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CCI2_G}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {regulated common gate: carries all of M7's current (4 to 45 uA), so its gm times the loop's gain holds D7; 24/0.5, low Vt: its VGS stays under the fast pair's drain limit at 45 uA, and its gate capacitance is the loop's compensation; 8/0.5 (24/0.5 before): a third of the capacitance on D7 and on its gate, so the second conveyor's node pole, which moves with VC2, sits higher and the step delay spreads less over the settings} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mta
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l5 sig_type=std_logic lab=TA}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=PL}
C {lab_pin.sym} 920 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {5 uA tail of the fast pair, on the local low-VDSAT line PL (20/1 at the PL diode's 8/1 density): ~0.1 V VDSAT leaves room for the pair at VC2 = 0.3 V and 1.62 V} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=Ma1
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l9 sig_type=std_logic lab=CCI2_D}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 210 0 1 {name=l11 sig_type=std_logic lab=TA}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {fast pair, X side; its drain drives Mg's gate (inverting). Regular Vt: its drain (VC2 + VGS of Mg) stays within one Vt of its gate at ff_hot, and its source leaves the tail room at ss_cold (high Vt did not); small (2 um2): its offset is trimmed} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=Ma2
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 1 {name=l13 sig_type=std_logic lab=AM}
C {lab_pin.sym} 880 240 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 210 0 1 {name=l15 sig_type=std_logic lab=TA}
C {lab_pin.sym} 920 240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {fast pair, Y side (VC2); its ~5 mV offset sigma is trimmed out by the slow loop below} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=Mm1
L=1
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
C {lab_pin.sym} 220 450 0 1 {name=l17 sig_type=std_logic lab=AM}
C {lab_pin.sym} 180 480 0 0 {name=l18 sig_type=std_logic lab=AM}
C {lab_pin.sym} 220 510 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {mirror load, diode side: 1 um2, so its pole stays far above the loop's crossing (2/2 left 60 deg at VC2 = 0.3 V)} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=Mm2
L=1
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
C {lab_pin.sym} 920 450 0 1 {name=l21 sig_type=std_logic lab=CCI2_D}
C {lab_pin.sym} 880 480 0 0 {name=l22 sig_type=std_logic lab=AM}
C {lab_pin.sym} 920 510 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 480 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {mirror load, output side} 990 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 720 0 0 {name=Mp
L=1.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l27 sig_type=std_logic lab=R}
C {lab_pin.sym} 880 720 0 0 {name=l28 sig_type=std_logic lab=R}
C {lab_pin.sym} 920 690 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 720 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {diode at node R: takes IS + (I7 - replica copy) + signal, ~6 uA in the dark; W/L 4 keeps VSG at 0.55 to 0.8 V, the room the replica's copy needs at 45 uA} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=Mpz
L=1.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 990 0 1 {name=l31 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 960 0 0 {name=l32 sig_type=std_logic lab=R}
C {lab_pin.sym} 220 930 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 960 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {Z copy of Mp (the transimpedance's copy: 9 um2, ~2% sigma); no cascode, so node C may swing to 1.1 V at 1.62 V; L = 1.5 holds the copy within ~1% over C's swing} 290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 960 0 0 {name=Rnb
W=0.35
L=970
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 930 0 1 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 900 990 0 1 {name=l36 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 880 960 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {0.9 MOhm with Mcnb: 50 kHz pole keeps the bias line's noise off the two sinks} 990 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=Mcnb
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
C {lab_pin.sym} 220 1170 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l39 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 220 1230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {3.4 pF MOS cap; tau ~3 us} 290 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=Ms
L=4
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1170 0 1 {name=l42 sig_type=std_logic lab=R}
C {lab_pin.sym} 880 1200 0 0 {name=l43 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 920 1230 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {IS = 6 uA (0.6 of the NB unit 8/4) out of node R: the diode's standing current no longer hangs on the replica's difference} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=Mzs
L=4
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1410 0 1 {name=l46 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 1440 0 0 {name=l47 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 220 1470 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1440 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {4.5 uA of IS taken off again at Z: Z idles at ~2.5 uA, so the part of C's idle level that moves with R stays small (the converter's tracking current sets the rest)} 290 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1440 0 0 {name=Mot
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1470 0 1 {name=l50 sig_type=std_logic lab=TO}
C {lab_pin.sym} 880 1440 0 0 {name=l51 sig_type=std_logic lab=PL}
C {lab_pin.sym} 920 1410 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1440 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {1 uA tail of the slow pair, on PL} 990 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=Mo1
L=8
W=48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1710 0 1 {name=l54 sig_type=std_logic lab=OA}
C {lab_pin.sym} 180 1680 0 0 {name=l55 sig_type=std_logic lab=YF}
C {lab_pin.sym} 220 1650 0 1 {name=l56 sig_type=std_logic lab=TO}
C {lab_pin.sym} 220 1680 0 1 {name=l57 sig_type=std_logic lab=TO}
T {slow precise pair, Y side: 384 um2 each sets D7's offset (0.86 mV sigma with the mirror, 40 samples at ss_cold); regular Vt leaves its tail room at 1.62 V; body on TO, the pair in its own well: with the body on VDD the body effect moved TO with the supply, and the pair's gate passed it to VC2 (0.17 V/V at 1 MHz)} 290 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1680 0 0 {name=Mo2
L=8
W=48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1710 0 1 {name=l58 sig_type=std_logic lab=CCI2T_D}
C {lab_pin.sym} 880 1680 0 0 {name=l59 sig_type=std_logic lab=XF}
C {lab_pin.sym} 920 1650 0 1 {name=l60 sig_type=std_logic lab=TO}
C {lab_pin.sym} 920 1680 0 1 {name=l61 sig_type=std_logic lab=TO}
T {slow pair, X side, through Rf; body on TO, in the pair's well} 990 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1920 0 0 {name=Rf
W=0.35
L=1000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1890 0 1 {name=l62 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 1950 0 1 {name=l63 sig_type=std_logic lab=XF}
C {lab_pin.sym} 180 1920 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {0.93 MOhm: keeps the slow pair's ~2 pF of gate off D7 above ~100 kHz} 290 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1920 0 0 {name=Mo3
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1890 0 1 {name=l65 sig_type=std_logic lab=OA}
C {lab_pin.sym} 880 1920 0 0 {name=l66 sig_type=std_logic lab=OA}
C {lab_pin.sym} 920 1950 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1920 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {slow mirror, diode side: W/L 1/20 in strong inversion (small gm against the pair's), so its offset counts little; low Vt keeps OA within the pair's drain limit at VC2 = 30 mV} 990 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2160 0 0 {name=Mo4
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 2130 0 1 {name=l69 sig_type=std_logic lab=CCI2T_D}
C {lab_pin.sym} 180 2160 0 0 {name=l70 sig_type=std_logic lab=OA}
C {lab_pin.sym} 220 2190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2160 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {slow mirror, output side: VS (the slow loop's output, port CCI2T_D: the level above joins it to the trim pair's gate CCI2T_G, where benches/stab.sp breaks the slow loop)} 290 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2160 0 0 {name=Mcs
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 2190 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2160 0 0 {name=l74 sig_type=std_logic lab=CCI2T_D}
C {lab_pin.sym} 920 2130 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2160 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {2.9 pF low-Vt NMOS cap to VSS, inverted at every corner (VS ~0.76 V): integrates the slow loop, which stays far below the fast loop; on VSS, the rail of OA that VS is compared with (a PMOS cap to VDD put the supply ripple between the trim pair's gates, D7 0.33 V/V at 1 MHz, and was barely inverted: 1.0 pF at ss_cold)} 990 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2400 0 0 {name=Mxt
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 2430 0 1 {name=l77 sig_type=std_logic lab=TX}
C {lab_pin.sym} 180 2400 0 0 {name=l78 sig_type=std_logic lab=PL}
C {lab_pin.sym} 220 2370 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2400 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {1 uA tail of the trim pair, on PL: +-1 uA covers the fast pair's offset} 290 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2400 0 0 {name=Mx1
L=4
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
C {lab_pin.sym} 920 2430 0 1 {name=l81 sig_type=std_logic lab=AM}
C {lab_pin.sym} 880 2400 0 0 {name=l82 sig_type=std_logic lab=CCI2T_G}
C {lab_pin.sym} 920 2370 0 1 {name=l83 sig_type=std_logic lab=TX}
C {lab_pin.sym} 920 2400 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {trim pair: VS steers current into the mirror diode (D7 high: VS falls, more current here, Mg's gate falls) ...} 990 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2640 0 0 {name=Mx2
L=4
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
C {lab_pin.sym} 220 2670 0 1 {name=l85 sig_type=std_logic lab=CCI2_D}
C {lab_pin.sym} 180 2640 0 0 {name=l86 sig_type=std_logic lab=OA}
C {lab_pin.sym} 220 2610 0 1 {name=l87 sig_type=std_logic lab=TX}
C {lab_pin.sym} 220 2640 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {... against OA, into Mg's gate node; its own offset is inside the slow loop and trimmed with the rest} 290 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2640 0 0 {name=Mpl
L=1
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
C {lab_pin.sym} 920 2670 0 1 {name=l89 sig_type=std_logic lab=PL}
C {lab_pin.sym} 880 2640 0 0 {name=l90 sig_type=std_logic lab=PL}
C {lab_pin.sym} 920 2610 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2640 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {local bias diode PL at 2 uA: W/L 8, near weak inversion, so the three tails on it need only ~0.1 V (PB's sources need 0.26 V at ss_cold)} 990 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2880 0 0 {name=Mnl
L=4
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 2850 0 1 {name=l93 sig_type=std_logic lab=PL}
C {lab_pin.sym} 180 2880 0 0 {name=l94 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 220 2910 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2880 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {2 uA (0.2 of the NB unit) into the PL diode} 290 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2880 0 0 {name=Ry
W=0.35
L=1000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 2850 0 1 {name=l97 sig_type=std_logic lab=Y}
C {lab_pin.sym} 900 2910 0 1 {name=l98 sig_type=std_logic lab=YF}
C {lab_pin.sym} 880 2880 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {0.93 MOhm, as Rf: keeps the slow pair's ~2 pF of gate, and the noise and supply ripple of its tail node, off VC2 above ~100 kHz} 990 2860 0 0 0.2 0.2 {}
