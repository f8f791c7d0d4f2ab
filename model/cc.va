// second-generation current conveyor, differential (DDCC) or with y3 on the reference (DVCC)
//
//   v(p) (1 + s tau) = vcm + a1 (v(y1) - vcm) - a2 (v(y2) - vcm) + a3 (v(y3) - vcm)
//   v(x)             = v(p) - (rx + s lx) ix,  ix = i(x) out + cx dv(x)/dt
//   i(z) out         = beta ix - go (v(z) - vcm) - cz dv(z)/dt
//   i(yk) in         = cyk dv(yk)/dt
//
// tau = 1 / (2 pi fp) is the follower's dominant pole, and lx the rise of its output impedance
// as its loop gain falls. The x stage drives cx as well as the load and z copies both, so the
// z current leads the load's. The supplies carry none of the signal: the bias block and both
// buffers stay transistors in the filter that uses this model.

`include "constants.vams"
`include "disciplines.vams"

module cc(y1, y2, y3, x, z);
    inout y1, y2, y3, x, z;
    electrical y1, y2, y3, x, z, p, q;

    parameter real a1 = 1.0;
    parameter real a2 = 1.0;
    parameter real a3 = 1.0;
    parameter real beta = 1.0;
    parameter real rx = 100.0 from (0:inf);
    parameter real lx = 0.0 from [0:inf);
    parameter real cx = 0.0;
    parameter real go = 0.0;
    parameter real cz = 0.0;
    parameter real fp = 100e6 from (0:inf);
    parameter real cy1 = 0.0;
    parameter real cy2 = 0.0;
    parameter real cy3 = 0.0;
    parameter real vcm = 0.9;

    // the pole node is scaled by gnorm so that its currents are of the same size as the circuit's
    parameter real gnorm = 1e-3 from (0:inf);

    real target, tau, ix;

    analog begin
        tau = 1.0 / (2.0 * `M_PI * fp);
        target = vcm + a1 * (V(y1) - vcm) - a2 * (V(y2) - vcm) + a3 * (V(y3) - vcm);

        // follower pole
        I(p) <+ gnorm * (V(p) - target);
        I(p) <+ gnorm * tau * ddt(V(p));

        // x port, driven from a buffered copy of the pole node
        V(q) <+ V(p);
        V(q, x) <+ rx * I(q, x) + lx * ddt(I(q, x));
        ix = I(q, x);
        I(x) <+ cx * ddt(V(x));

        // z port
        I(z) <+ -beta * ix;
        I(z) <+ go * (V(z) - vcm);
        I(z) <+ cz * ddt(V(z));

        // y inputs
        I(y1) <+ cy1 * ddt(V(y1));
        I(y2) <+ cy2 * ddt(V(y2));
        I(y3) <+ cy3 * ddt(V(y3));
    end
endmodule
