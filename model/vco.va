// Oscillator phase model

`include "disciplines.vams"

module vco_phase(vtune, band2, band1, band0, phase, freq);
    input vtune, band2, band1, band0;
    output phase, freq;
    electrical vtune, band2, band1, band0, phase, freq;

    // nominal frequency and fit point
    parameter real fnom = 4.0e9 from (0:inf);
    parameter real vref = 0.57;
    parameter real vmin = 0.2;
    parameter real vmax = 1.0;
    parameter real vth = 0.6;
    parameter real fmin = 1.0e9 from (0:inf);

    // frequency at vref for each band (Hz)
    parameter real f_0 = 4.0e9;
    parameter real f_1 = 4.0e9;
    parameter real f_2 = 4.0e9;
    parameter real f_3 = 4.0e9;
    parameter real f_4 = 4.0e9;
    parameter real f_5 = 4.0e9;
    parameter real f_6 = 4.0e9;
    parameter real f_7 = 4.0e9;

    // polynomial in (vtune - vref) for each band (Hz/V, Hz/V^2, Hz/V^3)
    parameter real k1_0 = 5.0e8;
    parameter real k1_1 = 5.0e8;
    parameter real k1_2 = 5.0e8;
    parameter real k1_3 = 5.0e8;
    parameter real k1_4 = 5.0e8;
    parameter real k1_5 = 5.0e8;
    parameter real k1_6 = 5.0e8;
    parameter real k1_7 = 5.0e8;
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

    // Scales the phase node's current so that its tolerances stay far below one hertz.
    parameter real scale = 1.0e-9 from (0:inf);

    real code, f0, k1, k2, k3, x, xlow, xhigh, f, slope;

    analog begin
        // decode band
        code = 0;
        if (V(band2) > vth) code = code + 4;
        if (V(band1) > vth) code = code + 2;
        if (V(band0) > vth) code = code + 1;

        f0 = f_0; k1 = k1_0; k2 = k2_0; k3 = k3_0;
        if (code > 0.5) begin f0 = f_1; k1 = k1_1; k2 = k2_1; k3 = k3_1; end
        if (code > 1.5) begin f0 = f_2; k1 = k1_2; k2 = k2_2; k3 = k3_2; end
        if (code > 2.5) begin f0 = f_3; k1 = k1_3; k2 = k2_3; k3 = k3_3; end
        if (code > 3.5) begin f0 = f_4; k1 = k1_4; k2 = k2_4; k3 = k3_4; end
        if (code > 4.5) begin f0 = f_5; k1 = k1_5; k2 = k2_5; k3 = k3_5; end
        if (code > 5.5) begin f0 = f_6; k1 = k1_6; k2 = k2_6; k3 = k3_6; end
        if (code > 6.5) begin f0 = f_7; k1 = k1_7; k2 = k2_7; k3 = k3_7; end

        // Extend the fit linearly outside vmin..vmax because the cubic is only trusted over the fitted span.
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
        V(freq) <+ (f - fnom) * 1.0e-9;
        I(phase) <+ scale * (ddt(V(phase)) - (f - fnom));
    end
endmodule
