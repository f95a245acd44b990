// Prescaler state in the phase domain

`include "disciplines.vams"

module fmon_edge(phase, fm3, fm2, fm1, fm0);
    input phase;
    output fm3, fm2, fm1, fm0;
    electrical phase, fm3, fm2, fm1, fm0;

    // oscillator's nominal frequency, as in vco_phase
    parameter real fnom = 4.0e9 from (0:inf);

    real core, state;

    analog begin
        // Johnson state of the core-clock count, k = floor((fnom t + phase) / 2) modulo 8
        core = 0.5 * (fnom * $abstime + V(phase));
        state = floor(core - 8.0 * floor(core / 8.0));

        // Bit i is high for states i+1 to i+4, which gives 0000, 0001, 0011, 0111, 1111,
        // 1110, 1100, 1000 with one bit changing at each core-clock edge.
        V(fm0) <+ (state >= 1 && state <= 4) ? 1.0 : 0.0;
        V(fm1) <+ (state >= 2 && state <= 5) ? 1.0 : 0.0;
        V(fm2) <+ (state >= 3 && state <= 6) ? 1.0 : 0.0;
        V(fm3) <+ (state >= 4) ? 1.0 : 0.0;
    end
endmodule
