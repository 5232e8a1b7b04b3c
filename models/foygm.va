// ==============================================================================
// foygm.va    behavioural model of the foygm filter
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module foygm_va (inp, inn, outp, outn, vcm, code0, code1, code2, mux_sel, test_en,
                 padp, padn, rbias, vdd, vddio, vss);

    inout inp, inn, outp, outn, vcm, code0, code1, code2, mux_sel, test_en;
    inout padp, padn, rbias, vdd, vddio, vss;
    electrical inp, inn, outp, outn, vcm, code0, code1, code2, mux_sel, test_en;
    electrical padp, padn, rbias, vdd, vddio, vss;

    // Integrating nodes, each the differential voltage of its pair, and the
    // inner end of each node's series resistance
    electrical a1, b1, a2, b2;
    electrical a1c, b1c, a2c, b2c;

    // ------------------------------------------------------------------------------
    // Composite transconductor
    // ------------------------------------------------------------------------------
    // G is the differential output current per differential input volt with
    // the outputs held; go and the capacitances are per side. A quantity with
    // an on and an off value is given per unit, and a composite with N units
    // on has N times the on value and 11 - N times the off value.

    parameter real gu       = 67.6e-6  from (0:inf);   // unit transconductance (S)
    parameter real nfix     = 4        from [0:inf);   // units always on
    parameter real n1       = 1        from [0:inf);   // units on code0
    parameter real n2       = 2        from [0:inf);   // units on code1
    parameter real n4       = 4        from [0:inf);   // units on code2
    parameter real gon      = 1.01e-6  from [0:inf);   // output conductance of a unit on (S)
    parameter real goff     = 0.14e-9;                 // output conductance of a unit off (S)
    parameter real cin_on   = 42.3e-15 from [0:inf);   // input capacitance of a unit on (F)
    parameter real cin_off  = 42.1e-15 from [0:inf);
    parameter real cout_on  = 27.1e-15 from [0:inf);   // output capacitance of a unit on (F)
    parameter real cout_off = 25.0e-15 from [0:inf);
    parameter real crev_on  = 0.87e-15;                // output-to-input capacitance of a unit on (F)
    parameter real crev_off = 0;
    parameter real gin_on   = 52.5e-9;                 // input conductance of a unit on at fref (S)
    parameter real gin_off  = 51.2e-9;
    parameter real gox_on   = 12.9e-9;                 // output conductance of a unit on at fref above go (S)
    parameter real gox_off  = 0;
    parameter real tau      = 12.5e-12;                // excess delay of G, its phase is -w tau (s)
    parameter real cfwd     = 1.72e-15;                // input-to-output capacitance of the composite (F)
    parameter real vlin     = 0.328    from (0:inf);   // differential input where G has fallen to tanh(1) (V)

    // ------------------------------------------------------------------------------
    // Node loads
    // ------------------------------------------------------------------------------
    // Capacitance per side on each integrating node besides the composites:
    // MIM, detector, routes, and on the biquad outputs the test mux and the
    // output load. The defaults of this file are the fit at tt.

    parameter real ca1      = 2.20e-12  from [0:inf);
    parameter real cb1      = 0.849e-12 from [0:inf);
    parameter real ca2      = 0.138e-12 from [0:inf);
    parameter real cb2      = 4.75e-12  from [0:inf);
    parameter real ga1      = 16.0e-9;                   // load conductance at fref (S)
    parameter real gb1      = 2.0e-9;
    parameter real ga2      = 0.11e-9;
    parameter real gb2      = 71.9e-9;

    // The conductances given at fref grow as f^2: every node capacitance has
    // some series resistance (gate, plate, cascode source). Each node carries
    // half its capacitance directly and half behind one series resistance.
    // With all of it behind the resistance, the excess-phase term of the
    // damping composite left a negative capacitance alone on the node, and
    // transients stalled.
    parameter real fref     = 40e6      from (0:inf);

    // ------------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------------

    parameter real vcm0   = 0.852   from (0:inf);   // output common mode (V)
    parameter real rvcm   = 1e3     from (0:inf);   // source resistance of the vcm pin (ohm)
    parameter real vswing = 0.02    from (0:inf);   // width of the logic threshold (V)
    parameter real idd    = 1.77e-3 from [0:inf);   // supply current (A)
    parameter real rin    = 1e12    from (0:inf);   // input leakage resistance per side (ohm)

    real bit0, bit1, bit2, mux, test;
    real n_on, n_off, g, go, cin, cout, crev, clag, gin, gox, wref;
    real ca1_total, cb1_total, ca2_total, cb2_total;
    real ra1, rb1, ra2, rb2;
    real vin, pad;

    // Forward current of one composite for a differential input v. The odd
    // tanh keeps the small-signal G exactly, and the ddt term carries the
    // excess phase and the direct coupling from input to output.
    analog function real forward;
        input v, vd, g, vlin, clag;
        real v, vd, g, vlin, clag;
        forward = g * vlin * tanh(v / vlin) - clag * vd;
    endfunction

    // Series resistance that gives capacitance c the conductance g at w
    analog function real series;
        input g, c, w;
        real g, c, w;
        series = g / (w * w * c * c);
    endfunction

    analog begin

        // code, mux and test pins, smooth thresholds at half supply
        bit0 = 0.5 * (1 + tanh((V(code0, vss) - 0.5 * V(vdd, vss)) / vswing));
        bit1 = 0.5 * (1 + tanh((V(code1, vss) - 0.5 * V(vdd, vss)) / vswing));
        bit2 = 0.5 * (1 + tanh((V(code2, vss) - 0.5 * V(vdd, vss)) / vswing));
        mux  = 0.5 * (1 + tanh((V(mux_sel, vss) - 0.5 * V(vdd, vss)) / vswing));
        test = 0.5 * (1 + tanh((V(test_en, vss) - 0.5 * V(vdd, vss)) / vswing));

        // one composite at this code
        n_on  = nfix + n1 * bit0 + n2 * bit1 + n4 * bit2;
        n_off = nfix + n1 + n2 + n4 - n_on;
        g     = n_on * gu;
        go    = n_on * gon + n_off * goff;
        cin   = n_on * cin_on + n_off * cin_off;
        cout  = n_on * cout_on + n_off * cout_off;
        crev  = n_on * crev_on + n_off * crev_off;
        gin   = n_on * gin_on + n_off * gin_off;
        gox   = n_on * gox_on + n_off * gox_off;
        clag  = g * tau - cfwd;

        // Node A carries the outputs of the input, damping and feedback
        // composites and the inputs of the damping and forward composites.
        // Node B carries the forward output, the feedback input and, in the
        // first section, the next section's input.
        wref      = 2 * `M_PI * fref;
        ca1_total = ca1 + 3 * cout + 2 * cin;
        cb1_total = cb1 + cout + 2 * cin;
        ca2_total = ca2 + 3 * cout + 2 * cin;
        cb2_total = cb2 + cout + cin;
        ra1 = series(ga1 + 3 * gox + 2 * gin, 0.5 * ca1_total, wref);
        rb1 = series(gb1 + gox + 2 * gin, 0.5 * cb1_total, wref);
        ra2 = series(ga2 + 3 * gox + 2 * gin, 0.5 * ca2_total, wref);
        rb2 = series(gb2 + gox + gin, 0.5 * cb2_total, wref);

        vin = V(inp, inn);

        // node capacitances
        V(a1, a1c) <+ ra1 * I(a1, a1c);
        V(b1, b1c) <+ rb1 * I(b1, b1c);
        V(a2, a2c) <+ ra2 * I(a2, a2c);
        V(b2, b2c) <+ rb2 * I(b2, b2c);
        I(a1)  <+ 0.5 * ca1_total * ddt(V(a1));
        I(b1)  <+ 0.5 * cb1_total * ddt(V(b1));
        I(a2)  <+ 0.5 * ca2_total * ddt(V(a2));
        I(b2)  <+ 0.5 * cb2_total * ddt(V(b2));
        I(a1c) <+ 0.5 * ca1_total * ddt(V(a1c));
        I(b1c) <+ 0.5 * cb1_total * ddt(V(b1c));
        I(a2c) <+ 0.5 * ca2_total * ddt(V(a2c));
        I(b2c) <+ 0.5 * cb2_total * ddt(V(b2c));

        // biquad 1: s Ca vA = G (vin - vB - vA), s Cb vB = G vA
        I(a1) <+ 3 * go * V(a1)
                 - forward(vin, ddt(vin), g, vlin, clag)
                 + forward(V(a1), ddt(V(a1)), g, vlin, clag)
                 + forward(V(b1), ddt(V(b1)), g, vlin, clag)
                 + crev * ddt(V(a1)) - crev * ddt(V(b1));
        I(b1) <+ go * V(b1)
                 - forward(V(a1), ddt(V(a1)), g, vlin, clag)
                 + crev * ddt(V(a1)) - crev * ddt(V(a2));

        // biquad 2, the same on the output of biquad 1
        I(a2) <+ 3 * go * V(a2)
                 - forward(V(b1), ddt(V(b1)), g, vlin, clag)
                 + forward(V(a2), ddt(V(a2)), g, vlin, clag)
                 + forward(V(b2), ddt(V(b2)), g, vlin, clag)
                 + crev * ddt(V(a2)) - crev * ddt(V(b2));
        I(b2) <+ go * V(b2)
                 - forward(V(a2), ddt(V(a2)), g, vlin, clag)
                 + crev * ddt(V(a2));

        // input composite of biquad 1 seen from the pins
        I(inp, vss) <+ cin * ddt(V(inp, vss)) - 0.5 * crev * ddt(V(a1)) + V(inp, vss) / rin;
        I(inn, vss) <+ cin * ddt(V(inn, vss)) + 0.5 * crev * ddt(V(a1)) + V(inn, vss) / rin;

        // outputs about the filter's own common mode
        V(outp, vss) <+ vcm0 + 0.5 * V(b2);
        V(outn, vss) <+ vcm0 - 0.5 * V(b2);
        I(vcm, vss)  <+ (V(vcm, vss) - vcm0) / rvcm;

        // test path: either biquad's output on the pads, about ground
        pad = (1 - mux) * V(b1) + mux * V(b2);
        V(padp, vss) <+ 0.5 * test * pad;
        V(padn, vss) <+ -0.5 * test * pad;

        // supply
        I(vdd, vss) <+ idd;
    end

endmodule
