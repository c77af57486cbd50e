* dahtia: variable-transimpedance photoreceiver front end, the level above the leaf cells.
* Ports: VDD VSS IN (photodiode cathode) VREF (diode bias, drives gates only) VCTRL (gain control,
* 0.1 to 1.0 V) IBIAS (10 uA sunk from the pin) RANGE (high: high-sensitivity range) OUT (to the comparator).
* The leaves are xschem schematics in cells/, netlisted by `make` into build/; the benches and signoff
* supply them. Each loop break is a pair of leaf ports (NAME_D drives, NAME_G is driven) joined here by
* one net NAME_n in `dahtia`; benches/stab.sp uses `dahtia_open` and puts its probe there.
* Cw_* are estimated wire loads between blocks and on every loop net (route lengths of 50 to 300 um
* of metal 1/2 at ~0.1 fF/um); they are dropped net by net once the blocks that they join are drawn.
.subckt dahtia_open VDD VSS IN VREF VCTRL IBIAS RANGE OUT
+ cci1_d cci1_g core_d core_g rep_d rep_g cci2_d cci2_g cci2r_d cci2r_g fvf_d fvf_g
+ cci2t_d cci2t_g cci2rt_d cci2rt_g dkp_d dkp_g
xbias  VDD VSS IBIAS PB PC NC bias
xrng   VDD VSS RANGE HS HSB range_drv
xcci1  VDD VSS VREF IN ZIN ZR HS HSB IBIAS NBD NC PB PC cci1_d cci1_g cci1
xctrl  VDD VSS VCTRL VC1 VC2 ctrl
xcore  VDD VSS ZIN ZR D7 D16 VC1 PB core_d core_g rep_d rep_g core
* dark-point servo: the replica gate sets IB (NBD into cci1's X sink and its replica)
xdkp   VDD VSS rep_g PB NBD dkp_d dkp_g dkp
* main second conveyor: holds D7 at VC2, passes M7's current to N7, where the replica's copy of the dark
* current is taken off; its Z feeds the converter load
xcci2  VDD VSS VC2 D7 C N7 IBIAS PB cci2_d cci2_g cci2t_d cci2t_g cci2
* replica second conveyor: holds D16 at VC2; its Z supplies M7's dark current into N7
xcci2r VDD VSS VC2 D16 N7 IBIAS PB cci2r_d cci2r_g cci2rt_d cci2rt_g cci2r
xcvc   VDD VSS C PB cvc
xfvf   VDD VSS C OUT PB fvf_d fvf_g fvf
Cw_in   IN   VSS 20f
Cw_zin  ZIN  VSS 15f
Cw_zr   ZR   VSS 10f
Cw_d7   D7   VSS 15f
Cw_d16  D16  VSS 10f
Cw_n7   N7   VSS 10f
Cw_c    C    VSS 10f
Cw_out  OUT  VSS 10f
Cw_vc1  VC1  VSS 10f
Cw_vc2  VC2  VSS 10f
* bias and range lines: PB runs to six blocks (~300 um), IBIAS from its pin to four (~200 um), PC and
* NC from the bias to cci1, HS and HSB from range_drv to cci1 (~100 um each; PC's 20 fF dates from its
* run to cci2 and cci2r too, kept as margin)
Cw_pb    PB    VSS 30f
Cw_pc    PC    VSS 20f
Cw_ibias IBIAS VSS 20f
Cw_nc    NC    VSS 10f
Cw_nbd   NBD   VSS 20f
Cw_hs    HS    VSS 10f
Cw_hsb   HSB   VSS 10f
* loop nets, on the driving port (NAME_d) so that stab's probe sees the load on the driving side and
* `dahtia` on the joined net: each runs from its amplifier's output to the gates it drives, ~100 um
* (cci1: the Miller stage to the five X and five Z source gates; core: M8/M9's drain to M6/M7, across
* the common-centroid pair; rep: M17/M18's drain to M15 and M16's filter; cci2: the fast pair's output
* to the regulated common gate; cci2r: the follower's drain to the X and Z copy gates; fvf: M1/MI's
* drain to the sink M2)
Cw_cci1  cci1_d  VSS 10f
Cw_core  core_d  VSS 10f
Cw_rep   rep_d   VSS 10f
Cw_cci2  cci2_d  VSS 10f
Cw_cci2r cci2r_d VSS 10f
Cw_fvf   fvf_d   VSS 10f
* the two slow loops' nets stay inside their leaves (~20 um): the slow pair's output to the trim pair
* (cci2t), the DC loop's output to the follower's gate (cci2rt)
Cw_cci2t  cci2t_d  VSS 2f
Cw_cci2rt cci2rt_d VSS 2f
Cw_dkp   dkp_d   VSS 5f
.ends dahtia_open

* the receiver as used: every loop closed
.subckt dahtia VDD VSS IN VREF VCTRL IBIAS RANGE OUT
xo VDD VSS IN VREF VCTRL IBIAS RANGE OUT
+ cci1_n cci1_n core_n core_n rep_n rep_n cci2_n cci2_n cci2r_n cci2r_n fvf_n fvf_n
+ cci2t_n cci2t_n cci2rt_n cci2rt_n dkp_n dkp_n dahtia_open
.ends dahtia
