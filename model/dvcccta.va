// Tolquad DVCCCTA: the port equations of the differential voltage current
// controlled conveyor transconductance amplifier, as in "Universal Biquadratic
// Filter Employing Single Differential Voltage Current Controlled Conveyor
// Transconductance Amplifier", Section II (equations 1 and 2) and Section IV
// (equation 12, the non-ideal gains alpha and beta).
//
// Continuous-time only: no cross, timer, transition, idtmod or absdelay.
// Parameters are fitted by tolquad.model.fit from block simulations at the corner
// and netlist that the whole-filter benches use; the defaults below are a
// first guess at tt and carry no figure of the design.

`include "disciplines.vams"
`include "constants.vams"

module dvcccta_va(y1, y2, x, z, o1, o2, vref, vref2, ib1, ibd, ib2, ap, vss);
    inout y1, y2, x, z, o1, o2, vref, vref2, ib1, ibd, ib2, ap, vss;
    electrical y1, y2, x, z, o1, o2, vref, vref2, ib1, ibd, ib2, ap, vss;
    electrical dx, d1, d2;  // the controlling voltages after their excess-phase poles
    electrical ax, a1, a2;  // the same after their delays

    // equation 2 with weak-inversion slope factors in place of the bipolar 1:
    // Rx = nx VT / (2 IB1), gm1 = IB2 / (2 n1 VT), gm2 = IB2 / (2 n2 VT)
    parameter real nx = 1.30 from (0:inf);
    parameter real n1 = 1.30 from (0:inf);
    parameter real n2 = 1.30 from (0:inf);
    // equation 12: voltage transfer from y1 - y2 to x, current transfer from x to z
    parameter real alpha = 1.0 from (0:inf);
    parameter real beta = 1.0 from (0:inf);
    // droop and excess phase of each transconductance over the band, as one pole and one zero
    // and a first-order all-pass (1 - s delay)/(1 + s delay) for the delay of its inner loop
    parameter real taux = 0.0 from [0:inf);
    parameter real zerox = 0.0;
    parameter real delayx = 0.0 from [0:inf);
    parameter real tau1 = 0.0 from [0:inf);
    parameter real zero1 = 0.0;
    parameter real delay1 = 0.0 from [0:inf);
    parameter real tau2 = 0.0 from [0:inf);
    parameter real zero2 = 0.0;
    parameter real delay2 = 0.0 from [0:inf);
    // node capacitances to vss: the y inputs, the z node (Z, o1 and the OTA input), the o2 output
    parameter real cy1 = 0.0 from [0:inf);
    parameter real cy2 = 0.0 from [0:inf);
    parameter real cz = 0.0 from [0:inf);
    parameter real co2 = 0.0 from [0:inf);
    // o2 output conductance (o1's is part of the damping gm1, since o1 is tied to z)
    parameter real go2 = 0.0 from [0:inf);
    // input-referred offsets: vosx on y1 - y2 (the Z path and o1 together), vos2 on z - vref2 for o2
    parameter real vosx = 0.0;
    parameter real vos2 = 0.0;
    // all-pass: the share of o1 left with ap high, and the level at which ap counts as high
    parameter real share1 = 1.0 from (0:inf);
    parameter real vap = 0.9 from (0:inf);
    // bias inputs, each the resistance that the core's input diode shows at the fitted point
    parameter real rb1 = 4.0e6 from (0:inf);
    parameter real rbd = 1.0e6 from (0:inf);
    parameter real rb2 = 1.0e6 from (0:inf);

    real ib1_in, ib2_in, rx, gm1, gm2, ix, vd, vz, high;

    analog begin
        // bias currents drawn from the bias block
        ib1_in = V(ib1, vss) / rb1;
        ib2_in = V(ib2, vss) / rb2;
        I(ib1, vss) <+ ib1_in;
        I(ibd, vss) <+ V(ibd, vss) / rbd;
        I(ib2, vss) <+ ib2_in;

        // equation 2
        rx = nx * $vt / (2.0 * max(ib1_in, 1e-15));
        gm1 = ib2_in / (2.0 * n1 * $vt);
        // ap is a static CMOS level; a smooth step keeps the Newton iterations away from an edge
        high = 0.5 * (1.0 + tanh((V(ap, vss) - vap) / 0.05));
        gm1 = gm1 * (1.0 + (share1 - 1.0) * high);
        gm2 = ib2_in / (2.0 * n2 * $vt);

        // equation 1: X follows alpha (y1 - y2), less its offset, through its pole, zero and delay
        vd = alpha * (V(y1, y2) - vosx);
        I(dx) <+ V(dx) + taux * ddt(V(dx));
        I(dx) <+ -(vd + zerox * ddt(vd));
        // IX flows out of X through Rx; x sits on vref in the filter, so IX lands on vref
        I(ax) <+ V(ax) + delayx * ddt(V(ax));
        I(ax) <+ -(V(dx) - delayx * ddt(V(dx)));
        ix = (V(ax) - V(x, vref)) / rx;
        I(vss, x) <+ ix;
        // Z copies IX
        I(vss, z) <+ beta * ix;

        // the OTA: o1 and o2 sink gm (vz - vref2), each through its own pole, zero, delay and gain
        vz = V(z, vref2);
        I(d1) <+ V(d1) + tau1 * ddt(V(d1));
        I(d1) <+ -(vz + zero1 * ddt(vz));
        I(d2) <+ V(d2) + tau2 * ddt(V(d2));
        I(d2) <+ -(vz - vos2 + zero2 * ddt(vz));
        I(a1) <+ V(a1) + delay1 * ddt(V(a1));
        I(a1) <+ -(V(d1) - delay1 * ddt(V(d1)));
        I(a2) <+ V(a2) + delay2 * ddt(V(a2));
        I(a2) <+ -(V(d2) - delay2 * ddt(V(d2)));
        I(o1, vss) <+ gm1 * V(a1);
        I(o2, vss) <+ gm2 * V(a2);
        I(o2, vref) <+ go2 * V(o2, vref);

        // node capacitances
        I(y1, vss) <+ cy1 * ddt(V(y1, vss));
        I(y2, vss) <+ cy2 * ddt(V(y2, vss));
        I(z, vss) <+ cz * ddt(V(z, vss));
        I(o2, vss) <+ co2 * ddt(V(o2, vss));
    end
endmodule
