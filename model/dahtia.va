// dahtia: behavioural receiver model; defaults: the tt fit, written by model/fit.py (`make model-defaults`)

`include "constants.vams"
`include "disciplines.vams"

module dahtia(VDD, VSS, IN, VREF, VCTRL, IBIAS, RANGE, OUT);   // as subckt dahtia, netlist/dahtia.spice
    inout VDD, VSS, IN, VREF, VCTRL, IBIAS, RANGE, OUT;
    electrical VDD, VSS, IN, VREF, VCTRL, IBIAS, RANGE, OUT;
    electrical g, nz, nd, na1, na2, nb, c, o1, il;

    // bias (block run: cvc, whose bias instance takes the bench's IBIAS)
    parameter real rbias  = 73.5919e3   from (0:inf); // IBIAS pin: V(IBIAS)/I(IBIAS), the bias diode at ib_nom, Ohm
    parameter real ib_nom = 10.0e-6     from (0:inf); // the bench's IBIAS, at which the block runs were made, A
    // control (block run: ctrl; the core run for IB1)
    parameter real kdiv   = 0.303289    from (0:inf); // ctrl: VC2/V(VCTRL), the res_high_po divider
    parameter real rctrl  = 1.35275e6   from (0:inf); // ctrl: V(VCTRL)/I(VCTRL), the divider's input resistance, Ohm
    parameter real r1     = 33.871e3    from (0:inf); // ctrl: R1, VC1's resistor, Ohm
    parameter real kib1   = 0.450427    from (0:inf); // core: IB1/IBIAS, the follower level's current into R1
    parameter real v1os   = 2.113e-3;                 // core: M6's VDS less VC1 (the follower's offset), V
    // the triode pair's gain law (block run: core with its conveyors, VC2 from a source)
    parameter real gk     = 0.974788    from (0:inf); // core: gain per VC2/VDS6 (1 for a square-law pair)
    parameter real v2os   = 329.882e-6;               // core: M7's VDS less VC2 (the second conveyor's offset), V
    parameter real vsat   = 0.461555    from (0:inf); // core: compression knee, M7's VDSAT, V
    parameter real nsat   = 4.70766     from (0:inf); // core: sharpness of the knee
    // the core's dynamics (the same run)
    parameter real ta     = 3.00011e-9  from (0:inf); // core: double pole, the pair's gate node and cci2's node R, s
    parameter real kz     = 69.0732e-12 from [0:inf); // core: M7's Cgd/beta, the RHP zero's time constant times VC2, V*s
    parameter real kb     = 49.918e-12  from (0:inf); // core: cci2's node, tb = kb/(VC2 + vb), V*s
    parameter real vb     = 0.0493012   from (0:inf); // core: see kb, V
    parameter real kd     = 1.56288e-3  from [0:inf); // core: D7 above the trim loop's band, doublet depth times VC2, V
    parameter real td     = 1.79392e-6  from (0:inf); // core: the trim loop's time constant, s
    // dark currents into node C (core run; cci1 runs)
    parameter real iq0    = 2.23499e-6;               // core: cci2's Z current into C in the dark at VC2 = 0, A
    parameter real iq1    = 4.51859e-6;               // core: its slope with VC2, A/V
    parameter real iq2    = -8.53602e-6;              // core: its curvature, A/V^2
    parameter real iz0_hs = 10.9924e-6;               // cci1: Z's dark current, RANGE high, A
    parameter real iz0_hc = 10.9823e-6;               // cci1: Z's dark current, RANGE low, A
    parameter real izr0   = 10.9799e-6;               // cci1: ZR's dark current (into the replica), A
    parameter real gz     = 599.559e-9  from [0:inf); // core: cci2's Z output conductance at C, S
    // input conveyor (block run: cci1 with the photodiode's 1 pF on X, Z held at the core's input)
    parameter real vos_in = -9.302e-3;                // cci1: V(IN) - VREF in the dark, V
    parameter real gx     = 175.178e-6  from (0:inf); // cci1: X device transconductance, S
    parameter real ga     = 10.0348e-6  from (0:inf); // cci1: hold amplifier transconductance, S
    parameter real go     = 165.064e-9  from (0:inf); // cci1: hold amplifier output conductance, S
    parameter real cg     = 381.249e-15 from (0:inf); // cci1: X gate node capacitance, F
    parameter real cc     = 4.55349e-12 from (0:inf); // cci1: Miller capacitance, X to gate, F
    parameter real cx     = 4.06271e-15 from [0:inf); // cci1: X node capacitance (the photodiode's 1 pF is outside), F
    parameter real k1     = 1.00107     from (0:inf); // cci1: Z/X current ratio, RANGE high
    parameter real k0     = 0.200674    from (0:inf); // cci1: Z/X current ratio, RANGE low
    parameter real tzc    = 983.182e-12 from [0:inf); // cci1: Z legs' cascode and switch node, s
    // converter node (block run: cvc with the output stage as its load)
    parameter real rconv  = 43.1361e3   from (0:inf); // cvc: R with its sources' output conductance, Ohm
    parameter real i0     = 13.6483e-6;               // cvc: I0, V(C)/R with no input current, A
    parameter real cconv  = 17.0124e-15 from [0:inf); // cvc and fvf input (cci2's Z adds cz), F
    parameter real cz     = 5.27435e-15 from [0:inf); // core: cci2's Z output capacitance at C, F
    // output stage (block run: fvf into 200 fF, from the converter node)
    parameter real gf     = 0.986521    from (0:inf); // fvf: OUT/V(C) at 10 kHz
    parameter real vfo    = -0.469616;                // fvf: OUT - gf*V(C), the level shift, V
    parameter real rout   = 185.652     from (0:inf); // fvf: output resistance, Ohm
    parameter real lout   = 89.8948e-6  from (0:inf); // fvf: its rise above the loop's band, H
    parameter real rhf    = 10.7712e3   from (0:inf); // fvf: the output resistance above it (M1's 1/gm), Ohm
    // supply (every block run, each block's own VDD pin)
    parameter real idd_hs = 107.794e-6;               // VDD current less the core group's, RANGE high, A
    parameter real idd_hc = 107.794e-6;               // the same, RANGE low, A
    parameter real iddq0  = 38.3623e-6;               // core, cci2, cci2r at VC2 = 0, A
    parameter real iddq1  = 249.28e-6;                // their slope with VC2, A/V
    parameter real iddq2  = -329.186e-6;              // their curvature, A/V^2
    // pins and scales
    parameter real vrs    = 0.02        from (0:inf); // RANGE threshold width, V
    parameter real rs     = 1e4         from (0:inf); // internal signal nodes: 1 V stands for 1/rs A

    real vdd, ibias, hs, vc2, vc1, vds6, x, vc2e, gain, kr, vx, id, dl, u1, tb, y, isig;
    real izd, vcd, vth;

    // Continuous-time only (no cross, timer, transition, idtmod, absdelay); VCTRL and RANGE are constant
    // in a run, and a factor that moves with them sits inside ddt() (docs/failures.md, 14).
    analog begin
        // pins
        vdd   = V(VDD, VSS);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
        ibias = max(V(IBIAS, VSS) / rbias, 1e-3 * ib_nom);
        I(VCTRL, VSS) <+ V(VCTRL, VSS) / rctrl;
        hs    = 0.5 * (1.0 + tanh((V(RANGE, VSS) - 0.5 * vdd) / vrs));

        // the gain law: TZ = gf * kr * (VC2/VC1) * R
        vc2  = max(kdiv * V(VCTRL, VSS), 1e-4);              // the divider
        vc1  = kib1 * ibias * r1;                            // IB1 * R1
        vds6 = vc1 + v1os;                                   // M6's VDS
        x    = max(vc2 + v2os, 1e-6);
        vc2e = x / pow(1.0 + pow(x / vsat, nsat), 1.0 / nsat);   // M7's VDS nearing its VDSAT
        gain = gk * vc2e / vds6;                             // triode pair, gm = beta*VDS
        kr   = k0 + (k1 - k0) * hs;                          // cci1's Z legs: k1 (RANGE high), k0 (low)

        // input conveyor: gate g of the X device, held by the amplifier and tied to X by cc
        // input pole: R_X = (cg+cc)/(gx*cc) above the hold loop, into the photodiode's 1 pF and cx
        vx = V(IN, VREF) - vos_in;                           // IN held at VREF + vos_in
        I(g, VSS)  <+ go * V(g, VSS) - ga * vx + ddt(cg * V(g, VSS)) + ddt(cc * (V(g, VSS) - vx));
        I(IN, VSS) <+ gx * V(g, VSS) - ddt(cc * (V(g, VSS) - vx)) + ddt(cx * V(IN, VSS));
        id = -gx * V(g, VSS);                              // the X device's conveyed current
        I(nz, VSS) <+ ddt(tzc * V(nz, VSS)) + V(nz, VSS) - rs * kr * id;    // Z legs' node pole

        // core with its conveyors
        // doublet kd/VC2 at td: D7 held by cci2's fast pair alone above its trim loop's band
        dl = kd / vc2;
        I(nd, VSS)  <+ ddt(td * V(nd, VSS)) + V(nd, VSS) - V(nz, VSS);
        u1 = V(nz, VSS) - dl * (V(nz, VSS) - V(nd, VSS));
        // double pole ta: the pair's gate node, cci2's node R
        I(na1, VSS) <+ ddt(ta * V(na1, VSS)) + V(na1, VSS) - u1;
        I(na2, VSS) <+ ddt(ta * V(na2, VSS)) + V(na2, VSS) - V(na1, VSS);
        tb = kb / (vc2 + vb);                                // cci2's node
        I(nb, VSS)  <+ ddt(tb * V(nb, VSS)) + V(nb, VSS) - V(na2, VSS);
        // M7's Cgd: RHP zero (1 - s kz/VC2) on the last pole, s V(nb) = (V(na2) - V(nb))/tb
        y    = V(nb, VSS) - (kz / vc2) * (V(na2, VSS) - V(nb, VSS)) / tb;
        isig = gain * y / rs;

        // converter node C: rconv, i0, the Z outputs; pole rconv with cconv + cz
        izd = iq0 + iq1 * vc2 + iq2 * vc2 * vc2 + gain * (iz0_hc + (iz0_hs - iz0_hc) * hs - izr0);
        vcd = rconv * (i0 + izd);
        I(c, VSS) <+ V(c, VSS) / rconv - i0 - izd + gz * (V(c, VSS) - vcd) - isig
                     + ddt((cconv + cz) * V(c, VSS));

        // output stage, the flipped follower: vth through rout, then lout || rhf to OUT (the output pole,
        // with the 200 fF outside the model); il carries lout's current times rs
        vth = vfo + gf * V(c, VSS);                          // OUT at low frequency
        I(o1, VSS) <+ (V(o1, VSS) - vth) / rout;
        I(o1, OUT) <+ V(o1, OUT) / rhf + V(il, VSS) / rs;
        I(il, VSS) <+ ddt(lout / rs * V(il, VSS)) - V(o1, OUT);

        // supply
        I(VDD, VSS) <+ idd_hc + (idd_hs - idd_hc) * hs + iddq0 + iddq1 * vc2 + iddq2 * vc2 * vc2;
    end
endmodule
