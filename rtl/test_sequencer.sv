// ------------------------------------------------------------------------------
// test_sequencer.sv    Production test of the modulator at +/-3/8 FS
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_sequencer #(
    parameter int SETTLE_CYCLES = 16,
    parameter int COUNT_CYCLES  = 128,
    parameter int EXPECT_HIGH   = 88,
    parameter int EXPECT_LOW    = 40,
    parameter int TOLERANCE     = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic bs,
    output logic tlvl,
    output logic done,
    output logic fail
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE_HIGH,
        COUNT_HIGH,
        SETTLE_LOW,
        COUNT_LOW,
        FINISHED
    } state_t;

    localparam int CYCLE_BITS = $clog2(COUNT_CYCLES + 1);

    state_t                state;
    logic [CYCLE_BITS-1:0] cycle;
    logic [CYCLE_BITS-1:0] ones;

    function automatic logic out_of_band(input logic [CYCLE_BITS-1:0] count, input int expected);
        return (int'(count) > expected + TOLERANCE) || (int'(count) < expected - TOLERANCE);
    endfunction

    // Falling edge, so TLVL is steady through the next sampling phase
    always_ff @(negedge clk or negedge rst_n) begin
        // Reset starts the first settling count, so the test of 2 x (16 + 128)
        // cycles ends within 304 cycles of power-up with RST_N released at 16.
        if (!rst_n) begin
            state <= SETTLE_HIGH;
            cycle <= '0;
            ones  <= '0;
            tlvl  <= 1'b1;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else if (!test) begin
            state <= IDLE;
            cycle <= '0;
            ones  <= '0;
            tlvl  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE_HIGH;
                    cycle <= '0;
                    ones  <= '0;
                    tlvl  <= 1'b1;
                    done  <= 1'b0;
                    fail  <= 1'b0;
                end

                SETTLE_HIGH, SETTLE_LOW: begin
                    if (int'(cycle) == SETTLE_CYCLES - 1) begin
                        if (state == SETTLE_HIGH) state <= COUNT_HIGH;
                        else state <= COUNT_LOW;
                        cycle <= '0;
                        ones  <= '0;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                COUNT_HIGH: begin
                    ones <= ones + bs;
                    if (int'(cycle) == COUNT_CYCLES - 1) begin
                        if (out_of_band(ones + bs, EXPECT_HIGH)) fail <= 1'b1;
                        state <= SETTLE_LOW;
                        cycle <= '0;
                        tlvl  <= 1'b0;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                COUNT_LOW: begin
                    ones <= ones + bs;
                    if (int'(cycle) == COUNT_CYCLES - 1) begin
                        if (out_of_band(ones + bs, EXPECT_LOW)) fail <= 1'b1;
                        state <= FINISHED;
                        done  <= 1'b1;
                    end else begin
                        cycle <= cycle + 1'b1;
                    end
                end

                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

endmodule
