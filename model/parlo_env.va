// Envelope model of Parlo at 2.44 GHz: gain against bank code and output level, compression,
// detector and comparator.

`include "constants.vams"
`include "disciplines.vams"

module parlo_env(ain, b0, b1, b2, b3, sl0, sl1, sl2, sl3, sl4, sl5, sl6, rst, sa, sb, cclk,
                 aout, tamp, va, vb, cmp, s11, s22, vss);
    input ain, b0, b1, b2, b3, sl0, sl1, sl2, sl3, sl4, sl5, sl6, rst, sa, sb, cclk;
    output aout, tamp, va, vb, cmp, s11, s22;
    inout vss;
    electrical ain, b0, b1, b2, b3, sl0, sl1, sl2, sl3, sl4, sl5, sl6, rst, sa, sb, cclk;
    electrical aout, tamp, va, vb, cmp, s11, s22, vss;
    electrical env, det;

    // SUPPLY
    parameter real vdd = 1.2 from (0:inf);            // V, logic high

    // GAIN AGAINST CODE
    parameter real g0 = 6.3 from (0:inf);             // V/V, |S21| tuned, no switch loss
    parameter real q0 = 3.0;                          // 1, loaded Q of the tank
    parameter real c0 = 2.3e-12 from (0:inf);         // F, tank capacitance tuned to the carrier
    parameter real cfix = 1.6e-12;                    // F, tank capacitance at code 0
    parameter real cb0 = 0.108e-12;                   // F, bit 0
    parameter real cb1 = 0.216e-12;                   // F, bit 1
    parameter real cb2 = 0.432e-12;                   // F, bit 2
    parameter real cb3 = 0.864e-12;                   // F, bit 3
    parameter real gsw = 0.006;                       // 1, switch loss per code, of the tank's total

    // COMPRESSION AND TANK
    parameter real asat = 0.85 from (0:inf);          // V, Rapp saturation amplitude at RFOUT
    parameter real prapp = 1.5 from (0:inf);          // 1, Rapp smoothness
    parameter real ktank = 1.5;                       // V/V, T amplitude per RFOUT amplitude
    parameter real tauenv = 0.4e-9 from (0:inf);      // s, envelope time constant

    // OUTPUT LEVEL, GAIN RELATIVE TO LEVEL 7
    parameter real gl0 = -14.0;                       // dB, level 0
    parameter real gl1 = -12.0;                       // dB, level 1
    parameter real gl2 = -10.0;                       // dB, level 2
    parameter real gl3 = -8.0;                        // dB, level 3
    parameter real gl4 = -6.0;                        // dB, level 4
    parameter real gl5 = -4.0;                        // dB, level 5
    parameter real gl6 = -2.0;                        // dB, level 6

    // DETECTOR
    parameter real vdet0 = 0.12;                      // V, held level with no signal
    parameter real kdet = 0.28;                       // V/V, held level per volt at T
    parameter real kdet2 = 0.05;                      // 1/V, curvature
    parameter real taudet = 10e-9 from (0:inf);       // s, settling with reset released
    parameter real vrst = 0.1;                        // V, level held by the reset
    parameter real taurst = 2e-9 from (0:inf);        // s, reset time constant

    // SAMPLING AND COMPARATOR
    parameter real csamp = 1e-12 from (0:inf);        // F, sampling capacitor
    parameter real ron = 3e3 from (0:inf);            // ohm, switch on
    parameter real roff = 1e9 from (0:inf);           // ohm, switch off
    parameter real voff = 0.0;                        // V, offset at VB - VA
    parameter real vwidth = 0.5e-3 from (0:inf);      // V, width of the decision

    // MATCH
    parameter real s11a = -13.0;                      // dB, S11 at code 0
    parameter real s11b = 0.0;                        // dB, S11 per code
    parameter real r22 = 0.75;                        // 1, tank loss over transformed load
    parameter real q22 = 3.0;                         // 1, Q of the S22 detuning
    parameter real c22 = 2.3e-12 from (0:inf);        // F, capacitance of best S22

    real width, bit0, bit1, bit2, bit3, code, cap, detune, loss, gain;
    real on0, on1, on2, on3, on4, on5, on6, slices, spread, relative, scale;
    real alin, target, a, level, reset, on_a, on_b, x;

    analog function real rise;                        // smooth step from 0 to 1 at x = 0
        input x;
        real x;
        rise = 0.5 * (1 + tanh(x));
    endfunction

    analog begin
        // BANK CODE
        width = 0.05 * vdd;
        bit0 = 0.5 * (1 + tanh((V(b0, vss) - vdd / 2) / width));
        bit1 = 0.5 * (1 + tanh((V(b1, vss) - vdd / 2) / width));
        bit2 = 0.5 * (1 + tanh((V(b2, vss) - vdd / 2) / width));
        bit3 = 0.5 * (1 + tanh((V(b3, vss) - vdd / 2) / width));
        code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3;
        cap = cfix + cb0 * bit0 + cb1 * bit1 + cb2 * bit2 + cb3 * bit3;

        // GAIN, TANK ADMITTANCE AT THE CARRIER
        detune = q0 * (cap / c0 - 1);
        loss = 1 + gsw * code;
        gain = g0 / sqrt(loss * loss + detune * detune);

        // OUTPUT LEVEL
        // The level is the number of slices on. Its gain steps at each half level, so a
        // count between two whole levels takes the nearer one's gain.
        on0 = rise((V(sl0, vss) - vdd / 2) / width);
        on1 = rise((V(sl1, vss) - vdd / 2) / width);
        on2 = rise((V(sl2, vss) - vdd / 2) / width);
        on3 = rise((V(sl3, vss) - vdd / 2) / width);
        on4 = rise((V(sl4, vss) - vdd / 2) / width);
        on5 = rise((V(sl5, vss) - vdd / 2) / width);
        on6 = rise((V(sl6, vss) - vdd / 2) / width);
        slices = on0 + on1 + on2 + on3 + on4 + on5 + on6;
        spread = 0.05;
        relative = gl0 + (gl1 - gl0) * rise((slices - 0.5) / spread)
                       + (gl2 - gl1) * rise((slices - 1.5) / spread)
                       + (gl3 - gl2) * rise((slices - 2.5) / spread)
                       + (gl4 - gl3) * rise((slices - 3.5) / spread)
                       + (gl5 - gl4) * rise((slices - 4.5) / spread)
                       + (gl6 - gl5) * rise((slices - 5.5) / spread)
                       - gl6 * rise((slices - 6.5) / spread);
        scale = pow(10, relative / 20);

        // INPUT, 50 OHM
        I(ain, vss) <+ V(ain, vss) / 50;

        // RAPP COMPRESSION, OUTPUT LEVEL AND ENVELOPE LAG
        // The tiny floor keeps the derivative of pow finite at zero input. The level scales
        // the gain and the saturation alike, so each level compresses at the same input.
        // The lag and the detector are written on internal nodes with a 1 S scale.
        alin = gain * V(ain, vss);
        target = scale * alin / pow(1 + pow(alin * alin / (asat * asat) + 1e-30, prapp), 0.5 / prapp);
        I(env, vss) <+ V(env, vss) - target;
        I(env, vss) <+ ddt(tauenv * V(env, vss));
        V(aout, vss) <+ V(env, vss);

        // TANK AMPLITUDE
        // A 1 uV floor smooths |aout| where a two-tone beat crosses zero.
        a = ktank * sqrt(V(env, vss) * V(env, vss) + 1e-12);
        V(tamp, vss) <+ a;

        // DETECTOR, RESET BY RST
        level = vdet0 + kdet * a + kdet2 * a * a;
        reset = 0.5 * (1 + tanh((V(rst, vss) - vdd / 2) / width));
        I(det, vss) <+ ddt(taudet * V(det, vss));
        I(det, vss) <+ (1 - reset) * (V(det, vss) - level);
        I(det, vss) <+ reset * taudet / taurst * (V(det, vss) - vrst);

        // SAMPLING SWITCHES
        on_a = 0.5 * (1 + tanh((V(sa, vss) - vdd / 2) / width));
        on_b = 0.5 * (1 + tanh((V(sb, vss) - vdd / 2) / width));
        I(va, vss) <+ ddt(csamp * V(va, vss));
        I(va, vss) <+ (on_a / ron + (1 - on_a) / roff) * (V(va, vss) - V(det, vss));
        I(vb, vss) <+ ddt(csamp * V(vb, vss));
        I(vb, vss) <+ (on_b / ron + (1 - on_b) / roff) * (V(vb, vss) - V(det, vss));

        // COMPARATOR
        V(cmp, vss) <+ vdd / 2 * (1 + tanh((V(vb, vss) - V(va, vss) - voff) / vwidth));

        // MATCH
        V(s11, vss) <+ s11a + s11b * code;
        x = q22 * (cap / c22 - 1);
        // log is base 10 in Verilog-A. The floor keeps a perfect match finite (-200 dB).
        V(s22, vss) <+ 10 * log((pow(1 - r22, 2) + x * x * pow(1 + r22, 2))
                                / (pow(1 + r22, 2) * (1 + x * x)) + 1e-20);
    end
endmodule
