// Oscillator phase model

`include "disciplines.vams"

module vco_phase(vtune, band2, band1, band0, drift, phase, freq);
    input vtune, band2, band1, band0, drift;
    output phase, freq;
    electrical vtune, band2, band1, band0, drift, phase, freq;

    // nominal frequency, fit point and fitted span
    parameter real fnom = 4.0e9 from (0:inf);
    parameter real vref = 0.57;
    parameter real vmin = 0.2;
    parameter real vmax = 1.0;
    parameter real vth = 0.6;
    parameter real fmin = 1.0e9 from (0:inf);

    // tune input capacitance (F)
    parameter real cin = 0.0 from [0:inf);

    // fit A, frequency at vref (Hz) and polynomial in (vtune - vref) (Hz/V, Hz/V^2, Hz/V^3)
    parameter real f_0 = 4.0e9;
    parameter real f_1 = 4.0e9;
    parameter real f_2 = 4.0e9;
    parameter real f_3 = 4.0e9;
    parameter real f_4 = 4.0e9;
    parameter real f_5 = 4.0e9;
    parameter real f_6 = 4.0e9;
    parameter real f_7 = 4.0e9;
    parameter real k1_0 = -5.0e8;
    parameter real k1_1 = -5.0e8;
    parameter real k1_2 = -5.0e8;
    parameter real k1_3 = -5.0e8;
    parameter real k1_4 = -5.0e8;
    parameter real k1_5 = -5.0e8;
    parameter real k1_6 = -5.0e8;
    parameter real k1_7 = -5.0e8;
    parameter real k2_0 = 0.0;
    parameter real k2_1 = 0.0;
    parameter real k2_2 = 0.0;
    parameter real k2_3 = 0.0;
    parameter real k2_4 = 0.0;
    parameter real k2_5 = 0.0;
    parameter real k2_6 = 0.0;
    parameter real k2_7 = 0.0;
    parameter real k3_0 = 0.0;
    parameter real k3_1 = 0.0;
    parameter real k3_2 = 0.0;
    parameter real k3_3 = 0.0;
    parameter real k3_4 = 0.0;
    parameter real k3_5 = 0.0;
    parameter real k3_6 = 0.0;
    parameter real k3_7 = 0.0;

    // fit B, taken over by the drift input
    parameter real fd_0 = 4.0e9;
    parameter real fd_1 = 4.0e9;
    parameter real fd_2 = 4.0e9;
    parameter real fd_3 = 4.0e9;
    parameter real fd_4 = 4.0e9;
    parameter real fd_5 = 4.0e9;
    parameter real fd_6 = 4.0e9;
    parameter real fd_7 = 4.0e9;
    parameter real k1d_0 = -5.0e8;
    parameter real k1d_1 = -5.0e8;
    parameter real k1d_2 = -5.0e8;
    parameter real k1d_3 = -5.0e8;
    parameter real k1d_4 = -5.0e8;
    parameter real k1d_5 = -5.0e8;
    parameter real k1d_6 = -5.0e8;
    parameter real k1d_7 = -5.0e8;
    parameter real k2d_0 = 0.0;
    parameter real k2d_1 = 0.0;
    parameter real k2d_2 = 0.0;
    parameter real k2d_3 = 0.0;
    parameter real k2d_4 = 0.0;
    parameter real k2d_5 = 0.0;
    parameter real k2d_6 = 0.0;
    parameter real k2d_7 = 0.0;
    parameter real k3d_0 = 0.0;
    parameter real k3d_1 = 0.0;
    parameter real k3d_2 = 0.0;
    parameter real k3d_3 = 0.0;
    parameter real k3d_4 = 0.0;
    parameter real k3d_5 = 0.0;
    parameter real k3d_6 = 0.0;
    parameter real k3d_7 = 0.0;

    // Scales the phase node's current so that its tolerances stay far below one hertz.
    parameter real scale = 1.0e-9 from (0:inf);

    real code, blend, f0, k1, k2, k3, x, xlow, xhigh, f, slope;

    analog begin
        // decode band
        code = 0;
        if (V(band2) > vth) code = code + 4;
        if (V(band1) > vth) code = code + 2;
        if (V(band0) > vth) code = code + 1;

        // blend fits, f = (1 - d) fA + d fB
        blend = min(max(V(drift), 0.0), 1.0);
        if (code < 0.5) begin
            f0 = f_0 + blend * (fd_0 - f_0);
            k1 = k1_0 + blend * (k1d_0 - k1_0);
            k2 = k2_0 + blend * (k2d_0 - k2_0);
            k3 = k3_0 + blend * (k3d_0 - k3_0);
        end else if (code < 1.5) begin
            f0 = f_1 + blend * (fd_1 - f_1);
            k1 = k1_1 + blend * (k1d_1 - k1_1);
            k2 = k2_1 + blend * (k2d_1 - k2_1);
            k3 = k3_1 + blend * (k3d_1 - k3_1);
        end else if (code < 2.5) begin
            f0 = f_2 + blend * (fd_2 - f_2);
            k1 = k1_2 + blend * (k1d_2 - k1_2);
            k2 = k2_2 + blend * (k2d_2 - k2_2);
            k3 = k3_2 + blend * (k3d_2 - k3_2);
        end else if (code < 3.5) begin
            f0 = f_3 + blend * (fd_3 - f_3);
            k1 = k1_3 + blend * (k1d_3 - k1_3);
            k2 = k2_3 + blend * (k2d_3 - k2_3);
            k3 = k3_3 + blend * (k3d_3 - k3_3);
        end else if (code < 4.5) begin
            f0 = f_4 + blend * (fd_4 - f_4);
            k1 = k1_4 + blend * (k1d_4 - k1_4);
            k2 = k2_4 + blend * (k2d_4 - k2_4);
            k3 = k3_4 + blend * (k3d_4 - k3_4);
        end else if (code < 5.5) begin
            f0 = f_5 + blend * (fd_5 - f_5);
            k1 = k1_5 + blend * (k1d_5 - k1_5);
            k2 = k2_5 + blend * (k2d_5 - k2_5);
            k3 = k3_5 + blend * (k3d_5 - k3_5);
        end else if (code < 6.5) begin
            f0 = f_6 + blend * (fd_6 - f_6);
            k1 = k1_6 + blend * (k1d_6 - k1_6);
            k2 = k2_6 + blend * (k2d_6 - k2_6);
            k3 = k3_6 + blend * (k3d_6 - k3_6);
        end else begin
            f0 = f_7 + blend * (fd_7 - f_7);
            k1 = k1_7 + blend * (k1d_7 - k1_7);
            k2 = k2_7 + blend * (k2d_7 - k2_7);
            k3 = k3_7 + blend * (k3d_7 - k3_7);
        end

        // Extend the fit linearly outside vmin..vmax because the cubic is only trusted over the fitted span.
        // f = f0 + k1 x + k2 x^2 + k3 x^3, x = vtune - vref
        x = V(vtune) - vref;
        xlow = vmin - vref;
        xhigh = vmax - vref;
        if (x < xlow) begin
            slope = k1 + 2.0 * k2 * xlow + 3.0 * k3 * xlow * xlow;
            f = f0 + xlow * (k1 + xlow * (k2 + xlow * k3)) + slope * (x - xlow);
        end else if (x > xhigh) begin
            slope = k1 + 2.0 * k2 * xhigh + 3.0 * k3 * xhigh * xhigh;
            f = f0 + xhigh * (k1 + xhigh * (k2 + xhigh * k3)) + slope * (x - xhigh);
        end else begin
            f = f0 + x * (k1 + x * (k2 + x * k3));
        end
        f = max(f, fmin);

        // Keep only the excess over fnom so that the phase node stays small over a long run.
        // phase = integral of (f - fnom) dt, in oscillator cycles
        V(freq) <+ (f - fnom) * 1.0e-9;
        I(phase) <+ scale * (ddt(V(phase)) - (f - fnom));

        // load the tune node with the varactors
        I(vtune) <+ cin * ddt(V(vtune));
    end
endmodule
