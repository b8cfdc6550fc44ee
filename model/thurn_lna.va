// Thurn LNA behavioural model
//
// The chip thurn with EN on and its bias implied, between rfin, rfout and gnd: every voltage
// and current here is a deviation from the operating point. Parameters come from block
// simulations of the transistors at one corner (model/model_bench.tcl); the defaults are the
// typical corner's on the extracted core. Continuous-time only: ddt, white_noise and polynomials.

`include "disciplines.vams"
`include "constants.vams"

module thurn_lna(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical g, s, sl, q, out, sf, so, sc;

    // Input network
    parameter real rg = 10.03 from (0:inf);        // gate resistance as the match sees it [ohm]
    parameter real cgs = 160.4e-15 from (0:inf);   // M1's gate-source capacitance [F]
    parameter real cp = 85.3e-15 from [0:inf);     // the gate's other capacitance to ground [F]
    parameter real riso = 48e3 from (0:inf);       // gate bias feed (Riso) [ohm]
    parameter real ls = 1.06e-9 from (0:inf);      // Ls: 1.0 nH spiral and its 60 pH feed [H]
    parameter real rls = 3.917 from [0:inf);       // Ls's series loss with its feeds at t_ref [ohm]
    parameter real tc_ls = 3.9e-3;                 // aluminium [1/K]
    parameter real t_ref = 27.0;                   // [C]

    // Core transconductance, of the inner gate-source voltage
    parameter real gm1 = 36.45e-3 from (0:inf);    // [A/V]
    parameter real gm2 = 53.0e-3;                  // [A/V^2]
    parameter real gm3 = -72.4e-3;                 // [A/V^3]
    parameter real tau = 10.17e-12 from [0:inf);   // the channel's lag at 5.9 GHz [s]
    parameter real alpha = 1.155 from (0:inf);     // tank's current over the channel's
    parameter real gamma = 0.306 from [0:inf);     // drain noise, 4kT gamma gm1

    // Tank at out
    parameter real rt = 296.5 from (0:inf);        // [ohm]
    parameter real lt = 2.220e-9 from (0:inf);     // [H]
    parameter real ct = 319.8e-15 from (0:inf);    // [F]
    parameter real g3o = 0.198e-3;                 // third-order conductance at out [A/V^3]
    parameter real c3o = 33.1e-15;                 // third-order charge at out [F/V^2]

    // Follower
    parameter real af = 0.781 from (0:inf);        // open-circuit gain from out
    parameter real f3 = -0.909;                    // its third-order term [1/V^2]
    parameter real rout = 32.40 from (0:inf);      // output resistance [ohm]
    parameter real lout = 0.456e-9 from [0:inf);   // output inductance [H]
    parameter real cout = 2.2e-12 from (0:inf);    // series output capacitance: the output MIMs [F]
    parameter real gamma_f = 1.0 from [0:inf);     // output noise, 4kT gamma_f rout

    real vgs, ich, id, kt, rls_t, vo;

    branch (s, sl) b_ls;
    branch (out, gnd) b_lt;
    branch (so, sc) b_lo;

    analog begin
        kt = `P_K * $temperature;
        rls_t = rls * (1.0 + tc_ls * ($temperature - `P_CELSIUS0 - t_ref));

        // Gate: Rg, bias feed, Cp, Cgs
        I(rfin, g) <+ V(rfin, g) / rg;
        I(rfin, g) <+ white_noise(4.0 * kt / rg, "rg");
        I(g, gnd) <+ V(g, gnd) / riso;
        I(g, gnd) <+ white_noise(4.0 * kt / riso, "riso");
        I(g, gnd) <+ ddt(cp * V(g, gnd));
        I(g, s) <+ ddt(cgs * V(g, s));

        // Degeneration: Ls and its loss
        V(b_ls) <+ ls * ddt(I(b_ls));
        I(sl, gnd) <+ V(sl, gnd) / rls_t;
        I(sl, gnd) <+ white_noise(4.0 * kt / rls_t, "rls");

        // Channel current: i = gm1 v + gm2 v^2 + gm3 v^3, lagged by tau (q holds it, 1 V per A)
        vgs = V(g, s);
        ich = gm1 * vgs + gm2 * vgs * vgs + gm3 * vgs * vgs * vgs;
        I(q, gnd) <+ V(q, gnd) + ddt(tau * V(q, gnd)) - ich;
        I(q, gnd) <+ white_noise(4.0 * kt * gamma * gm1, "drain");
        id = V(q, gnd);

        // Drain current: out of the tank, into the source
        I(gnd, s) <+ id;
        I(out, gnd) <+ alpha * id;

        // Tank: R, C and L at out
        vo = V(out, gnd);
        I(out, gnd) <+ vo / rt + ddt(ct * vo);
        I(out, gnd) <+ white_noise(4.0 * kt / rt, "tank");
        V(b_lt) <+ lt * ddt(I(b_lt));

        // Output side's cubic: i = g3o vo^3 + d(c3o vo^3)/dt
        I(out, gnd) <+ g3o * vo * vo * vo + ddt(c3o * vo * vo * vo);

        // Follower: af (vo + f3 vo^3) behind Rout, Lout and Cout
        V(sf, gnd) <+ af * (vo + f3 * vo * vo * vo);
        I(sf, so) <+ V(sf, so) / rout;
        I(sf, so) <+ white_noise(4.0 * kt * gamma_f / rout, "follower");
        V(b_lo) <+ lout * ddt(I(b_lo));
        I(sc, rfout) <+ ddt(cout * V(sc, rfout));
    end
endmodule
