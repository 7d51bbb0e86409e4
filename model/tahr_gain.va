// tahr-gain behavioural model

`include "constants.vams"
`include "disciplines.vams"

// bank section: bottom plate switched between the input and vcm, top plate on the gate
`define section(pin, bottom, gate, enable, units) \
    I(pin, bottom) <+ (enable) * (units) / ron * V(pin, bottom); \
    I(vcm, bottom) <+ (1 - (enable)) * (units) / ron * V(vcm, bottom); \
    I(bottom, gate) <+ (units) * cu * ddt(V(bottom, gate));

module tahr_gain(inp, inn, outp, outn, vcm, ibias, g1, g0, rst, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, g1, g0, rst, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, g1, g0, rst, vdd, vss;
    electrical gp, gn, x, y;
    electrical bp0, bp1, bp2, bp3, bn0, bn1, bn2, bn3;

    // capacitor network
    parameter real cu = 1e-12 from (0:inf);             // unit capacitor, F
    parameter real cp = 0.3e-12 from [0:inf);           // gate parasitic to ground, F
    parameter real ron = 2.5e3 from (0:inf);            // switch of a one-unit section, ohm
    parameter real gleak = 1e-10 from [0:inf);          // leak stack across each Cf, S

    // OTA
    parameter real a0 = 1500 from (1:inf);              // open-loop DC gain, V/V
    parameter real gbw = 15e6 from (0:inf);             // gain-bandwidth, Hz
    parameter real fp2 = 20e6 from (0:inf);             // second pole, Hz
    parameter real sr = 10e6 from (0:inf);              // differential slew rate, V/s
    parameter real vos = 0 from (-inf:inf);             // input offset, V
    parameter real headroom_high = 0.12 from [0:inf);   // output swing limit below vdd, V
    parameter real headroom_low = 0.12 from [0:inf);    // output swing limit above vss, V
    parameter real vsoft = 0.02 from (0:inf);           // rounding of the swing limit, V
    parameter real rout = 1 from (0:inf);               // output resistance, ohm

    // pins
    parameter real vlogic = 0.02 from (0:inf);          // width of the g1, g0 threshold, V
    parameter real rbias = 50e3 from (0:inf);           // ibias pin to vss, ohm

    // normalising capacitance of the OTA's state equations, F
    localparam real cn = 1e-12;

    real b1, b0, en1, en2, en3;
    real vslew, wp1, wp2, vd, vhigh, vlow, vop, von;

    // softplus, overflow-safe
    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 0)
                softplus = u + ln(1 + exp(-u));
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    // v held between low and high with corners of width soft
    analog function real clamp;
        input v, low, high, soft;
        real v, low, high, soft;
        begin
            clamp = v - soft * softplus((v - high) / soft) + soft * softplus((low - v) / soft);
        end
    endfunction

    analog begin
        // gain code from the pins as smooth levels
        // The pins rather than a parameter, so the model drops into the transistor fixtures
        // unchanged and a code change during a transient moves charge as the bank does.
        b1 = 0.5 * (1 + tanh((V(g1, vss) - 0.5 * V(vdd, vss)) / vlogic));
        b0 = 0.5 * (1 + tanh((V(g0, vss) - 0.5 * V(vdd, vss)) / vlogic));
        en1 = b1 + b0 - b1 * b0;
        en2 = b1;
        en3 = b1 * b0;

        // input banks: sections of 1, 1, 2 and 4 units, each with its switch sized to its units
        // The model has no reset, so section 0 stays on the input.
        `section(inp, bp0, gp, 1, 1)
        `section(inp, bp1, gp, en1, 1)
        `section(inp, bp2, gp, en2, 2)
        `section(inp, bp3, gp, en3, 4)
        `section(inn, bn0, gn, 1, 1)
        `section(inn, bn1, gn, en1, 1)
        `section(inn, bn2, gn, en2, 2)
        `section(inn, bn3, gn, en3, 4)

        // feedback unit and leak, gate to the opposite output
        I(gp, outn) <+ cu * ddt(V(gp, outn)) + gleak * V(gp, outn);
        I(gn, outp) <+ cu * ddt(V(gn, outp)) + gleak * V(gn, outp);

        // gate parasitics
        I(gp, vss) <+ cp * ddt(V(gp, vss));
        I(gn, vss) <+ cp * ddt(V(gn, vss));

        // OTA first stage: tanh-limited transconductor into its integrator
        // dV(x)/dt = sr tanh(vd / vslew) - wp1 V(x): small-signal gain a0, gain-bandwidth
        // product gbw, and V(x) never moves faster than sr.
        vslew = sr / (`M_TWO_PI * gbw);
        wp1 = `M_TWO_PI * gbw / a0;
        vd = V(gp, gn) + vos;
        I(x) <+ cn * (ddt(V(x)) + wp1 * V(x) - sr * tanh(vd / vslew));

        // OTA second pole
        wp2 = `M_TWO_PI * fp2;
        I(y) <+ cn * (ddt(V(y)) - wp2 * (V(x) - V(y)));

        // outputs about vcm within the swing limits
        vhigh = V(vdd) - headroom_high;
        vlow = V(vss) + headroom_low;
        vop = clamp(V(vcm) + 0.5 * V(y), vlow, vhigh, vsoft);
        von = clamp(V(vcm) - 0.5 * V(y), vlow, vhigh, vsoft);
        I(outp) <+ (V(outp) - vop) / rout;
        I(outn) <+ (V(outn) - von) / rout;

        // inert pins: ibias loaded so its source has a path, rst unused
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
