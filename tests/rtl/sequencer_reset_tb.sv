// Reset test of the sequencer: no output may be unknown once rst_n has been asserted.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 3906.25;
    localparam int RESET_CLOCKS = 4;
    localparam int CLOCKS = 64;  // well past ready at the 34th edge

    logic clk = 1'b0;
    logic enable;
    logic rst_n;  // unknown until the supply is up
    logic bias_en, rst_int, clk_en, ready;
    int   level;  // enable through reset and at its release
    int   samples = 0;
    int   unknown = 0;

    sequencer dut (
        .clk    (clk),
        .enable (enable),
        .rst_n  (rst_n),
        .bias_en(bias_en),
        .rst_int(rst_int),
        .clk_en (clk_en),
        .ready  (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample(input string when);
        int count;
        count = $countbits({bias_en, rst_int, clk_en, ready}, 1'bx, 1'bz);
        samples += 4;
        unknown += count;
        if (count > 0)
            $display("UNKNOWN at %.0f ns, %s: bias_en rst_int clk_en ready %b%b%b%b",
                     $realtime, when, bias_en, rst_int, clk_en, ready);
    endtask

    // Every output is sampled 1 ns after both edges of every clock.
    task automatic sample_clocks(input int clocks, input string when);
        repeat (clocks) begin
            @(posedge clk);
            #1 sample(when);
            @(negedge clk);
            #1 sample(when);
        end
    endtask

    initial begin
        if (!$value$plusargs("enable=%d", level) || level < 0 || level > 1)
            $fatal(1, "give +enable=0 or +enable=1");

        // POWER-UP
        // The clock runs for two periods before rst_n is driven, so the flops start unknown.
        enable = level[0];
        #(PERIOD * 2.3);
        rst_n = 1'b0;
        sample_clocks(RESET_CLOCKS, "under rst_n");

        // RELEASE
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        sample_clocks(CLOCKS, "after the release");

        if (level == 0) begin
            #(PERIOD * 0.2);
            enable = 1'b1;
            sample_clocks(CLOCKS, "after enable rose");
        end

        if (samples == 0) $fatal(1, "no output was sampled");
        $display("sequencer reset with enable %0d: %0d output samples, %0d unknown", level, samples,
                 unknown);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
