v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {resistive mirror: M6 (VDS = VC1) and M7 (VDS = VC2) in triode on one gate: I7 = (VC2/VC1) I6 + constant;} 0 -180 0 0 0.35 0.35 {}
T {the replica M15/M16, fed IB only, makes that constant (and the dark current) for CCI2r to cancel; its gate REP_G sets IB through the dark-point servo (cells/dkp)} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=INR}
C {iopin.sym} -300 160 0 0 {name=p5 lab=D7}
C {iopin.sym} -300 200 0 0 {name=p6 lab=D16}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VC1}
C {iopin.sym} -300 280 0 0 {name=p8 lab=PB}
C {iopin.sym} -300 320 0 0 {name=p9 lab=CORE_D}
C {iopin.sym} -300 360 0 0 {name=p10 lab=CORE_G}
C {iopin.sym} -300 400 0 0 {name=p11 lab=REP_D}
C {iopin.sym} -300 440 0 0 {name=p12 lab=REP_G}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M6
L=2.2
W=2.54
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CORE_G}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input triode device: W/L 1.15 (2.54/2.2) leaves VGT about 0.40 V in the dark at ss_cold, so M7 stays in triode at VC2 = 0.3 V; 72% of the 3/2.6 pair's gate area: M7's gate-drain capacitance, which against gm7 = beta*VC2 makes a right-half-plane zero at the range bottoms, falls with it (Cx below cancels the rest), while the pair's matching holds the mismatch rows; low Vt for gate headroom at 1.62 V} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M7
L=2.2
W=2.54
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=D7}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=CORE_G}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {output triode device, the same as M6 (1:1 pair)} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 240 0 0 {name=M8
L=1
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
C {lab_pin.sym} 220 210 0 1 {name=l9 sig_type=std_logic lab=CORE_D}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=VG8F}
C {lab_pin.sym} 220 270 0 1 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {follower: holds M6's drain at VC1 (flipped follower, G is its output); 8/1: VGS matching to M8r within ~2 mV sigma} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 0 {name=M9
L=2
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
C {lab_pin.sym} 920 270 0 1 {name=l13 sig_type=std_logic lab=CORE_D}
C {lab_pin.sym} 880 240 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 210 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {4.4 uA follower bias, also pulls G up on a step; its noise goes 1:1 into M6: L=2 for its 1/f; half the earlier 8.5 uA, so that the servo's IB is what moves the dark point (IB stays above 4 uA at ss, 85 C, 1.62 V, low R)} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 480 0 0 {name=M8r
L=1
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
C {lab_pin.sym} 220 450 0 1 {name=l17 sig_type=std_logic lab=VG8}
C {lab_pin.sym} 180 480 0 0 {name=l18 sig_type=std_logic lab=VG8}
C {lab_pin.sym} 220 510 0 1 {name=l19 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 220 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {level shift VC1 + VGS8, carries IB1 into R1} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 480 0 0 {name=M9r
L=2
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
C {lab_pin.sym} 920 510 0 1 {name=l21 sig_type=std_logic lab=VG8}
C {lab_pin.sym} 880 480 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 450 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {IB1 = 4.4 uA (the follower current, so M8 and M8r match)} 990 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=Rg8
W=0.35
L=970
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 690 0 1 {name=l25 sig_type=std_logic lab=VG8}
C {lab_pin.sym} 200 750 0 1 {name=l26 sig_type=std_logic lab=VG8F}
C {lab_pin.sym} 180 720 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {0.9 MOhm with Mcg: 50 kHz pole on the follower level (VC1 + VGS8: R1, M8r, M9r noise), which meets I6/VC1 ~120 uS} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=Mcg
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
C {lab_pin.sym} 920 690 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 720 0 0 {name=l29 sig_type=std_logic lab=VG8F}
C {lab_pin.sym} 920 750 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 720 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {3.4 pF MOS cap, tau ~3 us (the slow replica no longer cancels this level's noise)} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 960 0 0 {name=M15
L=2.2
W=2.54
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 1 {name=l32 sig_type=std_logic lab=INR}
C {lab_pin.sym} 180 960 0 0 {name=l33 sig_type=std_logic lab=REP_G}
C {lab_pin.sym} 220 990 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 960 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {replica input device (as M6)} 290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 960 0 0 {name=M16
L=2.2
W=2.54
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 930 0 1 {name=l36 sig_type=std_logic lab=D16}
C {lab_pin.sym} 880 960 0 0 {name=l37 sig_type=std_logic lab=G16}
C {lab_pin.sym} 920 990 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 960 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {replica output device (as M7), gate through the filter below: the replica carries only DC} 990 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=Rg16
W=0.35
L=1080
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l40 sig_type=std_logic lab=REP_G}
C {lab_pin.sym} 200 1230 0 1 {name=l41 sig_type=std_logic lab=G16}
C {lab_pin.sym} 180 1200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {1 MOhm with Cg16: 47 kHz pole keeps the replica input side's noise (M15, M17, M18, CCI1's replica) off M16} 290 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=Cg16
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
C {lab_pin.sym} 920 1170 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1200 0 0 {name=l44 sig_type=std_logic lab=G16}
C {lab_pin.sym} 920 1230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {3.4 pF MOS cap on M16's gate (outside the replica loop: no loop dynamics change)} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1440 0 0 {name=M17
L=1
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
C {lab_pin.sym} 220 1410 0 1 {name=l47 sig_type=std_logic lab=REP_D}
C {lab_pin.sym} 180 1440 0 0 {name=l48 sig_type=std_logic lab=VG8F}
C {lab_pin.sym} 220 1470 0 1 {name=l49 sig_type=std_logic lab=INR}
C {lab_pin.sym} 220 1440 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {replica follower (as M8)} 290 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1440 0 0 {name=M18
L=2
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
C {lab_pin.sym} 920 1470 0 1 {name=l51 sig_type=std_logic lab=REP_D}
C {lab_pin.sym} 880 1440 0 0 {name=l52 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 1410 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1440 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {replica follower bias (as M9)} 990 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1680 0 0 {name=Mcr
L=10
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1650 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1680 0 0 {name=l56 sig_type=std_logic lab=REP_G}
C {lab_pin.sym} 220 1710 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1680 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {0.85 pF: slows the replica loop (it carries only DC) and filters its noise} 290 1660 0 0 0.2 0.2 {}
T {M7's gate-drain capacitance (19 fF at VC2 = 30 mV at tt, where gm7 = beta*VC2 is 9 uS) feeds the gate step into D7 against gm7: a right-half-plane zero near 77 MHz at the range bottoms;} 0 1820 0 0 0.35 0.35 {}
T {Cx takes a current of the opposite sign out of D7 through the diode Mpd and its copy Mpo (Mpt, its twin, feeds D16 so the replica cancels the copy's DC)} 0 1860 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1920 0 0 {name=Msk
L=4
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1890 0 1 {name=l59 sig_type=std_logic lab=NP}
C {lab_pin.sym} 180 1920 0 0 {name=l60 sig_type=std_logic lab=VG8F}
C {lab_pin.sym} 220 1950 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1920 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {neutralizer bias: ~1.9 uA sink (0.84/4) on VG8F, the filtered follower level (VC1 + VGS of M8r): its overdrive is VC1 plus M8r's, so the current holds over tt, ss_cold and ff_hot (G16 gave 0.5 to 1.1 uA); at 0.8 uA (0.42/4) NP's pole came late and the range-bottom step overshot 13.4 % at ss_cold, 1.9 uA gave 7.4 % (step runs with 1:1 copies; 4.6 % in the whole run on 37e643c); the copies are half-size, so the twin's cut in CCI2r's X current (~1.1 uA) stays small enough for its follower source MF at fs, 1.62 V, 85 C (with 1:1 copies, 2.2 uA, MF came within 13 mV of triode there)} 290 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1920 0 0 {name=Mpd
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
C {lab_pin.sym} 920 1950 0 1 {name=l63 sig_type=std_logic lab=NP}
C {lab_pin.sym} 880 1920 0 0 {name=l64 sig_type=std_logic lab=NP}
C {lab_pin.sym} 920 1890 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1920 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {diode NP: Cx's current comes out of Msk's ~1.9 uA; 4/1, twice its two copies, whose gates with Cx load NP: its gm sets NP's pole, which must come well before the step's edge is over} 990 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2160 0 0 {name=Mpo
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
C {lab_pin.sym} 220 2190 0 1 {name=l67 sig_type=std_logic lab=D7}
C {lab_pin.sym} 180 2160 0 0 {name=l68 sig_type=std_logic lab=NP}
C {lab_pin.sym} 220 2130 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2160 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {1:2 copy of Mpd into D7 (2/1, top edge in line with Mpd in the layout): half of Cx dVG/dt out of D7 (the sign of gm7) on ~1.1 uA of DC, which Mg then no longer carries; a source from VDD, so its drain at VC2 (30 mV) keeps 1.3 V} 290 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2160 0 0 {name=Mpt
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
C {lab_pin.sym} 920 2190 0 1 {name=l71 sig_type=std_logic lab=D16}
C {lab_pin.sym} 880 2160 0 0 {name=l72 sig_type=std_logic lab=NP}
C {lab_pin.sym} 920 2130 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2160 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {twin of Mpo into D16, at the same VC2: CCI2r brings the same DC into node R, so R, C and the gain law keep their levels} 990 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2400 0 0 {name=Cx
model=cap_mim_m3_1
W=5.0
L=5.0
MF=1
spiceprefix=X
}
C {lab_pin.sym} 200 2370 0 1 {name=l75 sig_type=std_logic lab=NP}
C {lab_pin.sym} 200 2430 0 1 {name=l76 sig_type=std_logic lab=CORE_G}
T {53 fF MIM (5.0 x 5.0 at 2 fF/um2 and its edges, top plate on NP): through the 1:2 copy it takes out of D7 the current of 26 fF, above Cgd7 at VC2 = 30 mV, so it also leaves a left-half-plane zero that scales as 1/VC2 like the second conveyor's node pole and offsets it; its size trades the delay spread at the low-R, 1.62 V, 85 C crossings against the overshoot at the fs ones (schematic runs at those crossings with cci1's units at 11.2/0.7: 4.8 x 4.8 gave 4.09 ns at ss and 8.2 % at fs, 5.0 x 5.0 3.95 ns and 9.3 %, 5.2 x 5.2 3.81 ns and 10.5 %; limits 4 ns and 10 %); MIM: linear over the 0.33 V from G to NP, where a MOS cap would sit at threshold} 290 2380 0 0 0.2 0.2 {}
