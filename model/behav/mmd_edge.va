// Divider edge in the phase domain

`include "disciplines.vams"

module mmd_edge(phase, freq, c3, c2, c1, c0, arm);
    input phase, freq, c3, c2, c1, c0;
    output arm;
    electrical phase, freq, c3, c2, c1, c0, arm;

    // oscillator's nominal frequency, as in vco_phase
    parameter real fnom = 4.0e9 from (0:inf);

    // landing past the crossing and width of the arm pulse, in core-clock cycles
    parameter real land = 1.0e-3 from (0:0.1);
    parameter real width = 1.0 from (0:8);
    parameter real vth = 0.5;

    real count, core, rate, w;

    analog begin
        // read the count register, modulo 16
        count = 0;
        if (V(c3) > vth) count = count + 8;
        if (V(c2) > vth) count = count + 4;
        if (V(c1) > vth) count = count + 2;
        if (V(c0) > vth) count = count + 1;

        // core-clock cycles past the register, w = (fnom t + phase) / 2 - count, modulo 16
        core = 0.5 * (fnom * $abstime + V(phase)) - count;
        w = core - 16.0 * floor(core / 16.0);
        rate = 0.5 * (fnom + 1.0e9 * V(freq));

        // Bound the step to land a time point just past the next crossing, so that the
        // edge is exact to the landing however coarse the rest of the run's steps are.
        if (w < width) begin
            V(arm) <+ 1.0;
        end else begin
            V(arm) <+ 0.0;
            $bound_step((16.0 - w + land) / rate);
        end
    end
endmodule
