// ------------------------------------------------------------------------------
// test_sequencer_tb.sv    Self-checking bench of the test sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_sequencer_tb;

    localparam real PERIOD      = 390.625;
    localparam int  SETTLE      = 16;
    localparam int  COUNT       = 128;
    localparam int  LEVEL       = SETTLE + COUNT;
    localparam int  EXPECT_HIGH = 88;
    localparam int  EXPECT_LOW  = 40;
    localparam int  TOLERANCE   = 4;
    localparam int  RUN         = 2 * LEVEL + 12;
    localparam int  MAX_CYCLES  = 8192;
    localparam int  SHOWN       = 40;

    logic clk          = 1'b0;
    logic rst_n        = 1'b1;
    logic test         = 1'b0;
    logic use_model    = 1'b1;
    logic bs_synthetic = 1'b1;
    logic bs_model, bs;
    logic tlvl, done, fail;
    real  vin_fs       = 0.0;

    assign bs = use_model ? bs_model : bs_synthetic;

    modulator_model model (.clk, .rst_n, .test(1'b1), .tlvl, .vin_fs, .bs(bs_model));
    test_sequencer  sequencer (.clk, .rst_n, .test, .bs, .tlvl, .done, .fail);

    // ------------------------------------------------------------------------------
    // Drive, record and reference state
    // ------------------------------------------------------------------------------

    logic  reset_drive = 1'b1;
    logic  test_drive  = 1'b0;
    int    high_ones   = EXPECT_HIGH;
    int    low_ones    = EXPECT_LOW;
    string label       = "power-up";

    int   cycle = 0;
    logic bits [MAX_CYCLES];

    // The reference follows the sequencer from its inputs alone. start is the
    // cycle whose falling edge is the first of the 16 settling edges.
    logic reset_seen = 1'b0;
    logic running    = 1'b0;
    int   start      = 0;
    logic held_done  = 1'b0;
    logic held_fail  = 1'b0;

    int failures = 0;
    int checks   = 0;

    // ------------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------------

    function automatic int ones_from(input int first);
        int total = 0;
        for (int m = first; m < first + COUNT; m++) total += int'(bits[m] === 1'b1);
        return total;
    endfunction

    function automatic logic out_of_band(input int ones, input int expected);
        return ones < expected - TOLERANCE || ones > expected + TOLERANCE;
    endfunction

    // Outputs in cycle m, as left by the falling edge of cycle m - 1
    task automatic expected(input int m, output logic want_tlvl, output logic want_done, output logic want_fail);
        if (reset_seen) begin
            want_tlvl = 1'b1;
            want_done = 1'b0;
            want_fail = 1'b0;
        end else if (!running) begin
            want_tlvl = 1'b0;
            want_done = held_done;
            want_fail = held_fail;
        end else begin
            want_tlvl = m < start + LEVEL;
            want_done = m >= start + 2 * LEVEL;
            want_fail = (m >= start + LEVEL && out_of_band(ones_from(start + SETTLE), EXPECT_HIGH))
                     || (m >= start + 2 * LEVEL && out_of_band(ones_from(start + LEVEL + SETTLE), EXPECT_LOW));
        end
    endtask

    // ------------------------------------------------------------------------------
    // Synthetic bitstream
    // ------------------------------------------------------------------------------
    // A count at or below its expected value has ones at both ends of its
    // window and zeros just outside, and a count above it the reverse. A window
    // moved by one cycle then turns 84, 92, 36 and 44 into failing counts.

    function automatic logic ends_high(input int ones, input int expected);
        return (ones <= expected) ? ones >= 2 : ones > COUNT - 2;
    endfunction

    function automatic logic window_bit(input int j, input int ones, input int expected);
        int inner;
        inner = ones - (ends_high(ones, expected) ? 2 : 0);
        if (j == 0 || j == COUNT - 1) return ends_high(ones, expected);
        return (j * inner) / (COUNT - 2) != ((j - 1) * inner) / (COUNT - 2);
    endfunction

    function automatic logic pattern(input int m);
        int k;
        if (reset_seen || !running) return 1'b1;
        k = m - start;
        if (k >= SETTLE && k < LEVEL) return window_bit(k - SETTLE, high_ones, EXPECT_HIGH);
        if (k >= LEVEL + SETTLE && k < 2 * LEVEL) return window_bit(k - LEVEL - SETTLE, low_ones, EXPECT_LOW);
        if (k == SETTLE - 1 || k == LEVEL) return !ends_high(high_ones, EXPECT_HIGH);
        if (k == LEVEL + SETTLE - 1 || k == 2 * LEVEL) return !ends_high(low_ones, EXPECT_LOW);
        return 1'b1;
    endfunction

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic compare(input string name, input logic seen, input logic wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("cycle %0d, %s: %s is %b, expected %b", cycle, label, name, seen, wanted);
        end
    endtask

    task automatic compare_count(input string name, input int seen, input int low, input int high);
        checks++;
        if (seen < low || seen > high) begin
            failures++;
            if (failures <= SHOWN)
                $display("cycle %0d, %s: %s is %0d, expected %0d to %0d", cycle, label, name, seen, low, high);
        end
    endtask

    // Counts at the end of each window: the model's must lie in the band,
    // and a synthetic one must be the count asked for
    task automatic check_window(input int m);
        if (reset_seen || !running) return;
        if (m == start + LEVEL - 1) begin
            if (use_model) compare_count("high count", ones_from(start + SETTLE), EXPECT_HIGH - TOLERANCE, EXPECT_HIGH + TOLERANCE);
            else compare_count("high count", ones_from(start + SETTLE), high_ones, high_ones);
        end
        if (m == start + 2 * LEVEL - 1) begin
            if (use_model) compare_count("low count", ones_from(start + LEVEL + SETTLE), EXPECT_LOW - TOLERANCE, EXPECT_LOW + TOLERANCE);
            else compare_count("low count", ones_from(start + LEVEL + SETTLE), low_ones, low_ones);
        end
    endtask

    // ------------------------------------------------------------------------------
    // One clock cycle
    // ------------------------------------------------------------------------------
    // TEST and a synthetic bit change with CLK rising, RST_N a quarter period
    // later, and every output and BS is read halfway through the cycle.

    task automatic step();
        logic want_tlvl, want_done, want_fail;

        if (cycle >= MAX_CYCLES) $fatal(1, "test_sequencer_tb ran past %0d cycles", MAX_CYCLES);
        clk = 1'b1;
        test = test_drive;
        bs_synthetic = pattern(cycle);
        #(PERIOD / 4);
        rst_n = reset_drive;
        if (!rst_n) reset_seen = 1'b1;
        #(PERIOD / 4);

        expected(cycle, want_tlvl, want_done, want_fail);
        compare("TLVL", tlvl, want_tlvl);
        compare("DONE", done, want_done);
        compare("FAIL", fail, want_fail);
        compare("BS known", ^bs !== 1'bx, 1'b1);
        bits[cycle] = bs;
        check_window(cycle);

        // reference state after this falling edge
        if (!rst_n) begin
            running = 1'b0;
        end else if (!test) begin
            if (reset_seen) begin
                held_done = 1'b0;
                held_fail = 1'b0;
            end else if (running) begin
                held_done = want_done;
                held_fail = want_fail;
            end
            running = 1'b0;
            reset_seen = 1'b0;
        end else if (reset_seen) begin
            start = cycle;
            running = 1'b1;
            reset_seen = 1'b0;
        end else if (!running) begin
            start = cycle + 1;
            running = 1'b1;
        end

        clk = 1'b0;
        #(PERIOD / 2);
        cycle++;
    endtask

    task automatic run(input int cycles);
        repeat (cycles) step();
    endtask

    // RST_N falls a quarter period into the next cycle and rises a quarter
    // period into the cycle after the last one held
    task automatic reset_for(input int cycles);
        reset_drive = 1'b0;
        run(cycles);
        reset_drive = 1'b1;
    endtask

    task automatic synthetic(input string name, input int high, input int low);
        label = name;
        use_model = 1'b0;
        high_ones = high;
        low_ones = low;
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    initial begin
        // model, with BS cleared low and then high as in the ideal loop
        label = "model, BS cleared low";
        test_drive = 1'b1;
        reset_for(32);
        run(RUN);
        label = "model, BS cleared high";
        model.reset_bit = 1;
        reset_for(4);
        run(RUN);

        // reset in each counted window restarts the test
        label = "model, reset in the high count";
        reset_for(4);
        run(100);
        reset_for(3);
        run(RUN);
        label = "model, reset in the low count";
        reset_for(4);
        run(250);
        reset_for(3);
        run(RUN);

        // counts on each side of each limit
        synthetic("high 84", 84, 40);      reset_for(4); run(RUN);
        synthetic("high 83", 83, 40);      reset_for(4); run(RUN);
        synthetic("high 92", 92, 40);      reset_for(4); run(RUN);
        synthetic("high 93", 93, 40);      reset_for(4); run(RUN);
        synthetic("low 36", 88, 36);       reset_for(4); run(RUN);
        synthetic("low 35", 88, 35);       reset_for(4); run(RUN);
        synthetic("low 44", 88, 44);       reset_for(4); run(RUN);
        synthetic("low 45", 88, 45);       reset_for(4); run(RUN);
        synthetic("both 0", 0, 0);         reset_for(4); run(RUN);
        synthetic("both 128", 128, 128);   reset_for(4); run(RUN);

        // a failed high count cleared by a reset in the low settling
        synthetic("high 93, reset", 93, 40);
        reset_for(4);
        run(LEVEL + 8);
        synthetic("high 88 after reset", 88, 40);
        reset_for(3);
        run(RUN);

        // TEST low: idle, TLVL low, no result
        synthetic("TEST low", 88, 40);
        test_drive = 1'b0;
        reset_for(4);
        run(RUN);

        // TEST rising starts a test, and falling mid-test stops it
        synthetic("TEST rising", 92, 36);
        test_drive = 1'b1;
        run(RUN);
        synthetic("TEST falling in the high count", 88, 40);
        reset_for(4);
        run(90);
        test_drive = 1'b0;
        run(10);
        test_drive = 1'b1;
        run(RUN);

        // a result holds while TEST is low, and the next test clears it
        synthetic("TEST falling after a failed test", 88, 45);
        reset_for(4);
        run(RUN);
        test_drive = 1'b0;
        run(20);
        synthetic("TEST rising after a failed test", 84, 44);
        test_drive = 1'b1;
        run(RUN);

        $display("test_sequencer_tb: %0d failures in %0d checks", failures, checks);
        $finish;
    end

endmodule
