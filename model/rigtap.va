// Rigtap behavioural model: 5-bit resistor-string DAC with 4-bit span trim.
//
// Continuous time only (OpenVAF: no cross, timer, transition, idtmod, absdelay, no events),
// so the code-to-output delay, the slew limit and the settling are each written as ddt().
//
//   Vtarget = vref + voff + (k - 15.5) S / 31,   S = s0 + t ds
//   k, t   : the integers on code4..code0 and trim3..trim0, each pin compared with vdd/2
//   delay  : each code pin through a first-order filter of time constant tdel/ln 2 ahead of
//            its comparison, so that a fast edge crosses vdd/2 tdel later (bit drivers, tree)
//   v      : dv/dt = min(max((Vtarget - v)/tau, -sr_fall), sr_rise)  (output buffer)
//   out    : driven from v
//
// The parameters are set at each corner by the model bench (rigtap/model.py) from block
// benches of the transistor circuit: tau from the output buffer's small-step settling
// envelope, not from its bandwidth (design review, R2); the slew rates from its full-scale
// steps; tdel from the core; voff, s0 and ds from DC points of the whole circuit.

`include "disciplines.vams"

module rigtap(vdd, vss, vref, code0, code1, code2, code3, code4, trim0, trim1, trim2, trim3, out);
    inout vdd, vss, vref, code0, code1, code2, code3, code4, trim0, trim1, trim2, trim3, out;
    electrical vdd, vss, vref, code0, code1, code2, code3, code4, trim0, trim1, trim2, trim3, out;
    electrical c0, c1, c2, c3, c4;   // code pins after the driver and tree delay
    electrical v;                    // the output buffer's state

    // defaults: the model bench at tt (signoff sim signoff/rigtap.toml model --corner tt:
    // schematic blocks, extracted core); signoff's runs set every corner's own
    parameter real voff = 0.32e-3 from [-0.1:0.1];     // V, output offset at mid-scale
    parameter real s0 = 0.3296 from (0:inf);           // V, span at trim 0
    parameter real ds = 9.283e-3 from [0:inf);         // V, span added by each trim step
    parameter real tau = 2.74e-9 from (0:inf);         // s, small-step settling envelope
    parameter real sr_rise = 29.1e6 from (0:inf);      // V/s, rising slew rate
    parameter real sr_fall = 21.0e6 from (0:inf);      // V/s, falling slew rate
    parameter real tdel = 0.71e-9 from (0:inf);        // s, code pin edge to dacin
    parameter real vwidth = 0.01 from (0:inf);         // V, width of the pins' comparison
    // conductance that scales the internal equations: 1 mS keeps their currents far above
    // the simulator's current tolerance
    parameter real gnorm = 1e-3 from (0:inf);

    real half, tf, k, t, span, vtarget, slope;

    analog begin
        half = V(vdd, vss) / 2;
        tf = tdel / ln(2);

        // first-order delay of each code pin, tf dV(cN)/dt = V(codeN) - V(cN); the pins see no load
        I(c0, vss) <+ gnorm * (V(c0, vss) - V(code0, vss)) + ddt(gnorm * tf * V(c0, vss));
        I(c1, vss) <+ gnorm * (V(c1, vss) - V(code1, vss)) + ddt(gnorm * tf * V(c1, vss));
        I(c2, vss) <+ gnorm * (V(c2, vss) - V(code2, vss)) + ddt(gnorm * tf * V(c2, vss));
        I(c3, vss) <+ gnorm * (V(c3, vss) - V(code3, vss)) + ddt(gnorm * tf * V(c3, vss));
        I(c4, vss) <+ gnorm * (V(c4, vss) - V(code4, vss)) + ddt(gnorm * tf * V(c4, vss));

        // the integers from the pins, each pin through a smooth and narrow comparison
        k = 0.5 * (1 + tanh((V(c0, vss) - half) / vwidth))
          + 1.0 * (1 + tanh((V(c1, vss) - half) / vwidth))
          + 2.0 * (1 + tanh((V(c2, vss) - half) / vwidth))
          + 4.0 * (1 + tanh((V(c3, vss) - half) / vwidth))
          + 8.0 * (1 + tanh((V(c4, vss) - half) / vwidth));
        t = 0.5 * (1 + tanh((V(trim0, vss) - half) / vwidth))
          + 1.0 * (1 + tanh((V(trim1, vss) - half) / vwidth))
          + 2.0 * (1 + tanh((V(trim2, vss) - half) / vwidth))
          + 4.0 * (1 + tanh((V(trim3, vss) - half) / vwidth));

        span = s0 + t * ds;
        vtarget = V(vref, vss) + voff + (k - 15.5) * span / 31;

        // one pole, slew-limited in each direction: dv/dt = slope
        slope = min(max((vtarget - V(v, vss)) / tau, -sr_fall), sr_rise);
        I(v, vss) <+ ddt(gnorm * tau * V(v, vss)) - gnorm * tau * slope;

        V(out, vss) <+ V(v, vss);
    end
endmodule
