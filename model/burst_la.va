// ovalo-burst: continuous-time model of the ATC and the limiter
`include "constants.vams"
`include "disciplines.vams"

module burst_la(inp, inn, rst, hold_p, hold_n, average, outp, outn, vee);
    inout inp, inn, rst, hold_p, hold_n, average, outp, outn, vee;
    electrical inp, inn, rst, hold_p, hold_n, average, outp, outn, vee;
    electrical pole1, pole2, col_p, col_n;

    // charging follower, Vbe = vbe_1u + n Vt ln(I / 1 uA)
    parameter real vbe_1u = 0.665 from (0:1.2);
    parameter real n_vt = 0.026 from (0:0.1);

    // charging limit, steered from quiet to loud by the amplitude average
    parameter real i_quiet = 180e-6 from (0:inf);
    parameter real i_loud = 500e-6 from (0:inf);
    parameter real knee = 20e-3;
    parameter real knee_width = 10e-3 from (0:inf);
    parameter real tau_rise = 0.7e-9 from (0:inf);
    parameter real tau_fall = 1.5e-9 from (0:inf);

    // follower collectors, held at v_col by the cascode until the follower draws the limit
    parameter real v_col = 1.75 from (0:inf);
    parameter real c_col = 0.2e-12 from [0:inf);

    // hold
    parameter real c_hold = 1e-12 from (0:inf);
    parameter real i_sink = 1e-6 from [0:inf);

    // reset switch to vrst, which sits reset_drop below the input common mode
    parameter real reset_drop = 0.85;
    parameter real r_on = 120 from (0:inf);
    parameter real rst_on = 1.8;
    parameter real rst_width = 0.1 from (0:inf);
    parameter real c_inject = 0 from [0:inf);

    // limiter, from the input less the threshold to the differential output
    parameter real gain = 500 from (0:inf);
    parameter real v_limit = 0.27 from (0:inf);
    parameter real f_pole = 3e9 from (0:inf);

    real vt, common, half, rectified, rising, tau, steer, limit;
    real free_p, free_n, charge_p, charge_n, supply_p, supply_n, vrst, g_reset, limited, tau_pole;

    analog begin
        vt = $vt;
        common = (V(inp, vee) + V(inn, vee)) / 2;

        // two-emitter rectifier, Vt ln cosh(d / 2 Vt) written so that it cannot overflow
        half = abs(V(inp, inn)) / (2 * vt);
        rectified = vt * (half + ln(1 + exp(-2 * half)) - ln(2));

        // RC average, faster when the burst gets louder
        rising = 0.5 * (1 + tanh((rectified - V(average, vee)) / 1e-3));
        tau = tau_fall + (tau_rise - tau_fall) * rising;
        I(average, vee) <+ 1e-3 * (tau * ddt(V(average, vee)) + V(average, vee) - rectified);

        steer = 0.5 * (1 + tanh((V(average, vee) - knee) / knee_width));
        limit = i_quiet + (i_loud - i_quiet) * steer;

        // followers, exponential in (input - hold), losing their current as the collector nears the hold
        free_p = 1e-6 * limexp((V(inp, hold_p) - vbe_1u) / n_vt);
        free_n = 1e-6 * limexp((V(inn, hold_n) - vbe_1u) / n_vt);
        charge_p = free_p * tanh(V(col_p, hold_p) / n_vt);
        charge_n = free_n * tanh(V(col_n, hold_n) / n_vt);

        // collectors: the limiter supplies up to the limit once the collector leaves v_col, and a
        // follower that draws more pulls its collector down and takes the difference from c_col
        supply_p = limit * (1 - limexp((V(col_p, vee) - v_col) / n_vt));
        supply_n = limit * (1 - limexp((V(col_n, vee) - v_col) / n_vt));
        I(col_p, vee) <+ c_col * ddt(V(col_p, vee)) + charge_p - supply_p;
        I(col_n, vee) <+ c_col * ddt(V(col_n, vee)) + charge_n - supply_n;

        // reset switch
        vrst = common - reset_drop;
        g_reset = 0.5 * (1 + tanh((V(rst, vee) - rst_on) / rst_width)) / r_on;

        // holds, with the switch's charge injection as a coupling from rst
        I(hold_p, vee) <+ c_hold * ddt(V(hold_p, vee)) - c_inject * ddt(V(rst, vee)) - charge_p + i_sink
                          + g_reset * (V(hold_p, vee) - vrst);
        I(hold_n, vee) <+ c_hold * ddt(V(hold_n, vee)) - c_inject * ddt(V(rst, vee)) - charge_n + i_sink
                          + g_reset * (V(hold_n, vee) - vrst);

        // limiter: gain and limiting level, then two equal poles
        tau_pole = 1 / (2 * `M_PI * f_pole);
        limited = v_limit * tanh(gain * (V(inp, inn) - V(hold_p, hold_n)) / v_limit);
        I(pole1, vee) <+ 1e-3 * (tau_pole * ddt(V(pole1, vee)) + V(pole1, vee) - limited);
        I(pole2, vee) <+ 1e-3 * (tau_pole * ddt(V(pole2, vee)) + V(pole2, vee) - V(pole1, vee));
        V(outp, vee) <+ V(pole2, vee) / 2;
        V(outn, vee) <+ -V(pole2, vee) / 2;
    end
endmodule
