// Thurn LNA behavioural model
//
// The chip thurn with EN on and its bias implied, between rfin, rfout and gnd, with the gain
// step's pin lowgain: every voltage and current here is a deviation from the operating point.
// lowgain is a logic input read against vth_lg, half of 1.2 V: above it the terms ending in _lo
// apply (low gain, 3 of M2's 16 instances on the tank), at or below it the others (high gain).
// It draws no current, as the chip's CMOS input: drive it. Parameters come from block
// simulations of the transistors in each mode at one corner (model/model_bench.tcl); the
// defaults are the typical corner's on the extracted core (bench model at tt, the core as drawn
// at commit 7cc463b). Continuous-time only: ddt, white_noise and polynomials.

`include "disciplines.vams"
`include "constants.vams"

module thurn_lna(rfin, rfout, lowgain, gnd);
    inout rfin, rfout, gnd;
    input lowgain;
    electrical rfin, rfout, lowgain, gnd;
    electrical g, s, sl, q, out, sf, so, sc;

    // Gain step: lowgain above vth_lg selects the low-gain terms
    parameter real vth_lg = 0.6;                   // lowgain's threshold, half of 1.2 V [V]

    // Input network, both modes
    parameter real riso = 48e3 from (0:inf);       // gate bias feed (Riso) [ohm]
    parameter real ls = 1.06e-9 from (0:inf);      // Ls: 1.0 nH spiral and its 60 pH feed [H]
    parameter real rls = 3.917 from [0:inf);       // Ls's series loss with its feeds at t_ref [ohm]
    parameter real tc_ls = 3.9e-3;                 // aluminium [1/K]
    parameter real t_ref = 27.0;                   // [C]

    // Noise, both modes: M1's channel is the same at either gain
    parameter real gamma = 0.366 from [0:inf);     // drain noise, 4kT gamma gm1
    parameter real gamma_f = 1.0 from [0:inf);     // follower's output noise, 4kT gamma_f rout

    // High gain (lowgain low). Input network as the match sees it
    parameter real rg = 19.61 from (0:inf);        // gate resistance [ohm]
    parameter real cgs = 106.4e-15 from (0:inf);   // M1's gate-source capacitance [F]
    parameter real cp = 114.8e-15 from [0:inf);    // the gate's other capacitance to ground [F]
    // Core transconductance, of the inner gate-source voltage
    parameter real gm1 = 36.99e-3 from (0:inf);    // [A/V]
    parameter real gm2 = 56.7e-3;                  // [A/V^2]
    parameter real gm3 = -57.9e-3;                 // [A/V^3]
    parameter real tau = 9.02e-12 from [0:inf);    // the channel's lag at 5.9 GHz [s]
    parameter real alpha = 0.954 from (0:inf);     // tank's current over the channel's
    parameter real gc = 0.0 from [0:inf);          // cascode's noise at the tank, 4kT gc [S]
    // Tank at out
    parameter real rt = 315.3 from (0:inf);        // [ohm]
    parameter real lt = 1.827e-9 from (0:inf);     // [H]
    parameter real ct = 351.5e-15 from (0:inf);    // [F]
    parameter real g3o = 0.356e-3;                 // third-order conductance at out [A/V^3]
    parameter real c3o = 36.1e-15;                 // third-order charge at out [F/V^2]
    // Follower
    parameter real af = 0.689 from (0:inf);        // open-circuit gain from out
    parameter real f3 = -1.155;                    // its third-order term [1/V^2]
    parameter real rout = 26.21 from (0:inf);      // output resistance [ohm]
    parameter real lout = 0.222e-9 from [0:inf);   // output inductance [H]
    parameter real cout = 2.2e-12 from (0:inf);    // series output capacitance: the output MIMs [F]

    // Low gain (lowgain high): the same terms. The channel is M1's as at high gain, but 3/16 of
    // its current reaches the tank, the tank's smaller swing feeds less back into the gate, M2b's
    // drains, off, load the tank, and M2a's channel noise reaches the tank with M2c holding n1
    parameter real rg_lo = 26.95 from (0:inf);
    parameter real cgs_lo = 70.2e-15 from (0:inf);
    parameter real cp_lo = 102.6e-15 from [0:inf);
    parameter real gm1_lo = 36.96e-3 from (0:inf);
    parameter real gm2_lo = 56.5e-3;
    parameter real gm3_lo = -58.9e-3;
    parameter real tau_lo = 5.81e-12 from [0:inf);
    parameter real alpha_lo = 0.179 from (0:inf);
    parameter real gc_lo = 8.30e-3 from [0:inf);
    parameter real rt_lo = 351.4 from (0:inf);
    parameter real lt_lo = 1.745e-9 from (0:inf);
    parameter real ct_lo = 345.9e-15 from (0:inf);
    parameter real g3o_lo = 0.380e-3;
    parameter real c3o_lo = 34.8e-15;
    parameter real af_lo = 0.657 from (0:inf);
    parameter real f3_lo = -1.248;
    parameter real rout_lo = 23.11 from (0:inf);
    parameter real lout_lo = 0.173e-9 from [0:inf);
    parameter real cout_lo = 2.2e-12 from (0:inf);

    // The mode's terms
    real rg_m, cgs_m, cp_m, gm1_m, gm2_m, gm3_m, tau_m, alpha_m, gc_m;
    real rt_m, lt_m, ct_m, g3o_m, c3o_m, af_m, f3_m, rout_m, lout_m, cout_m;
    real vgs, ich, id, kt, rls_t, vo;

    branch (s, sl) b_ls;
    branch (out, gnd) b_lt;
    branch (so, sc) b_lo;

    analog begin
        kt = `P_K * $temperature;
        rls_t = rls * (1.0 + tc_ls * ($temperature - `P_CELSIUS0 - t_ref));

        // Pick the mode's terms from lowgain's level (a static pin)
        if (V(lowgain, gnd) > vth_lg) begin
            rg_m = rg_lo; cgs_m = cgs_lo; cp_m = cp_lo;
            gm1_m = gm1_lo; gm2_m = gm2_lo; gm3_m = gm3_lo; tau_m = tau_lo;
            alpha_m = alpha_lo; gc_m = gc_lo;
            rt_m = rt_lo; lt_m = lt_lo; ct_m = ct_lo; g3o_m = g3o_lo; c3o_m = c3o_lo;
            af_m = af_lo; f3_m = f3_lo; rout_m = rout_lo; lout_m = lout_lo; cout_m = cout_lo;
        end else begin
            rg_m = rg; cgs_m = cgs; cp_m = cp;
            gm1_m = gm1; gm2_m = gm2; gm3_m = gm3; tau_m = tau;
            alpha_m = alpha; gc_m = gc;
            rt_m = rt; lt_m = lt; ct_m = ct; g3o_m = g3o; c3o_m = c3o;
            af_m = af; f3_m = f3; rout_m = rout; lout_m = lout; cout_m = cout;
        end

        // Gate: Rg, bias feed, Cp, Cgs
        I(rfin, g) <+ V(rfin, g) / rg_m;
        I(rfin, g) <+ white_noise(4.0 * kt / rg_m, "rg");
        I(g, gnd) <+ V(g, gnd) / riso;
        I(g, gnd) <+ white_noise(4.0 * kt / riso, "riso");
        I(g, gnd) <+ ddt(cp_m * V(g, gnd));
        I(g, s) <+ ddt(cgs_m * V(g, s));

        // Degeneration: Ls and its loss
        V(b_ls) <+ ls * ddt(I(b_ls));
        I(sl, gnd) <+ V(sl, gnd) / rls_t;
        I(sl, gnd) <+ white_noise(4.0 * kt / rls_t, "rls");

        // Channel current: i = gm1 v + gm2 v^2 + gm3 v^3, lagged by tau (q holds it, 1 V per A)
        vgs = V(g, s);
        ich = gm1_m * vgs + gm2_m * vgs * vgs + gm3_m * vgs * vgs * vgs;
        I(q, gnd) <+ V(q, gnd) + ddt(tau_m * V(q, gnd)) - ich;
        I(q, gnd) <+ white_noise(4.0 * kt * gamma * gm1_m, "drain");
        id = V(q, gnd);

        // Drain current: alpha of it out of the tank, all of it into the source
        I(gnd, s) <+ id;
        I(out, gnd) <+ alpha_m * id;

        // Tank: R, C and L at out
        vo = V(out, gnd);
        I(out, gnd) <+ vo / rt_m + ddt(ct_m * vo);
        I(out, gnd) <+ white_noise(4.0 * kt / rt_m, "tank");
        I(out, gnd) <+ white_noise(4.0 * kt * gc_m, "cascode");
        V(b_lt) <+ lt_m * ddt(I(b_lt));

        // Output side's cubic: i = g3o vo^3 + d(c3o vo^3)/dt
        I(out, gnd) <+ g3o_m * vo * vo * vo + ddt(c3o_m * vo * vo * vo);

        // Follower: af (vo + f3 vo^3) behind Rout, Lout and Cout
        V(sf, gnd) <+ af_m * (vo + f3_m * vo * vo * vo);
        I(sf, so) <+ V(sf, so) / rout_m;
        I(sf, so) <+ white_noise(4.0 * kt * gamma_f / rout_m, "follower");
        V(b_lo) <+ lout_m * ddt(I(b_lo));
        I(sc, rfout) <+ ddt(cout_m * V(sc, rfout));
    end
endmodule
