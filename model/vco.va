// ---------------------------------------------------------------------------
// vco.va  Behavioural ring oscillator with divider and phase states
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module tarvik_vco(out, div, phase, divphase, vprop, vint, vmid, band, ratio, temp,
                  vdd, vss);
    output out, div;
    inout phase, divphase;
    input vprop, vint, vmid, band, ratio, temp, vdd, vss;
    electrical out, div, phase, divphase, vprop, vint, vmid, band, ratio, temp, vdd, vss;

    // ---------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------

    parameter real f0    = 2.09e9  from [0:inf);     // band 0, both inputs at vmid (Hz)
    parameter real fstep = 0.35e9;                    // per band (Hz)
    parameter real kp0   = 1.0e9;                     // proportional gain, band 0 (Hz/V)
    parameter real kp1   = 0.0;                       // its change per band (Hz/V)
    parameter real ki0   = 7.0e9;                     // integral gain, band 0 (Hz/V)
    parameter real ki1   = 0.0;                       // its change per band (Hz/V)
    parameter real tc0   = 0.0;                       // temperature slope, band 0 (Hz/C)
    parameter real tc1   = 0.0;                       // its change per band (Hz/C)
    parameter real tnom  = 25.0;                      // temperature of f0 (C)
    parameter real fmin  = 0.1e9   from (0:inf);      // floor on the frequency (Hz)
    parameter real fnom  = 0.0     from [0:inf);      // ramp left out of phase (Hz)
    parameter real fdnom = 0.0     from [0:inf);      // ramp left out of divphase (Hz)
    parameter real gain  = 10.0    from (0:inf);      // edge sharpness of both clocks

    // The phase states are in cycles. Their capacitance only scales the
    // equation, and it is large so that the charge tolerance of the step
    // control stays far below a picosecond of phase.
    localparam real cunit = 1e-9;

    real b, n, kp, ki, f, swing;

    analog begin

        // Band, ratio and gains
        b  = V(band, vss);
        n  = max(V(ratio, vss), 1.0);
        kp = kp0 + kp1 * b;
        ki = ki0 + ki1 * b;

        // Frequency
        f = f0 + fstep * b + (tc0 + tc1 * b) * (V(temp, vss) - tnom)
            + kp * V(vprop, vmid) + ki * V(vint, vmid);
        f = max(f, fmin);

        // Phase states
        I(phase, vss)    <+ cunit * (ddt(V(phase, vss)) - (f - fnom));
        I(divphase, vss) <+ cunit * (ddt(V(divphase, vss)) - (f / n - fdnom));

        // Clocks, rising where the total phase is a whole number
        swing = V(vdd, vss);
        V(out, vss) <+ 0.5 * swing * (1.0 + tanh(gain * sin(`M_TWO_PI * (fnom * $abstime
                       + V(phase, vss)))));
        V(div, vss) <+ 0.5 * swing * (1.0 + tanh(gain * sin(`M_TWO_PI * (fdnom * $abstime
                       + V(divphase, vss)))));
    end
endmodule
