// Macromodel of the low-voltage three-stage buffer, same ports as the IP cell.
//
// Equations (all node voltages against VSS, s the Laplace variable):
//
//   stage 1   i1  = itail tanh(gm1 (v(INN) - v(INP) - vos) / itail)
//             ix  = i1 / (1 + s / (2 pi fin))                     first-stage pole
//             ix  = v(N1) (1 / r1 + s c1) + (v(N1) - v(OUT)) Yc   dominant node N1
//   stage 2   v(N2) = a2 v(N1) / (1 + 2 zeta s / w0 + s^2 / w0^2)  second-order section
//             w0 = 2 pi sqrt(fm f2),  zeta = (fm + f2) / (2 sqrt(fm f2)): the N2 pole f2
//             and the stage-2 mirror pole fm; closed through OUT and Yc, this
//             section gives the inner pole pair of the local loop
//   stage 3   0   = gm3 v(N2) + v(OUT) (1 / ro + s co + Yb) + (v(OUT) - v(N1)) Yc
//   Rc zero   Yc  = s cc / (1 + s rc cc),  rc = runit (3 + 2 (1 - on1) + (1 - on0))
//             onK = (1 + tanh((v(TRIMK) - v(VDD) / 2) / vtrim)) / 2
//   output    Yb  = s cb / (1 + s rb cb), the bias line seen from OUT
//
// INN to N1 is non-inverting, N1 to N2 non-inverting and N2 to OUT inverting,
// as in the IP. y(A, B) below is the IP's port admittance from B to A with
// INN, N1, N2 and OUT held at the operating point of the unity-gain
// connection (benches/model_blocks.sp), w = 2 pi f. The defaults are the fit
// on the extracted cell at the typical corner (tt, 1.2 V, 27 C); the model
// bench fits every parameter again at its corner (model/fit.py).
// Continuous-time only: no events, so OpenVAF compiles it faithfully.

`include "constants.vams"
`include "disciplines.vams"

module buffer(VDD, VSS, INP, INN, OUT, TRIM1, TRIM0);
    inout VDD, VSS, INP, INN, OUT, TRIM1, TRIM0;
    electrical VDD, VSS, INP, INN, OUT, TRIM1, TRIM0;
    electrical N1, X, N2, Z, NC, NB;

    // STAGE 1
    // input-pair transconductance: -Re y(N1, INN) at 10 Hz, the port admittance
    // from INN to N1 with INN, N1, N2 and OUT held at the operating point
    parameter real gm1 = 51.6e-6 from (0:inf);
    // tail current: half the swing of the current out of N1 (N1 held) as INN
    // moves 0.3 V either side of its operating point; slew rate = itail / cc
    parameter real itail = 3.87e-6 from (0:inf);
    // input offset: v(OUT) - v(INP) of the IP in unity gain, corrected for
    // this model's own finite gain
    parameter real vos = 19.5e-6 from [-0.1:0.1];
    // first-stage pole (input-pair mirror and tail node), from the phase of
    // y(N1, INN) at 3.16 MHz, near the unity-gain frequency
    parameter real fin = 13.7e6 from (0:inf);
    // output resistance of stage 1: 1 / Re y(N1, N1) at 10 Hz
    parameter real r1 = 4.94e6 from (0:inf);
    // N1 to ground, Cc's branch excluded: Im(y(N1, N1) + y(N1, OUT)) / w at 1 MHz
    parameter real c1 = 0.240e-12 from [0:inf);

    // STAGE 2: SECOND-ORDER SECTION OF THE INNER POLE PAIR
    // gain N1 to N2: -Re y(N2, N1) / Re y(N2, N2) at 10 Hz
    parameter real a2 = 2.54 from (0:inf);
    // N2 pole: Re y(N2, N2) at 10 Hz over the N2 capacitance, Im y(N2, N2) / w at 10 MHz
    parameter real f2 = 39.1e6 from (0:inf);
    // stage-2 mirror pole, from the phase of y(N2, N1) at 31.6 MHz
    parameter real fm = 157e6 from (0:inf);

    // STAGE 3
    // output transconductance: Re y(OUT, N2) at 10 Hz
    parameter real gm3 = 3.94e-3 from (0:inf);
    // finite output resistance: 1 / Re y(OUT, OUT) at 10 Hz
    parameter real ro = 13.5e3 from (0:inf);
    // OUT to ground, load and Cc's branch excluded: what is left of
    // y(OUT, OUT) + y(OUT, N1) - 1 / ro is s co + s cb / (1 + s rb cb),
    // read at 31.6 MHz (co), 1 kHz (co + cb) and 10 MHz (rb)
    parameter real co = 2.98e-12 from [0:inf);
    // the bias line seen from OUT: the PMOS load's gate-drain capacitance
    // into the shared line VBP, whose swing returns current to OUT
    parameter real cb = 115e-12 from [0:inf);
    parameter real rb = 2.91e3 from (0:inf);

    // COMPENSATION
    // Miller capacitor and the series resistance of its branch, both from
    // -y(N1, OUT) = s Cc / (1 + s Rc Cc) at 10 MHz, near the inner pole pair;
    // runit is that resistance over the units of the code it was measured
    // at (4 at the nominal code 2)
    parameter real cc = 2.28e-12 from (0:inf);
    parameter real runit = 493 from (0:inf);
    // width of the trim pins' switching, V: a choice, narrow against a
    // supply of 1 V or more so that a pin at either rail gives a whole code
    parameter real vtrim = 0.05 from (0:inf);

    // SUPPLY
    // quiescent supply current of the IP in unity gain
    parameter real iq = 492e-6 from [0:inf);

    real i1, on1, on0, rc, w0, zeta;

    analog begin
        // Rc string and trim switches
        on1 = 0.5 * (1.0 + tanh((V(TRIM1, VSS) - 0.5 * V(VDD, VSS)) / vtrim));
        on0 = 0.5 * (1.0 + tanh((V(TRIM0, VSS) - 0.5 * V(VDD, VSS)) / vtrim));
        rc = runit * (3.0 + 2.0 * (1.0 - on1) + (1.0 - on0));

        // Stage 1: tanh transconductor; X holds its current, delayed by the
        // first-stage pole, as 1 V per uA
        i1 = itail * tanh(gm1 * (V(INN, INP) - vos) / itail);
        I(X, VSS) <+ V(X, VSS) - i1 * 1.0e6;
        I(X, VSS) <+ ddt(V(X, VSS)) / (`M_TWO_PI * fin);
        I(N1, VSS) <+ -V(X, VSS) * 1.0e-6;
        I(N1, VSS) <+ V(N1, VSS) / r1 + c1 * ddt(V(N1, VSS));

        // Stage 2: second-order section N1 to N2; Z is the scaled derivative of v(N2)
        w0 = `M_TWO_PI * sqrt(fm * f2);
        zeta = (fm + f2) / (2.0 * sqrt(fm * f2));
        I(N2, VSS) <+ ddt(V(N2, VSS)) / w0 - V(Z, VSS);
        I(Z, VSS) <+ ddt(V(Z, VSS)) / w0 - (a2 * V(N1, VSS) - V(N2, VSS) - 2.0 * zeta * V(Z, VSS));

        // Stage 3: inverting transconductor with finite output resistance
        I(OUT, VSS) <+ gm3 * V(N2, VSS);
        I(OUT, VSS) <+ V(OUT, VSS) / ro + co * ddt(V(OUT, VSS));
        I(OUT, NB) <+ V(OUT, NB) / rb;
        I(NB, VSS) <+ cb * ddt(V(NB, VSS));

        // Compensation: Cc from N1, Rc to OUT
        I(N1, NC) <+ cc * ddt(V(N1, NC));
        I(NC, OUT) <+ V(NC, OUT) / rc;

        // Supply
        I(VDD, VSS) <+ iq;
    end
endmodule
