// ------------------------------------------------------------------------------
// model_bench.sv    Clock, reset and input around the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD = 390.625;
    localparam real PI     = 3.14159265358979;

    // ------------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------------
    // With +records=FILE, each line of the file ("amplitude seed") is one
    // record of its own, from reset, and each record writes one line of bits.

    integer cycles       = 274;
    integer release_at   = 16;
    integer test_mode    = 0;
    integer seed         = 1;
    real    dc           = 0.0;
    real    amplitude    = 0.0;
    real    frequency_hz = 0.0;
    string  path         = "bits.txt";
    string  records      = "";

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic test  = 1'b0;
    logic tlvl, done, fail, bs;
    real  vin_fs = 0.0;
    integer file, list, count;

    modulator_model model (.clk, .rst_n, .test, .tlvl, .vin_fs, .bs);
    test_sequencer  sequencer (.clk, .rst_n, .test, .bs, .tlvl, .done, .fail);

    // ------------------------------------------------------------------------------
    // One record
    // ------------------------------------------------------------------------------
    // RST_N rises a quarter period into its cycle and each bit is read halfway
    // through its cycle, as in the transistor benches. The noise generator is
    // restarted at the release, before its first draw, so a record's bits
    // depend only on its own seed. Bits are written 64 at a time.

    task automatic record(input real level, input integer noise_seed);
        logic [63:0] word;
        int held;
        held = 0;
        rst_n = 1'b0;

        for (int n = 0; n < cycles; n++) begin
            vin_fs = dc + level * $sin(2.0 * PI * frequency_hz * n * PERIOD * 1.0e-9);
            clk = 1'b1;
            if (n == release_at) begin
                #(PERIOD / 4);
                model.reseed(noise_seed);
                rst_n = 1'b1;
                #(PERIOD / 4);
            end else begin
                #(PERIOD / 2);
            end
            word = {word[62:0], bs};
            held++;
            if (held == 64) begin
                $fwrite(file, "%b", word);
                held = 0;
            end
            clk = 1'b0;
            #(PERIOD / 2);
        end

        for (int b = held - 1; b >= 0; b--) $fwrite(file, "%0d", word[b]);
        $fwrite(file, "\n");
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("release=%d", release_at));
        void'($value$plusargs("test=%d", test_mode));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency_hz=%f", frequency_hz));
        void'($value$plusargs("out=%s", path));
        void'($value$plusargs("records=%s", records));
        test = (test_mode != 0);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "can't write %s", path);

        if (records == "") begin
            record(amplitude, seed);
        end else begin
            list = $fopen(records, "r");
            if (list == 0) $fatal(1, "can't read %s", records);
            count = $fscanf(list, " %f %d", amplitude, seed);
            while (count == 2) begin
                record(amplitude, seed);
                count = $fscanf(list, " %f %d", amplitude, seed);
            end
            if (!$feof(list)) $fatal(1, "%s: a line is not an amplitude and a seed", records);
            $fclose(list);
        end

        $fclose(file);
        if (test) $display("done = %0d, fail = %0d", done, fail);
        $finish;
    end

endmodule
