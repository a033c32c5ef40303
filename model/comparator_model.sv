// Latched comparator: decides at the start of phi1 and holds the bit for a clock.
`timescale 1ns / 1ps

module comparator_model #(
    parameter real OFFSET = 0.0  // input that balances the latch, V (comparator bench, worst sample)
) (
    input  logic clk,
    input  logic clk_en,
    input  real  vin,
    output logic bit_out
);

    initial bit_out = 1'b0;

    always @(posedge clk) if (clk_en) bit_out <= (vin >= OFFSET);

endmodule
