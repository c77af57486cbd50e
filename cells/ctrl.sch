v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {VC2 = 0.3*VCTRL (a 1.3 MOhm res_high_po divider, 10 kOhm source included); VC1 = IB1*R1 (IB1 from the core's follower replica)} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VC1}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VC2}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=Rt
W=0.69
L=2000
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {0.93 MOhm: the divider draws under 1 uA, so a 10 kOhm VCTRL source costs 1%} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rb
W=0.69
L=870
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l4 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 900 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {0.40 MOhm: Rb/(Rt+Rb+10k) = 0.30} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=R1
W=0.69
L=70.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 210 0 1 {name=l7 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 200 270 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 240 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {~35 kOhm: VC1 = IB1 * R1 ~ 0.15 V (IB1 ~4.4 uA from the core's M9r), same resistor type as the converter load (TZ ~ R/R1)} 290 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l10 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 900 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {3.2 pF: 0.2 MHz pole on the divider's 280 kOhm, so its noise stays off the CCI2 X node at 1 MHz} 990 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 1 {name=l12 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 200 510 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {0.8 pF on VC1 (the follower level is filtered again in the core)} 290 460 0 0 0.2 0.2 {}
