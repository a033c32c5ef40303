// Wake-up sequencer of the modulator: bias, integrator reset and ready from enable.
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic enable,
    input  logic rst_n,
    output logic bias_en,
    output logic rst_int,
    output logic clk_en,
    output logic ready
);

    logic clear_n;  // enable and rst_n, cleared asynchronously
    logic sync_first;
    logic sync_enable;
    logic count_clk;
    logic released;  // counter domain, unpowered while bias_en is low
    logic count_ready;  // counter domain

    assign clear_n = enable & rst_n;

    // ENABLE SYNCHRONISER
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync_first  <= 1'b0;
            sync_enable <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_enable <= sync_first;
        end
    end

    // Only the two synchroniser flip-flops see the clock in power-down, so the
    // counter runs from the kit's latch-based clock gate.
    sg13g2_lgcp_1 count_gate (
        .CLK (clk),
        .GATE(sync_enable),
        .GCLK(count_clk)
    );

    // COUNTER DOMAIN
    // The counter sits on a rail that a header cuts while bias_en is low. It is held in
    // reset by the synchronised enable, which rises two clocks after the rail is switched on.
    sequencer_counter counter (
        .clk     (count_clk),
        .reset_n (sync_enable),
        .released(released),
        .ready   (count_ready)
    );

    // OUTPUT ISOLATION
    // Always-on kit gates, instantiated so that synthesis cannot restructure them. While the
    // synchronised enable is low they hold rst_int high and ready low, and a floating counter
    // output only meets an open series NMOS. The two inputs of a gate never change in
    // opposite directions, so neither output can glitch.
    sg13g2_nand2_1 rst_int_gate (
        .A(sync_enable),
        .B(released),
        .Y(rst_int)
    );
    sg13g2_and2_1 ready_gate (
        .A(sync_enable),
        .B(count_ready),
        .X(ready)
    );

    assign bias_en = clear_n;
    assign clk_en  = sync_enable;

endmodule

module sequencer_counter (
    input  logic clk,
    input  logic reset_n,
    output logic released,
    output logic ready
);

    localparam int RELEASE_COUNT = 8;
    localparam int READY_COUNT = 32;

    logic [4:0] count;

    // CLOCK COUNTER
    // The outputs are registered on the edge that takes the count to 8 and to 32, and the
    // count stops once ready is set.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count    <= '0;
            released <= 1'b0;
            ready    <= 1'b0;
        end else begin
            if (!ready) count <= count + 5'd1;
            if (count == 5'(RELEASE_COUNT - 1)) released <= 1'b1;
            if (count == 5'(READY_COUNT - 1)) ready <= 1'b1;
        end
    end

endmodule
