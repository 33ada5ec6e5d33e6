// ---------------------------------------------------------------------------
// ring.va  Behavioural ring and dividers, divided clock only
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module tarvik_ring(div, divphase, vprop, vint, vmid, band0, band1, band2, band3,
                   ratio0, ratio1, temp, vdd, vss);
    output div;
    inout divphase;
    input vprop, vint, vmid, band0, band1, band2, band3, ratio0, ratio1, temp, vdd, vss;
    electrical div, divphase, vprop, vint, vmid, band0, band1, band2, band3, ratio0, ratio1,
               temp, vdd, vss;

    // ---------------------------------------------------------------------
    // Band curves at the fitting temperature, f = a0 + a1 x + a2 x^2 + a3 x^3
    // ---------------------------------------------------------------------

    parameter real a0_0  = 1.70e9, a1_0  = 7.0e9, a2_0  = 0.0, a3_0  = 0.0;
    parameter real a0_1  = 2.05e9, a1_1  = 7.0e9, a2_1  = 0.0, a3_1  = 0.0;
    parameter real a0_2  = 2.40e9, a1_2  = 7.0e9, a2_2  = 0.0, a3_2  = 0.0;
    parameter real a0_3  = 2.75e9, a1_3  = 7.0e9, a2_3  = 0.0, a3_3  = 0.0;
    parameter real a0_4  = 3.10e9, a1_4  = 7.0e9, a2_4  = 0.0, a3_4  = 0.0;
    parameter real a0_5  = 3.45e9, a1_5  = 7.0e9, a2_5  = 0.0, a3_5  = 0.0;
    parameter real a0_6  = 3.80e9, a1_6  = 7.0e9, a2_6  = 0.0, a3_6  = 0.0;
    parameter real a0_7  = 4.15e9, a1_7  = 7.0e9, a2_7  = 0.0, a3_7  = 0.0;
    parameter real a0_8  = 4.50e9, a1_8  = 7.0e9, a2_8  = 0.0, a3_8  = 0.0;
    parameter real a0_9  = 4.85e9, a1_9  = 7.0e9, a2_9  = 0.0, a3_9  = 0.0;
    parameter real a0_10 = 5.20e9, a1_10 = 7.0e9, a2_10 = 0.0, a3_10 = 0.0;
    parameter real a0_11 = 5.55e9, a1_11 = 7.0e9, a2_11 = 0.0, a3_11 = 0.0;
    parameter real a0_12 = 5.90e9, a1_12 = 7.0e9, a2_12 = 0.0, a3_12 = 0.0;
    parameter real a0_13 = 6.25e9, a1_13 = 7.0e9, a2_13 = 0.0, a3_13 = 0.0;
    parameter real a0_14 = 6.60e9, a1_14 = 7.0e9, a2_14 = 0.0, a3_14 = 0.0;
    parameter real a0_15 = 6.95e9, a1_15 = 7.0e9, a2_15 = 0.0, a3_15 = 0.0;

    // ---------------------------------------------------------------------
    // Proportional gain at the four output frequencies (Hz/V)
    // ---------------------------------------------------------------------

    parameter real fref  = 312.5e6 from (0:inf);     // reference (Hz)
    parameter real kp8   = 1.0e9;
    parameter real kp10  = 1.0e9;
    parameter real kp12  = 1.0e9;
    parameter real kp16  = 1.0e9;

    // ---------------------------------------------------------------------
    // Temperature: relative slope (1/C), quadratic in x, at 8 and 16 fref
    // ---------------------------------------------------------------------

    parameter real tfit     = 25.0;                   // temperature of the curves (C)
    parameter real cold8_0  = 0.0, cold8_1  = 0.0, cold8_2  = 0.0;
    parameter real cold16_0 = 0.0, cold16_1 = 0.0, cold16_2 = 0.0;
    parameter real hot8_0   = 0.0, hot8_1   = 0.0, hot8_2   = 0.0;
    parameter real hot16_0  = 0.0, hot16_1  = 0.0, hot16_2  = 0.0;

    // ---------------------------------------------------------------------
    // Divided clock
    // ---------------------------------------------------------------------

    parameter real high8   = 0.75  from (0:1);        // high share of the period
    parameter real high10  = 0.80  from (0:1);
    parameter real high12  = 0.8333 from (0:1);
    parameter real high16  = 0.875 from (0:1);
    parameter real fdnom   = 312.5e6 from [0:inf);    // ramp left out of divphase (Hz)
    parameter real tedge   = 1e-12 from (0:inf);      // 0 to vdd edge time (s)
    parameter real tfall   = 0 from [0:inf);          // vdd to 0 edge time (s), tedge when 0
    parameter real maxstep = 100e-12 from (0:inf);    // longest step between edges (s)
    parameter integer land = 0 from [0:1];            // 1: steps land just past each edge
    parameter real tref0   = -1;                      // first reference rise (s), none if < 0
    parameter real fmin    = 0.1e9 from (0:inf);      // floor on the frequency (Hz)

    // The divided phase is in cycles. Its capacitance only scales the
    // equation, and it is large so that the charge tolerance of the step
    // control stays far below a picosecond of phase.
    localparam real cunit = 1e-9;

    integer band, n;
    real logic, x, a0, a1, a2, a3, fband, kp, share, alpha, cold, hot, f, fdiv;
    real high, total, p, width, drop, rise, next, fall, level, centre, until, bound, since;

    analog begin

        // Band and ratio from the logic levels
        logic = 0.5 * V(vdd, vss);
        band  = (V(band0, vss) > logic) + 2 * (V(band1, vss) > logic)
              + 4 * (V(band2, vss) > logic) + 8 * (V(band3, vss) > logic);
        case ((V(ratio1, vss) > logic) * 2 + (V(ratio0, vss) > logic))
            0: begin n = 8;  high = high8;  end
            1: begin n = 10; high = high10; end
            2: begin n = 12; high = high12; end
            default: begin n = 16; high = high16; end
        endcase

        // Band curve
        case (band)
            0:  begin a0 = a0_0;  a1 = a1_0;  a2 = a2_0;  a3 = a3_0;  end
            1:  begin a0 = a0_1;  a1 = a1_1;  a2 = a2_1;  a3 = a3_1;  end
            2:  begin a0 = a0_2;  a1 = a1_2;  a2 = a2_2;  a3 = a3_2;  end
            3:  begin a0 = a0_3;  a1 = a1_3;  a2 = a2_3;  a3 = a3_3;  end
            4:  begin a0 = a0_4;  a1 = a1_4;  a2 = a2_4;  a3 = a3_4;  end
            5:  begin a0 = a0_5;  a1 = a1_5;  a2 = a2_5;  a3 = a3_5;  end
            6:  begin a0 = a0_6;  a1 = a1_6;  a2 = a2_6;  a3 = a3_6;  end
            7:  begin a0 = a0_7;  a1 = a1_7;  a2 = a2_7;  a3 = a3_7;  end
            8:  begin a0 = a0_8;  a1 = a1_8;  a2 = a2_8;  a3 = a3_8;  end
            9:  begin a0 = a0_9;  a1 = a1_9;  a2 = a2_9;  a3 = a3_9;  end
            10: begin a0 = a0_10; a1 = a1_10; a2 = a2_10; a3 = a3_10; end
            11: begin a0 = a0_11; a1 = a1_11; a2 = a2_11; a3 = a3_11; end
            12: begin a0 = a0_12; a1 = a1_12; a2 = a2_12; a3 = a3_12; end
            13: begin a0 = a0_13; a1 = a1_13; a2 = a2_13; a3 = a3_13; end
            14: begin a0 = a0_14; a1 = a1_14; a2 = a2_14; a3 = a3_14; end
            default: begin a0 = a0_15; a1 = a1_15; a2 = a2_15; a3 = a3_15; end
        endcase
        x = V(vint, vmid);
        fband = a0 + x * (a1 + x * (a2 + x * a3));

        // Proportional gain, linear in frequency between the ratio points
        if (fband <= 10 * fref)
            kp = kp8 + (kp10 - kp8) * max(fband / fref - 8, 0) / 2;
        else if (fband <= 12 * fref)
            kp = kp10 + (kp12 - kp10) * (fband / fref - 10) / 2;
        else
            kp = kp12 + (kp16 - kp12) * min(fband / fref - 12, 4) / 4;

        // Temperature slope, linear in frequency between 8 and 16 fref
        share = min(max((fband / fref - 8) / 8, 0), 1);
        cold  = (1 - share) * (cold8_0 + x * (cold8_1 + x * cold8_2))
              + share * (cold16_0 + x * (cold16_1 + x * cold16_2));
        hot   = (1 - share) * (hot8_0 + x * (hot8_1 + x * hot8_2))
              + share * (hot16_0 + x * (hot16_1 + x * hot16_2));
        alpha = V(temp, vss) < tfit ? cold : hot;

        // Frequency
        f = fband * (1 + alpha * (V(temp, vss) - tfit)) + kp * V(vprop, vmid);
        f = max(f, fmin);
        fdiv = f / n;

        // Divided phase
        I(divphase, vss) <+ cunit * (ddt(V(divphase, vss)) - (fdiv - fdnom));

        // Divided clock, rising where the total phase is a whole number and
        // falling at the high share. The falling edge may be slower than the
        // rising one, because nothing times it but the lock detector's sample
        // half a reference period away, and a slow edge takes fewer steps.
        total = fdnom * $abstime + V(divphase, vss);
        p     = total - floor(total);
        width = tedge * fdiv;
        drop  = (tfall > 0 ? tfall : tedge) * fdiv;
        rise  = min(max(0.5 + p / width, 0), 1);
        next  = min(max(0.5 + (p - 1) / width, 0), 1);
        fall  = min(max(0.5 - (p - high) / drop, 0), 1);
        level = p < high ? min(rise, fall) : max(fall, next);
        V(div, vss) <+ V(vdd, vss) * level;

        // Step bound, by one of two rules. With land, equal steps of at most
        // maxstep land just past the middle of the next edge, where the
        // bridge sees it. ngspice takes the bound at a new time point as a
        // limit on the step that reached it, so a bound that shrinks ahead
        // of an edge rejects that step and restarts far behind the edge.
        // The landing point lies past the middle by a tenth of the edge and
        // a thousandth of the distance, which covers the change of
        // frequency over the step. Without land, a quarter of the edge time
        // through an edge, else up to the next edge.
        if (land) begin
            centre = p < high ? high : 1;
            until  = (centre - p) / fdiv;
            until  = until * 1.001 + 0.1 * (p < high ? drop / fdiv : tedge);
            bound  = until / (floor(until / maxstep) + 1);
            // At the start of a reference rise, a breakpoint that can fall
            // just ahead of a divided edge in lock, the step that reached it
            // is kept, because ngspice takes a tenth of the edge time next.
            since = $abstime - tref0;
            if (tref0 >= 0 && abs(since - floor(since * fref + 0.5) / fref) < 1e-15)
                bound = maxstep;
        end else if (p < 0.5 * width || p > 1 - 0.5 * width)
            bound = 0.25 * tedge;
        else if (abs(p - high) < 0.5 * drop)
            bound = 0.25 * drop / fdiv;
        else begin
            until = ((p < high ? high - 0.5 * drop : 1 - 0.5 * width) - p) / fdiv;
            bound = min(maxstep, max(until + 0.1 * tedge, 0.25 * tedge));
        end
        $bound_step(bound);
    end
endmodule
