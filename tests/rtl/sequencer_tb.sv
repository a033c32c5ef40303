// Self-checking testbench of the sequencer against a reference of the wake sequence.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 3906.25;  // 256 kHz
    localparam int SYNC_EDGES = 2;
    localparam int RELEASE_EDGES = SYNC_EDGES + 8;
    localparam int READY_EDGES = SYNC_EDGES + 32;

    logic clk = 1'b0;
    logic enable;
    logic rst_n;  // unknown until the supply is up
    logic bias_en, rst_int, clk_en, ready;
    bit   monitoring = 1'b0;
    int   wake_edges = 0;
    int   checks = 0;
    int   failures = 0;
    real  widths[8] = '{0.2, 0.5, 0.9, 1.0, 1.1, 1.5, 2.0, 2.5};  // periods
    int   delays[8] = '{1, 2, 3, 9, 10, 33, 34, 40};  // edges after the last wake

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

    // REFERENCE
    // A low pulse of enable or rst_n clears the sequencer at once, however short, and the wake
    // restarts when both are high again. Only the rising edge of enable is synchronised, so no
    // pulse is too short to be seen. Clocks 8 and 32 count from the synchronised enable, which
    // puts them on the 10th and 34th rising edges of the wake.
    always @(posedge clk) if (enable === 1'b1 && rst_n === 1'b1) wake_edges++;
    always @(enable, rst_n) if (enable !== 1'b1 || rst_n !== 1'b1) wake_edges = 0;

    function automatic logic [3:0] expected();
        bit awake;
        awake = enable === 1'b1 && rst_n === 1'b1;
        return {awake, !(awake && wake_edges >= RELEASE_EDGES), awake && wake_edges >= SYNC_EDGES,
                awake && wake_edges >= READY_EDGES};
    endfunction

    task automatic check_outputs(input string when);
        logic [3:0] want;
        if (!monitoring) return;
        want = expected();
        checks++;
        if ({bias_en, rst_int, clk_en, ready} !== want) begin
            failures++;
            $display("FAIL at %.0f ns, %s, edge %0d of the wake: bias_en rst_int clk_en ready %b%b%b%b, expected %b",
                     $realtime, when, wake_edges, bias_en, rst_int, clk_en, ready, want);
        end
    endtask

    // MONITOR
    always @(posedge clk) #1 check_outputs("after a rising edge");
    always @(negedge clk) #1 check_outputs("after a falling edge");
    always @(enable, rst_n) #1 check_outputs($sformatf("after enable %b rst_n %b", enable, rst_n));

    // Inputs change at odd sixteenths of a period after a rising edge. A change that met a
    // clock edge would make the outcome a race of the simulator, not a property of the design.
    task automatic at_phase(input int edges, input int phase);
        repeat (edges) @(posedge clk);
        #(PERIOD * (phase + 0.5) / 8.0);
    endtask

    initial begin
        #(PERIOD * 20000);
        $fatal(1, "testbench did not finish");
    end

    initial begin
        // POWER-UP WITH ENABLE HIGH UNDER RST_N
        enable = 1'b1;
        #(PERIOD * 2.1);
        monitoring = 1'b1;
        rst_n = 1'b0;
        at_phase(6, 2);
        rst_n = 1'b1;
        at_phase(READY_EDGES + 6, 0);

        // ENABLE LOW PULSES
        foreach (widths[index]) begin
            for (int phase = 0; phase < 8; phase++) begin
                at_phase(delays[(phase + index) % 8], phase);
                enable = 1'b0;
                #(PERIOD * widths[index]);
                enable = 1'b1;
            end
        end

        // RST_N LOW PULSES
        for (int index = 0; index < 8; index += 2) begin
            for (int phase = 0; phase < 8; phase++) begin
                at_phase(delays[(phase + index + 1) % 8], phase);
                rst_n = 1'b0;
                #(PERIOD * widths[index]);
                rst_n = 1'b1;
            end
        end

        // OVERLAPPING LOWS
        at_phase(READY_EDGES + 2, 1);
        rst_n = 1'b0;
        at_phase(1, 3);
        enable = 1'b0;
        at_phase(2, 5);
        rst_n = 1'b1;
        at_phase(READY_EDGES + 2, 7);
        enable = 1'b1;
        at_phase(READY_EDGES + 2, 4);
        enable = 1'b0;
        at_phase(1, 6);
        rst_n = 1'b0;
        at_phase(1, 2);
        enable = 1'b1;
        at_phase(3, 0);
        rst_n = 1'b1;
        at_phase(READY_EDGES + 6, 0);

        if (checks == 0) $fatal(1, "no output was checked");
        $display("sequencer: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
