// tahr-gain behavioural model

`include "constants.vams"
`include "disciplines.vams"

// bank section: bottom plate switched between the input and vcm, top plate on the gate
`define section(pin, bottom, gate, enable, units) \
    I(pin, bottom) <+ (enable) * (units) / ron * V(pin, bottom); \
    I(vcm, bottom) <+ (1 - (enable)) * (units) / ron * V(vcm, bottom); \
    I(bottom, gate) <+ (units) * cu * ddt(V(bottom, gate));

// gp and gn are the QFG gates, ports so that a deck can probe or preset them
module tahr_gain(inp, inn, outp, outn, vcm, ibias, g1, g0, rst, vdd, vss, gp, gn);
    inout inp, inn, outp, outn, vcm, ibias, g1, g0, rst, vdd, vss, gp, gn;
    electrical inp, inn, outp, outn, vcm, ibias, g1, g0, rst, vdd, vss, gp, gn;
    electrical x, y;
    electrical bp0, bp1, bp2, bp3, bn0, bn1, bn2, bn3;

    // capacitor network
    parameter real cu = 1e-12 from (0:inf);             // unit capacitor, F
    parameter real cp = 0.3e-12 from [0:inf);           // gate parasitic to ground, F
    parameter real ron = 2.5e3 from (0:inf);            // switch of a one-unit section, ohm

    // leak stack across each Cf, and the gate's own current
    parameter real isat_gate = 7e-12 from (0:inf);      // gate-side saturation current, gate at vcm, A
    parameter real vslope_gate = 0.026 from (0:inf);    // gate-side current: gate rise per e-fold, V
    parameter real isat_out = 7e-12 from (0:inf);       // output-side saturation current, A
    parameter real vtrans = 0.026 from (0:inf);         // transition voltage of the stack, V
    parameter real slope_gate = 0 from [-0.3:0.5];      // gate-side saturation current's rise past vsat, 1/V
    parameter real slope_out = 0 from [-0.3:0.5];       // output-side likewise, 1/V
    parameter real vsat = 0.3 from (0:inf);             // |g - o| where isat_gate and isat_out hold, V
    parameter real ig = 0 from (-inf:inf);              // DC current out of each gate at vcm, A
    parameter real gig = 0 from (-inf:inf);             // its rise with both gates above vcm, S
    parameter real gdm = 0 from (-inf:inf);             // its rise with one gate above their mean, S

    // OTA
    parameter real a0 = 1500 from (1:inf);              // open-loop DC gain, V/V
    parameter real gbw = 15e6 from (0:inf);             // gain-bandwidth, Hz
    parameter real fp2 = 20e6 from (0:inf);             // second pole, Hz
    parameter real sr = 10e6 from (0:inf);              // differential slew rate, V/s
    parameter real vos = 0 from (-inf:inf);             // input offset, V
    parameter real vocm = 0 from (-inf:inf);            // output common mode against vcm, gates at vcm, V
    parameter real acm = 0 from (-1:1);                 // its rise per volt of gate common mode, V/V
    parameter real headroom_high = 0.12 from [0:inf);   // output swing limit below vdd, V
    parameter real headroom_low = 0.12 from [0:inf);    // output swing limit above vss, V
    parameter real vsoft = 0.02 from (0:inf);           // rounding of the swing limit, V
    parameter real rout = 1 from (0:inf);               // output resistance, ohm

    // pins
    parameter real vlogic = 0.02 from (0:inf);          // width of the g1, g0 threshold, V
    parameter real rbias = 50e3 from (0:inf);           // ibias pin to vss, ohm

    // normalising capacitance of the OTA's state equations, F
    localparam real cn = 1e-12;

    // bound of the OTA state: rate against gbw, margin beyond the widest output
    localparam real bound_rate = 10;
    localparam real bound_margin = 0.1;

    real b1, b0, en1, en2, en3;
    real vslew, wp1, wp2, vd, vhigh, vlow, vop, von, xmax;
    real up, un, wp, wn, rp, rn, vocm_gates;

    // bound of the stack's exponents, beyond any level the rails allow
    localparam real expmax = 80;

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

    // leak stack current from g to o
    // Two saturating pairs in series. Toward o the gate-side pair limits it at
    // isg = isat_gate e^w, w = (g - vcm) / vslope_gate, which grows as the gate rises against
    // vcm; toward g the output-side pair limits it at isat_out. With u = (g - o) / (2 vtrans),
    // t = tanh(u), the series form of two weak-inversion pairs is
    //   i = 2 t / ((1 + t) / isg + (1 - t) / isat_out)
    // from -isat_out to +isg, with a slope at zero of isg isat_out / ((isg + isat_out) vtrans).
    // It is evaluated as
    //   i = t / (1 / (isat_gate (e^w + e^r)) + 1 / (isat_out (1 + e^(2u)))),  r = (o - vcm) / vtrans
    // which is the same where vslope_gate equals vtrans, as in weak inversion, and stays finite
    // and monotonic in g when the gate is far below vcm.
    // Each saturation current rises linearly with |g - o|, by slope_gate or slope_out per volt
    // from vsat: the pairs' drain-induced rise, which holds the offset gain at full scale.
    analog function real stack;
        input t, gate_terms, out_terms, is_gate, is_out;
        real t, gate_terms, out_terms, is_gate, is_out;
        begin
            stack = t / (1 / (is_gate * gate_terms) + 1 / (is_out * out_terms));
        end
    endfunction

    // e^x with x held within +/- expmax
    // OpenVAF's limexp settled operating points up to 10 % off exp on the stack's currents.
    analog function real boundexp;
        input x, bound;
        real x, bound;
        begin
            boundexp = exp(clamp(x, -bound, bound, 1));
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

        // feedback unit and leak stack, gate to the opposite output
        up = V(gp, outn) / (2 * vtrans);
        un = V(gn, outp) / (2 * vtrans);
        wp = V(gp, vcm) / vslope_gate;
        wn = V(gn, vcm) / vslope_gate;
        rp = V(outn, vcm) / vtrans;
        rn = V(outp, vcm) / vtrans;
        I(gp, outn) <+ cu * ddt(V(gp, outn))
            + stack(tanh(up), boundexp(wp, expmax) + boundexp(rp, expmax), 1 + boundexp(2 * up, expmax),
                    isat_gate * (1 + slope_gate * (V(gp, outn) - vsat)),
                    isat_out * (1 + slope_out * (V(outn, gp) - vsat)));
        I(gn, outp) <+ cu * ddt(V(gn, outp))
            + stack(tanh(un), boundexp(wn, expmax) + boundexp(rn, expmax), 1 + boundexp(2 * un, expmax),
                    isat_gate * (1 + slope_gate * (V(gn, outp) - vsat)),
                    isat_out * (1 + slope_out * (V(outp, gn) - vsat)));

        // gate parasitics and gate current
        // linear in the gates' common mode and difference
        // The input pair's share moves with the common mode only: the loop balances the
        // pair, so a difference of the gates is the pair's offset, not a gate-source step.
        I(gp, vss) <+ cp * ddt(V(gp, vss)) + ig + gig * (0.5 * (V(gp) + V(gn)) - V(vcm)) + gdm * 0.5 * V(gp, gn);
        I(gn, vss) <+ cp * ddt(V(gn, vss)) + ig + gig * (0.5 * (V(gp) + V(gn)) - V(vcm)) + gdm * 0.5 * V(gn, gp);

        // swing limits
        vhigh = V(vdd) - headroom_high;
        vlow = V(vss) + headroom_low;

        // OTA first stage: tanh-limited transconductor into its integrator
        // dV(x)/dt = sr tanh(vd / vslew) - wp1 V(x): small-signal gain a0, gain-bandwidth
        // product gbw, and V(x) never moves faster than sr.
        // Beyond +/- xmax, just past the widest differential output, a restoring rate of
        // bound_rate times 2 pi gbw holds V(x) within about vslew / bound_rate of it, so an
        // overload cannot wind it up (a0 vslew, about 150 V, otherwise).
        vslew = sr / (`M_TWO_PI * gbw);
        wp1 = `M_TWO_PI * gbw / a0;
        vd = V(gp, gn) + vos;
        xmax = 2 * max(vhigh - V(vcm), V(vcm) - vlow) + bound_margin;
        I(x) <+ cn * (ddt(V(x)) + wp1 * V(x) - sr * tanh(vd / vslew)
            + bound_rate * `M_TWO_PI * gbw * (V(x) - clamp(V(x), -xmax, xmax, vsoft)));

        // OTA second pole
        wp2 = `M_TWO_PI * fp2;
        I(y) <+ cn * (ddt(V(y)) - wp2 * (V(x) - V(y)));

        // outputs about vcm within the swing limits, with the CMFB's error
        // The gates follow the output common mode through the stacks, nearly twice as far,
        // so a millivolt here is two in the gate shift under signal.
        vocm_gates = vocm + acm * (0.5 * (V(gp) + V(gn)) - V(vcm));
        vop = clamp(V(vcm) + vocm_gates + 0.5 * V(y), vlow, vhigh, vsoft);
        von = clamp(V(vcm) + vocm_gates - 0.5 * V(y), vlow, vhigh, vsoft);
        I(outp) <+ (V(outp) - vop) / rout;
        I(outn) <+ (V(outn) - von) / rout;

        // inert pins: ibias loaded so its source has a path, rst unused
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
