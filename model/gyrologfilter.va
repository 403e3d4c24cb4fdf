// ----------------------------------------------------------------------------
// gyrologfilter.va    class-AB log-domain filter as state equations
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module gyrologfilter(vdd, vss, en, inp, inn, outp, outn);
    inout vdd, vss, en, inp, inn, outp, outn;
    electrical vdd, vss, en, inp, inn, outp, outn;

    // A state node holds its half in amperes, as (x - iq) / 100 uA, so that
    // the operating point search starts at rest.
    electrical x1p, x1n, x2p, x2n, wake;

    // --------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------

    parameter real fc       = 48.75e6  from (0:inf);   // natural frequency, Hz
    parameter real q        = 0.7071   from (0:inf);
    parameter real a3       = 0.0;                     // cubic term, 1/A^2
    parameter real rin      = 2.5e3    from (0:inf);   // V-to-I, differential
    parameter real knee     = 240e-6   from (0:inf);   // class-A limit of u
    parameter real iq       = 40e-6    from (0:inf);
    parameter real i0       = 40e-6    from (0:inf);
    parameter real c1       = 2 - `M_SQRT2;            // cross copies
    parameter real c2       = 1.0;
    parameter real hold     = 0.0;                     // hold injectors
    parameter real gain     = 1.0;                     // output copies
    parameter real ibias    = 0.0;                     // output bias per side
    parameter real isupply  = 2.3e-3   from [0:inf);
    parameter real tau_wake = 20e-9    from (0:inf);

    real scale, tau, damping;
    real enable, awake, current0, quiescent;
    real u, ratio, r2, r4, r8, limited, drive, common, up, un;
    real a1p, a1n, a2p, a2n, hold1, hold2, asleep;

    analog begin
        scale   = 100e-6;
        tau     = 1 / (2 * `M_PI * fc);
        damping = 1 / q;

        // wake-up state
        enable = min(max(V(en, vss) / max(V(vdd, vss), 1e-3), 0.0), 1.0);
        I(wake) <+ tau_wake * ddt(V(wake)) - (enable - V(wake));
        awake     = V(wake);
        current0  = i0 * awake;
        quiescent = iq * awake;

        // input through the knee and the cubic term
        u       = V(inp, inn) / rin;
        ratio   = u / knee;
        r2      = ratio * ratio;
        r4      = r2 * r2;
        r8      = r4 * r4;
        limited = u / pow(1 + r8 * r8, 1.0 / 16);
        drive   = limited + a3 * limited * limited * limited;

        // geometric-mean split
        // The 1 nA floor keeps the split differentiable in sleep.
        common = sqrt(quiescent * quiescent + 1e-18 + drive * drive / 4);
        up   = common + drive / 2;
        un   = common - drive / 2;

        // halves
        a1p = iq + scale * V(x1p);
        a1n = iq + scale * V(x1n);
        a2p = iq + scale * V(x2p);
        a2n = iq + scale * V(x2n);

        // Every rate is tau dx/dt of the awake filter. The chains and sinks
        // scale with the wake state, and the sleep switches empty the halves.
        hold1 = hold * (quiescent * quiescent - a1p * a1n) / i0 - c1 * a1p * a1n / i0;
        hold2 = hold * (quiescent * quiescent - a2p * a2n) / i0 - c2 * a2p * a2n / i0;
        asleep = 1 - awake;

        // state equations
        I(x1p) <+ tau * scale * ddt(V(x1p)) - (awake * (up + a2n - damping * a1p) + hold1 - asleep * a1p);
        I(x1n) <+ tau * scale * ddt(V(x1n)) - (awake * (un + a2p - damping * a1n) + hold1 - asleep * a1n);
        I(x2p) <+ tau * scale * ddt(V(x2p)) - (awake * a1p + hold2 - asleep * a2p);
        I(x2n) <+ tau * scale * ddt(V(x2n)) - (awake * a1n + hold2 - asleep * a2n);

        // output copies and supply
        I(outp, vss) <+ gain * a2n + ibias * awake;
        I(outn, vss) <+ gain * a2p + ibias * awake;
        I(vdd, vss)  <+ isupply * awake;
    end
endmodule
