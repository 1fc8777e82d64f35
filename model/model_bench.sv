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

    integer cycles       = 288;
    integer release_at   = 16;
    integer test_mode    = 0;
    real    dc           = 0.0;
    real    amplitude    = 0.0;
    real    frequency_hz = 0.0;
    string  path         = "bits.txt";

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic test  = 1'b0;
    logic tlvl, done, fail, bs;
    real  vin_fs = 0.0;
    integer file;

    modulator_model model (.clk, .rst_n, .test, .tlvl, .vin_fs, .bs);
    test_sequencer  sequencer (.clk, .rst_n, .test, .bs, .tlvl, .done, .fail);

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------
    // RST_N rises a quarter period into its cycle and each bit is read halfway
    // through its cycle, as in the transistor benches.

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("release=%d", release_at));
        void'($value$plusargs("test=%d", test_mode));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency_hz=%f", frequency_hz));
        void'($value$plusargs("out=%s", path));
        test = (test_mode != 0);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "can't write %s", path);

        for (int n = 0; n < cycles; n++) begin
            vin_fs = dc + amplitude * $sin(2.0 * PI * frequency_hz * n * PERIOD * 1.0e-9);
            clk = 1'b1;
            #(PERIOD / 4);
            if (n == release_at) rst_n = 1'b1;
            #(PERIOD / 4);
            $fwrite(file, "%0d", bs);
            clk = 1'b0;
            #(PERIOD / 2);
        end

        $fwrite(file, "\n");
        $fclose(file);
        if (test) $display("done = %0d, fail = %0d", done, fail);
        $finish;
    end

endmodule
