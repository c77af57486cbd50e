v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {replica second conveyor: a flipped follower in a slow DC loop holds the replica pair's M16 at VC2; its Z copies M16's whole current into node R of cells/cci2.} 0 -180 0 0 0.35 0.35 {}
T {Only its DC matters: its X devices are sized for the replica's whole dark current (4 to 45 uA over settings and corners), with no standing current to lose.} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=X}
C {iopin.sym} -300 160 0 0 {name=p5 lab=Z}
C {iopin.sym} -300 200 0 0 {name=p6 lab=NB}
C {iopin.sym} -300 240 0 0 {name=p7 lab=PB}
C {iopin.sym} -300 280 0 0 {name=p9 lab=CCI2R_D}
C {iopin.sym} -300 320 0 0 {name=p10 lab=CCI2R_G}
C {iopin.sym} -300 360 0 0 {name=p11 lab=CCI2RT_D}
C {iopin.sym} -300 400 0 0 {name=p12 lab=CCI2RT_G}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=Mc
L=0.5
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=CCI2R_D}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CCI2RT_G}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {follower input device at 1 uA} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MF
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l5 sig_type=std_logic lab=CCI2R_D}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=PL}
C {lab_pin.sym} 920 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {0.5 uA follower bias (the replica only holds DC), on the local line PL (1/2, a quarter of the PL diode): its drain sits only VSG(Mp) below VDD, 0.38 V at 4 uA and 85 C on slow PMOS, where the PB copy (VDSAT 0.38 V) ran into triode; here VDSAT is 0.17 to 0.25 V} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=Mp
L=3
W=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=CCI2R_G}
C {lab_pin.sym} 220 210 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {X device, 18/3 lvt, no cascode: saturated with the whole replica current (45 uA at ff_hot) at VSD ~1.3 V; its gate stays only 0.38 to 0.75 V below VDD at 4 uA, so MF runs on the low-VDSAT line PL; L = 3 holds its copy to Z (at VSD 0.55 to 0.8 V) within ~2 uA at 45 uA} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 480 0 0 {name=Mpz
L=3
W=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 510 0 1 {name=l17 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 480 0 0 {name=l18 sig_type=std_logic lab=CCI2R_G}
C {lab_pin.sym} 220 450 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Z copy: M16's whole current into node R of the main conveyor, where the diode sits 0.55 to 0.8 V below VDD: no cascode fits there} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=Mo1
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l29 sig_type=std_logic lab=OA}
C {lab_pin.sym} 880 720 0 0 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 690 0 1 {name=l31 sig_type=std_logic lab=TO}
C {lab_pin.sym} 920 720 0 1 {name=l32 sig_type=std_logic lab=TO}
T {DC loop pair, regular Vt, body on its source (the body effect left its tail in triode at ss_cold, VC2 = 0.3 V): its common mode (VC2 0.03-0.3 V) sits clear of the mirror} 990 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=Mo2
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 990 0 1 {name=l33 sig_type=std_logic lab=CCI2RT_D}
C {lab_pin.sym} 180 960 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 930 0 1 {name=l35 sig_type=std_logic lab=TO}
C {lab_pin.sym} 220 960 0 1 {name=l36 sig_type=std_logic lab=TO}
T {X side of the pair; WL 16 um2 each: offset sigma ~1.2 mV (0.3 dB per mV at VC2 = 30 mV)} 290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 960 0 0 {name=Mot
L=2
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
C {lab_pin.sym} 920 990 0 1 {name=l37 sig_type=std_logic lab=TO}
C {lab_pin.sym} 880 960 0 0 {name=l38 sig_type=std_logic lab=PL}
C {lab_pin.sym} 920 930 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 960 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {1 uA tail, on PL (2/2): the pair's common source sits VC2 + VSG(Mo1) up, ~1.3 V at VC2 = 0.3 V on fast cold PMOS, which left the PB copy (VDSAT 0.32 V) in triode at 1.62 V} 990 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=Mo3
L=2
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
C {lab_pin.sym} 220 1170 0 1 {name=l41 sig_type=std_logic lab=OA}
C {lab_pin.sym} 180 1200 0 0 {name=l42 sig_type=std_logic lab=OA}
C {lab_pin.sym} 220 1230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {mirror load, diode side} 290 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=Mo4
L=2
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
C {lab_pin.sym} 920 1170 0 1 {name=l45 sig_type=std_logic lab=CCI2RT_D}
C {lab_pin.sym} 880 1200 0 0 {name=l46 sig_type=std_logic lab=OA}
C {lab_pin.sym} 920 1230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {mirror load, output side: VBC = VC2 + VGS(Mc), the DC loop's output (port CCI2RT_D: the level above joins it to Mc's gate CCI2RT_G, where benches/stab.sp breaks the DC loop)} 990 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=Mcb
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
C {lab_pin.sym} 220 1410 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1440 0 0 {name=l50 sig_type=std_logic lab=CCI2RT_D}
C {lab_pin.sym} 220 1470 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1440 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {3.4 pF: the DC loop stays below 1 MHz, under the follower loop} 290 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1440 0 0 {name=Ccz model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1410 0 1 {name=l53 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 900 1470 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {80 fF (MIM, 40 um2) on the follower gate node through Rz: the fast loop keeps >= 60 deg at 30-45 uA in Mp and stays fast at 2 uA (VC2 = 30 mV); to VDD, the source rail of the X and Z devices whose gate it holds (a MOS cap to VSS held that gate still against the supply, and the Z copy passed the ripple into N7)} 990 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1680 0 0 {name=Rz
W=0.69
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1650 0 1 {name=l57 sig_type=std_logic lab=CCI2R_G}
C {lab_pin.sym} 200 1710 0 1 {name=l58 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 180 1680 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {~37 kOhm in series with Ccz: a zero near 54 MHz lifts the margin at high current} 290 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1680 0 0 {name=Mnl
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
C {lab_pin.sym} 920 1650 0 1 {name=l60 sig_type=std_logic lab=PL}
C {lab_pin.sym} 880 1680 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 1710 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1680 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {2 uA (0.2 of the NB unit 8/4) into the PL diode} 990 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1920 0 0 {name=Mpl
L=2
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
C {lab_pin.sym} 220 1890 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1920 0 0 {name=l65 sig_type=std_logic lab=PL}
C {lab_pin.sym} 220 1950 0 1 {name=l66 sig_type=std_logic lab=PL}
C {lab_pin.sym} 220 1920 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {local bias diode PL at 2 uA, W/L 2 (moderate inversion): MF and Mot need 0.17 to 0.25 V. Nearer weak inversion (4/1 at 1 uA, ~0.1 V) MF's higher gm per uA passed the line's noise into node R 1:1 (+0.09 pA/rtHz at the input); PB is no longer used here} 290 1900 0 0 0.2 0.2 {}
