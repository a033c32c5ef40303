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

    localparam int RELEASE_COUNT = 8;
    localparam int READY_COUNT = 32;

    logic       clear_n;  // enable and rst_n, cleared asynchronously
    logic       sync_first;
    logic       sync_enable;
    logic       count_clk;
    logic [5:0] count;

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

    // CLOCK COUNTER
    always_ff @(posedge count_clk or negedge clear_n) begin
        if (!clear_n) count <= '0;
        else if (count != READY_COUNT[5:0]) count <= count + 6'd1;
    end

    // OUTPUTS
    assign bias_en = clear_n;
    assign clk_en  = sync_enable;
    assign rst_int = (count < RELEASE_COUNT[5:0]);
    assign ready   = (count == READY_COUNT[5:0]);

endmodule
