// ------------------------------------------------------------------------------
// test_sequencer_reset_tb.sv    Unknown outputs of the sequencer around reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_sequencer_reset_tb;

    localparam real PERIOD       = 390.625;
    localparam int  HELD_CYCLES  = 8;
    localparam int  AFTER_CYCLES = 2 * (16 + 128) + 24;
    localparam int  SHOWN        = 40;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       bs    = 1'b0;
    logic [1:0] tlvl, done, fail;

    // One sequencer for each state of TEST, both powered up unknown
    test_sequencer idle    (.clk, .rst_n, .test(1'b0), .bs, .tlvl(tlvl[0]), .done(done[0]), .fail(fail[0]));
    test_sequencer testing (.clk, .rst_n, .test(1'b1), .bs, .tlvl(tlvl[1]), .done(done[1]), .fail(fail[1]));

    logic       reset_drive = 1'b1;
    logic       checking    = 1'b0;
    logic [7:0] lfsr        = 8'hb5;
    string      label       = "power-up";
    int         cycle       = 0;
    int         failures    = 0;
    int         checks      = 0;

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    // An x or z bit makes the reduction x. Icarus 13 gives $isunknown of a
    // concatenation of bit selects as 1 even when every bit is known, so the
    // reduction is used instead.
    task automatic check(input string phase);
        for (int test = 0; test < 2; test++) begin
            checks++;
            if (^{tlvl[test], done[test], fail[test]} === 1'bx) begin
                failures++;
                if (failures <= SHOWN)
                    $display("cycle %0d, %s, %s, TEST %0d: TLVL %b, DONE %b, FAIL %b",
                             cycle, label, phase, test, tlvl[test], done[test], fail[test]);
            end
        end
    endtask

    // ------------------------------------------------------------------------------
    // One clock cycle
    // ------------------------------------------------------------------------------
    // BS is a fixed-seed pseudo-random stream, so every output is exercised
    // from known inputs. RST_N moves a quarter period after CLK rises, and the
    // outputs are checked just after it moves and in the middle of each phase.

    task automatic step();
        clk = 1'b1;
        bs = lfsr[0];
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        #(PERIOD / 4);
        rst_n = reset_drive;
        #1;
        if (checking) check("after RST_N");
        #(PERIOD / 4 - 1);
        if (checking) check("CLK high");
        clk = 1'b0;
        #(PERIOD / 4);
        if (checking) check("CLK low");
        #(PERIOD / 4);
        cycle++;
    endtask

    task automatic run(input int cycles);
        repeat (cycles) step();
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    initial begin
        // outputs are unknown until the first reset, so nothing is checked
        run(4);

        checking = 1'b1;
        label = "first reset";
        reset_drive = 1'b0;
        run(HELD_CYCLES);
        label = "after the first reset";
        reset_drive = 1'b1;
        run(AFTER_CYCLES);

        // again from a finished test, and then in the middle of one
        label = "second reset";
        reset_drive = 1'b0;
        run(HELD_CYCLES);
        label = "after the second reset";
        reset_drive = 1'b1;
        run(100);
        label = "reset in the high count";
        reset_drive = 1'b0;
        run(HELD_CYCLES);
        label = "after the reset in the high count";
        reset_drive = 1'b1;
        run(AFTER_CYCLES);

        $display("test_sequencer_reset_tb: %0d failures in %0d checks", failures, checks);
        $finish;
    end

endmodule
