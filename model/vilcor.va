`include "disciplines.vams"

module vilcor(in, outp, outn);
    inout in, outp, outn;
    electrical in, outp, outn;
    electrical charge, rise1, rise2, csa, s2dp, s2dn;
    electrical crp, a1p, o1p, i1p, a2p, o2p, i2p;
    electrical crn, a1n, o1n, i1n, a2n, o2n, i2n;
    electrical s_a1p, s_o1p, s_i1p, s_a2p, s_o2p, s_i2p;
    electrical s_a1n, s_o1n, s_i1n, s_a2n, s_o2n, s_i2n;
    electrical buffer;

    // code
    parameter integer code = 11 from [0:31];
    parameter integer half = 1 from [0:1];

    // csa
    parameter real r_in = 1.0 from (0:inf);
    parameter real gain_q = 4.9e12;
    parameter real tau_f = 1.5e-6 from (0:inf);
    parameter real tau_r = 2.5e-9 from (0:inf);
    parameter real compress = 0.0;

    // s2d
    parameter real s2d_p = 2.45;
    parameter real s2d_n = -2.45;
    parameter real tau_s2dp = 1e-9 from [0:inf);
    parameter real tau_s2dn = 1e-9 from [0:inf);

    // transconductors and banks
    parameter real gu = 10e-6 from (0:inf);
    parameter real cu = 10e-15 from (0:inf);
    parameter real cu_half = 5e-15 from [0:inf);
    parameter real c0_cr = 26;
    parameter real c0_a1 = 26;
    parameter real c0_o1 = 26;
    parameter real c0_a2 = 16;
    parameter real c0_o2 = 16;
    parameter real k_cr = 1 from (0:inf);
    parameter real k_a1 = 1 from (0:inf);
    parameter real k_o1 = 1 from (0:inf);
    parameter real k_a2 = 1 from (0:inf);
    parameter real k_o2 = 1 from (0:inf);

    // gm ratios, w/l of each input
    parameter real r_cr = 0.13925;
    parameter real r1_in = 0.3125;
    parameter real r1_loss = 0.1425;
    parameter real r1_feed = 0.02381;
    parameter real r1_int = 0.1425;
    parameter real r1_self = 0.1425;
    parameter real r1_inv = 0.075;
    parameter real r1_invself = 0.075;
    parameter real r2_in = 0.40875;
    parameter real r2_loss = 0.12;
    parameter real r2_feed = 0.1075;
    parameter real r2_int = 0.16;
    parameter real r2_self = 0.12;
    parameter real r2_inv = 0.075;
    parameter real r2_invself = 0.075;

    // parasitic capacitance and output conductance of each node
    parameter real cp_crp = 0, cp_a1p = 0, cp_o1p = 0, cp_i1p = 0, cp_a2p = 0, cp_o2p = 0, cp_i2p = 0;
    parameter real cp_crn = 0, cp_a1n = 0, cp_o1n = 0, cp_i1n = 0, cp_a2n = 0, cp_o2n = 0, cp_i2n = 0;
    parameter real go_crp = 0, go_a1p = 0, go_o1p = 0, go_i1p = 0, go_a2p = 0, go_o2p = 0, go_i2p = 0;
    parameter real go_crn = 0, go_a1n = 0, go_o1n = 0, go_i1n = 0, go_a2n = 0, go_o2n = 0, go_i2n = 0;

    parameter real lag_a1p = 0 from [0:inf), lag_o1p = 0 from [0:inf), lag_i1p = 0 from [0:inf);
    parameter real lag_a2p = 0 from [0:inf), lag_o2p = 0 from [0:inf), lag_i2p = 0 from [0:inf);
    parameter real lag_a1n = 0 from [0:inf), lag_o1n = 0 from [0:inf), lag_i1n = 0 from [0:inf);
    parameter real lag_a2n = 0 from [0:inf), lag_o2n = 0 from [0:inf), lag_i2n = 0 from [0:inf);

    // buffer
    parameter real buffer_gain = 1.0;
    parameter real tau_buffer = 1e-9 from [0:inf);
    parameter real out_rest = 1.65;

    real step, c_cr, c_a1, c_o1, c_a2, c_o2, i_in;

    analog begin
        step = code * cu + half * cu_half;
        c_cr = k_cr * (c0_cr * cu + step);
        c_a1 = k_a1 * (c0_a1 * cu + step);
        c_o1 = k_o1 * (c0_o1 * cu + step);
        c_a2 = k_a2 * (c0_a2 * cu + step);
        c_o2 = k_o2 * (c0_o2 * cu + step);

        // csa
        I(in) <+ V(in) / r_in;
        i_in = V(in) / r_in;
        I(charge) <+ V(charge) + gain_q * tau_f * i_in + ddt(tau_f * V(charge));
        I(rise1) <+ V(rise1) - V(charge) + ddt(tau_r * V(rise1));
        I(rise2) <+ V(rise2) - V(rise1) + ddt(tau_r * V(rise2));
        V(csa) <+ V(rise2) - compress * V(rise2) * V(rise2);

        // s2d
        I(s2dp) <+ V(s2dp) - s2d_p * V(csa) + ddt(tau_s2dp * V(s2dp));
        I(s2dn) <+ V(s2dn) - s2d_n * V(csa) + ddt(tau_s2dn * V(s2dn));

        // cr
        I(crp) <+ ddt(c_cr * (V(crp) - V(s2dp)) + cp_crp * V(crp)) + (gu * r_cr + go_crp) * V(crp);
        I(crn) <+ ddt(c_cr * (V(crn) - V(s2dn)) + cp_crn * V(crn)) + (gu * r_cr + go_crn) * V(crn);

        // biq1 and biq2, each cell's current one pole behind its inputs
        I(s_a1p) <+ V(s_a1p) - (r1_in * V(crp) + r1_loss * V(a1p) + r1_feed * V(i1p)) + ddt(lag_a1p * V(s_a1p));
        I(s_o1p) <+ V(s_o1p) - (r1_int * V(a1p) + r1_self * V(o1p)) + ddt(lag_o1p * V(s_o1p));
        I(s_i1p) <+ V(s_i1p) - (r1_inv * V(o1p) + r1_invself * V(i1p)) + ddt(lag_i1p * V(s_i1p));
        I(a1p) <+ ddt((c_a1 + cp_a1p) * V(a1p)) + gu * V(s_a1p) + go_a1p * V(a1p);
        I(o1p) <+ ddt((c_o1 + cp_o1p) * V(o1p)) + gu * V(s_o1p) + go_o1p * V(o1p);
        I(i1p) <+ ddt(cp_i1p * V(i1p)) + gu * V(s_i1p) + go_i1p * V(i1p);

        I(s_a1n) <+ V(s_a1n) - (r1_in * V(crn) + r1_loss * V(a1n) + r1_feed * V(i1n)) + ddt(lag_a1n * V(s_a1n));
        I(s_o1n) <+ V(s_o1n) - (r1_int * V(a1n) + r1_self * V(o1n)) + ddt(lag_o1n * V(s_o1n));
        I(s_i1n) <+ V(s_i1n) - (r1_inv * V(o1n) + r1_invself * V(i1n)) + ddt(lag_i1n * V(s_i1n));
        I(a1n) <+ ddt((c_a1 + cp_a1n) * V(a1n)) + gu * V(s_a1n) + go_a1n * V(a1n);
        I(o1n) <+ ddt((c_o1 + cp_o1n) * V(o1n)) + gu * V(s_o1n) + go_o1n * V(o1n);
        I(i1n) <+ ddt(cp_i1n * V(i1n)) + gu * V(s_i1n) + go_i1n * V(i1n);

        I(s_a2p) <+ V(s_a2p) - (r2_in * V(o1p) + r2_loss * V(a2p) + r2_feed * V(i2p)) + ddt(lag_a2p * V(s_a2p));
        I(s_o2p) <+ V(s_o2p) - (r2_int * V(a2p) + r2_self * V(o2p)) + ddt(lag_o2p * V(s_o2p));
        I(s_i2p) <+ V(s_i2p) - (r2_inv * V(o2p) + r2_invself * V(i2p)) + ddt(lag_i2p * V(s_i2p));
        I(a2p) <+ ddt((c_a2 + cp_a2p) * V(a2p)) + gu * V(s_a2p) + go_a2p * V(a2p);
        I(o2p) <+ ddt((c_o2 + cp_o2p) * V(o2p)) + gu * V(s_o2p) + go_o2p * V(o2p);
        I(i2p) <+ ddt(cp_i2p * V(i2p)) + gu * V(s_i2p) + go_i2p * V(i2p);

        I(s_a2n) <+ V(s_a2n) - (r2_in * V(o1n) + r2_loss * V(a2n) + r2_feed * V(i2n)) + ddt(lag_a2n * V(s_a2n));
        I(s_o2n) <+ V(s_o2n) - (r2_int * V(a2n) + r2_self * V(o2n)) + ddt(lag_o2n * V(s_o2n));
        I(s_i2n) <+ V(s_i2n) - (r2_inv * V(o2n) + r2_invself * V(i2n)) + ddt(lag_i2n * V(s_i2n));
        I(a2n) <+ ddt((c_a2 + cp_a2n) * V(a2n)) + gu * V(s_a2n) + go_a2n * V(a2n);
        I(o2n) <+ ddt((c_o2 + cp_o2n) * V(o2n)) + gu * V(s_o2n) + go_o2n * V(o2n);
        I(i2n) <+ ddt(cp_i2n * V(i2n)) + gu * V(s_i2n) + go_i2n * V(i2n);

        // buffer
        I(buffer) <+ V(buffer) - buffer_gain * (V(o2p) - V(o2n)) + ddt(tau_buffer * V(buffer));
        V(outp) <+ out_rest + V(buffer) / 2;
        V(outn) <+ out_rest - V(buffer) / 2;
    end
endmodule
