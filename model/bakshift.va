// Behavioural model of the Bakshift complex Gm-C bandpass: three ladder nodes a path, unit counts from the synthesis table.
`include "constants.vams"
`include "disciplines.vams"

module bakshift_model(iin_p, iin_n, qin_p, qin_n, iout_p, iout_n, qout_p, qout_n, vcm);
    inout iin_p, iin_n, qin_p, qin_n, iout_p, iout_n, qout_p, qout_n, vcm;
    electrical iin_p, iin_n, qin_p, qin_n, iout_p, iout_n, qout_p, qout_n, vcm;

    // differential voltage of each ladder node
    electrical n1i, n2i, n3i, n1q, n2q, n3q;
    // the same voltages as the units' inputs see them, behind the excess-phase pole
    electrical ini_d, inq_d, n1i_d, n2i_d, n3i_d, n1q_d, n2q_d, n3q_d;

    // UNIT AND NODES, FROM BLOCK SIMULATIONS AT THE CORNER
    parameter real u = 12.5e-6 from (0:inf);          // unit transconductance, differential (S)
    parameter real gout = 0 from [0:inf);             // unit output conductance, differential (S)
    parameter real fp = 1e12 from (0:inf);            // unit excess-phase pole (Hz)
    parameter real c1 = 6.32e-12 from (0:inf);        // node capacitances, differential (F)
    parameter real c2 = 12.64e-12 from (0:inf);
    parameter real c3 = 6.32e-12 from (0:inf);
    parameter real gsense1 = 0 from [0:inf);          // node conductance besides the units (CMFB sense)
    parameter real gsense2 = 0 from [0:inf);
    parameter real gsense3 = 0 from [0:inf);

    // MISMATCH, RELATIVE, ONE PER TRANSCONDUCTOR AND CAPACITANCE
    parameter real dgin_i = 0, dg11_i = 0, dg12_i = 0, dgx1_i = 0, dg21_i = 0, dg23_i = 0, dgx2_i = 0,
                   dg32_i = 0, dg33_i = 0, dgx3_i = 0, dc1_i = 0, dc2_i = 0, dc3_i = 0;
    parameter real dgin_q = 0, dg11_q = 0, dg12_q = 0, dgx1_q = 0, dg21_q = 0, dg23_q = 0, dgx2_q = 0,
                   dg32_q = 0, dg33_q = 0, dgx3_q = 0, dc1_q = 0, dc2_q = 0, dc3_q = 0;

    // FRONT-END IMBALANCE
    // eps is half the relative gain imbalance and theta half the phase imbalance (rad), as in Mahattanakul,
    // "The Effect of I/Q Imbalance and Complex Filter Component Mismatch in Low-IF Receivers", section II
    parameter real eps = 0 from (-1:1);
    parameter real theta = 0 from (-`M_PI/4:`M_PI/4);

    // SYNTHESIS TABLE, UNITS A TRANSCONDUCTOR
    localparam integer IN1 = 4, N11 = 4, N12 = 4, X1 = 13;     // into node 1
    localparam integer N21 = 4, N23 = 4, X2 = 26;               // into node 2
    localparam integer N32 = 4, N33 = 4, X3 = 13;               // into node 3
    localparam integer OUTPUTS1 = IN1 + N11 + N12 + X1;         // unit outputs on each node
    localparam integer OUTPUTS2 = N21 + N23 + X2;
    localparam integer OUTPUTS3 = N32 + N33 + X3;

    real wp, vx_i, vx_q, vi_i, vi_q;

    analog begin
        wp = `M_TWO_PI * fp;

        // front end, equations (5) and (6) of the same paper
        vx_i = V(iin_p, iin_n);
        vx_q = V(qin_p, qin_n);
        vi_i = (1 + eps) * (cos(theta) * vx_i - sin(theta) * vx_q);
        vi_q = (1 - eps) * (cos(theta) * vx_q - sin(theta) * vx_i);

        // excess-phase pole, one for every source node because every unit is the same
        I(ini_d) <+ V(ini_d) - vi_i + ddt(V(ini_d)) / wp;
        I(inq_d) <+ V(inq_d) - vi_q + ddt(V(inq_d)) / wp;
        I(n1i_d) <+ V(n1i_d) - V(n1i) + ddt(V(n1i_d)) / wp;
        I(n2i_d) <+ V(n2i_d) - V(n2i) + ddt(V(n2i_d)) / wp;
        I(n3i_d) <+ V(n3i_d) - V(n3i) + ddt(V(n3i_d)) / wp;
        I(n1q_d) <+ V(n1q_d) - V(n1q) + ddt(V(n1q_d)) / wp;
        I(n2q_d) <+ V(n2q_d) - V(n2q) + ddt(V(n2q_d)) / wp;
        I(n3q_d) <+ V(n3q_d) - V(n3q) + ddt(V(n3q_d)) / wp;

        // I path: C dV/dt + G V = currents of the transconductors into the node
        I(n1i) <+ c1 * (1 + dc1_i) * ddt(V(n1i)) + (OUTPUTS1 * gout + gsense1) * V(n1i)
                  - u * (IN1 * (1 + dgin_i) * V(ini_d) - N11 * (1 + dg11_i) * V(n1i_d)
                         - N12 * (1 + dg12_i) * V(n2i_d) - X1 * (1 + dgx1_i) * V(n1q_d));
        I(n2i) <+ c2 * (1 + dc2_i) * ddt(V(n2i)) + (OUTPUTS2 * gout + gsense2) * V(n2i)
                  - u * (N21 * (1 + dg21_i) * V(n1i_d) - N23 * (1 + dg23_i) * V(n3i_d)
                         - X2 * (1 + dgx2_i) * V(n2q_d));
        I(n3i) <+ c3 * (1 + dc3_i) * ddt(V(n3i)) + (OUTPUTS3 * gout + gsense3) * V(n3i)
                  - u * (N32 * (1 + dg32_i) * V(n2i_d) - N33 * (1 + dg33_i) * V(n3i_d)
                         - X3 * (1 + dgx3_i) * V(n3q_d));

        // Q path: the cross-coupling enters with the other sign, so Q lagging I is the passband
        I(n1q) <+ c1 * (1 + dc1_q) * ddt(V(n1q)) + (OUTPUTS1 * gout + gsense1) * V(n1q)
                  - u * (IN1 * (1 + dgin_q) * V(inq_d) - N11 * (1 + dg11_q) * V(n1q_d)
                         - N12 * (1 + dg12_q) * V(n2q_d) + X1 * (1 + dgx1_q) * V(n1i_d));
        I(n2q) <+ c2 * (1 + dc2_q) * ddt(V(n2q)) + (OUTPUTS2 * gout + gsense2) * V(n2q)
                  - u * (N21 * (1 + dg21_q) * V(n1q_d) - N23 * (1 + dg23_q) * V(n3q_d)
                         + X2 * (1 + dgx2_q) * V(n2i_d));
        I(n3q) <+ c3 * (1 + dc3_q) * ddt(V(n3q)) + (OUTPUTS3 * gout + gsense3) * V(n3q)
                  - u * (N32 * (1 + dg32_q) * V(n2q_d) - N33 * (1 + dg33_q) * V(n3q_d)
                         + X3 * (1 + dgx3_q) * V(n3i_d));

        // outputs about vcm
        V(iout_p, vcm) <+ 0.5 * V(n3i);
        V(iout_n, vcm) <+ -0.5 * V(n3i);
        V(qout_p, vcm) <+ 0.5 * V(n3q);
        V(qout_n, vcm) <+ -0.5 * V(n3q);
    end
endmodule
