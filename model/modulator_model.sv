// ------------------------------------------------------------------------------
// modulator_model.sv    Real-number model of the second-order loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module modulator_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic tlvl,
    input  real  vin_fs,
    output logic bs
);

    // ------------------------------------------------------------------------------
    // Parameters, in FS units of 1 V differential
    // ------------------------------------------------------------------------------
    // Every value below is the ideal loop's, and a plusarg of the same name
    // replaces it with a figure characterised at one corner.

    // first integrator step for v = +1 and v = -1, cubic in x
    real high0 = -0.25, high1 = 0.25, high2 = 0.0, high3 = 0.0;
    real low0  =  0.25, low1  = 0.25, low2  = 0.0, low3  = 0.0;
    real hold1       = 1.0;     // y1 kept per cycle, finite gain
    real clip1       = 10.0;    // |y1| where the output clamp holds it
    real gain2_y1    = 0.5;     // a2 = Cs2a / Cint2
    real gain2_ref   = 0.25;    // b2 = Cs2b / Cint2
    real hold2       = 1.0;
    real drift2      = 0.0;     // second integrator's step at zero input, offsets
    real clip2       = 10.0;
    real tau2_ns     = 0.0;     // second integrator's linear settling, 0 = settled
    real slew2       = 0.0;     // FS per ns, 0 = no slew limit
    real phase_ns    = 190.0;   // integrating phase
    real noise_fs    = 0.0;     // input-referred noise per sample, rms
    real offset_fs   = 0.0;     // comparator offset against y2
    real hysteresis  = 0.0;     // comparator hysteresis, full width
    real test_level  = 0.375;   // internal test level, +/-
    integer reset_bit = 0;      // the comparator's clear holds BS low
    integer seed      = 1;
    logic [63:0] state;

    initial begin
        void'($value$plusargs("high0=%f", high0));
        void'($value$plusargs("high1=%f", high1));
        void'($value$plusargs("high2=%f", high2));
        void'($value$plusargs("high3=%f", high3));
        void'($value$plusargs("low0=%f", low0));
        void'($value$plusargs("low1=%f", low1));
        void'($value$plusargs("low2=%f", low2));
        void'($value$plusargs("low3=%f", low3));
        void'($value$plusargs("hold1=%f", hold1));
        void'($value$plusargs("clip1=%f", clip1));
        void'($value$plusargs("gain2_y1=%f", gain2_y1));
        void'($value$plusargs("gain2_ref=%f", gain2_ref));
        void'($value$plusargs("hold2=%f", hold2));
        void'($value$plusargs("drift2=%f", drift2));
        void'($value$plusargs("clip2=%f", clip2));
        void'($value$plusargs("tau2_ns=%f", tau2_ns));
        void'($value$plusargs("slew2=%f", slew2));
        void'($value$plusargs("phase_ns=%f", phase_ns));
        void'($value$plusargs("noise_fs=%f", noise_fs));
        void'($value$plusargs("offset_fs=%f", offset_fs));
        void'($value$plusargs("hysteresis=%f", hysteresis));
        void'($value$plusargs("test_level=%f", test_level));
        void'($value$plusargs("reset_bit=%d", reset_bit));
        void'($value$plusargs("seed=%d", seed));
        state = 64'(seed);
    end

    // ------------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------------

    function automatic real limit(input real value, input real level);
        if (value > level) return level;
        if (value < -level) return -level;
        return value;
    endfunction

    function automatic real cubic(input real c0, input real c1, input real c2, input real c3, input real x);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    // Slew at the rate limit until the error falls to slew * tau, then
    // settle exponentially for the rest of the phase
    function automatic real settled(input real step);
        real size, residue, slewing;
        size = (step < 0.0) ? -step : step;
        if (tau2_ns <= 0.0) return step;
        if (slew2 > 0.0 && size > slew2 * tau2_ns) begin
            slewing = (size - slew2 * tau2_ns) / slew2;
            if (slewing >= phase_ns) residue = size - slew2 * phase_ns;
            else residue = slew2 * tau2_ns * $exp(-(phase_ns - slewing) / tau2_ns);
        end else begin
            residue = size * $exp(-phase_ns / tau2_ns);
        end
        return (step < 0.0) ? -(size - residue) : size - residue;
    endfunction

    // Gaussian draw by Box-Muller from a 64-bit linear congruential
    // generator, so that Icarus and Verilator give the same sequence

    function automatic real uniform();
        state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(state[63:11]) + 1.0) / 9007199254740993.0;
    endfunction

    function automatic real normal();
        real first, second;
        first  = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // The bench calls this at each release, so every record of a run draws
    // the sequence of a run of its own with the same seed.
    function automatic void reseed(input integer value);
        state = 64'(value);
    endfunction

    // ------------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------------

    real  y1, y2;
    logic v;

    function automatic real sampled(input real x);
        return x + noise_fs * normal();
    endfunction

    function automatic real charge(input logic bit_high, input real x);
        if (bit_high) return cubic(high0, high1, high2, high3, x);
        return cubic(low0, low1, low2, low3, x);
    endfunction

    // decision on the rising edge, as the comparator latches on p1e
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            v  <= (reset_bit != 0);
            bs <= (reset_bit != 0);
        end else begin
            v  <= (y2 + offset_fs + (v ? 0.5 : -0.5) * hysteresis) >= 0.0;
            bs <= (y2 + offset_fs + (v ? 0.5 : -0.5) * hysteresis) >= 0.0;
        end
    end

    // x is held at the end of the sampling phase, and both integrators take
    // their charge in the integrating phase with y1 of the cycle before
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y1 <= 0.0;
            y2 <= 0.0;
        end else begin
            y2 <= limit(hold2 * y2 + settled(gain2_y1 * y1 - gain2_ref * (v ? 1.0 : -1.0)) + drift2, clip2);
            y1 <= limit(hold1 * y1 + charge(v, sampled(test ? (tlvl ? test_level : -test_level) : vin_fs)), clip1);
        end
    end

endmodule
