// Self-checking testbench of the sequencer: power-up under rst_n and short enable drops.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 3906.25;

    logic clk = 1'b0;
    logic enable = 1'b0;
    logic rst_n;  // unknown until the supply is up
    logic bias_en, rst_int, clk_en, ready;
    int   passed = 0;
    int   failed = 0;
    int   edges = 0;
    real  width;
    string name;
    real  WIDTHS[6] = '{0.2, 0.5, 0.9, 1.0, 1.5, 2.5};

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) edges++;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic expect_cleared(input string when);
        check(bias_en === 1'b0 && clk_en === 1'b0 && ready === 1'b0 && rst_int === 1'b1,
              $sformatf("%s: outputs not cleared (bias_en %b clk_en %b rst_int %b ready %b)",
                        when, bias_en, clk_en, rst_int, ready));
    endtask

    // Counts rising edges from now until ready, and checks the reset release on the way.
    task automatic expect_wake(input string when);
        int start;
        int released;
        start = edges;
        released = -1;
        #1;
        check(bias_en === 1'b1, {when, ": bias_en not set at once"});
        check(rst_int === 1'b1 && ready === 1'b0, {when, ": not held in reset"});
        repeat (40) begin
            @(posedge clk);
            #10;
            if (released < 0 && rst_int === 1'b0) released = edges - start;
            if (ready === 1'b1) break;
        end
        check(ready === 1'b1, {when, ": ready never rose"});
        check(edges - start >= 33 && edges - start <= 35,
              $sformatf("%s: ready after %0d clocks, not 33 to 35", when, edges - start));
        check(released == edges - start - 24,
              $sformatf("%s: reset released after %0d clocks, ready after %0d", when, released, edges - start));
        check(clk_en === 1'b1, {when, ": clk_en low while ready"});
    endtask

    initial begin
        // POWER-UP WITH ENABLE HIGH UNDER RST_N
        enable = 1'b1;
        #0.5 rst_n = 1'b0;
        #1;
        check((^{bias_en, rst_int, clk_en, ready}) !== 1'bx,
              $sformatf("outputs unknown under rst_n: %b", {bias_en, rst_int, clk_en, ready}));
        expect_cleared("power-up under rst_n");
        repeat (5) @(posedge clk);
        expect_cleared("clocks under rst_n");
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        expect_wake("rst_n release");

        // ENABLE LOW PULSES
        for (int phase = 0; phase < 8; phase++) begin
            for (int index = 0; index < 6; index++) begin
                width = WIDTHS[index];
                name = $sformatf("low pulse of %.1f periods at phase %0d/8", width, phase);
                @(posedge clk);
                #(PERIOD * phase / 8.0);
                enable = 1'b0;
                #1;
                expect_cleared({name, ", during"});
                #(PERIOD * width - 1);
                expect_cleared({name, ", at its end"});
                enable = 1'b1;
                expect_wake(name);
            end
        end

        // RST_N PULSE WHILE ENABLED
        #(PERIOD * 0.4);
        rst_n = 1'b0;
        #1;
        expect_cleared("rst_n low while ready");
        #(PERIOD * 0.7);
        rst_n = 1'b1;
        expect_wake("rst_n pulse");

        $display("sequencer: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
