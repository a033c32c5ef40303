// Real-number model of the modulator loop around the wake-up sequencer.
`timescale 1ns / 1ps

module mica_delta_model #(
    parameter bit  IDEAL = 1'b0,
    parameter real CS1 = 1.0e-12,       // sampling capacitors, per side (netlist, AC at the corner)
    parameter real CI1 = 4.0e-12,
    parameter real CS2 = 0.25e-12,
    parameter real CR2 = 0.125e-12,
    parameter real CI2 = 0.5e-12,
    parameter real CP1 = 1.0e-12,       // summing nodes, per side (fitted from each step)
    parameter real CP2 = 1.0e-12,
    parameter real GAIN = 1.0e3,        // OTA DC gain (DC transfer)
    parameter real CUBIC = 0.0,         // V^-2 (DC transfer)
    parameter real GBW1 = 1.0e6,        // Hz (AC, each OTA in its own feedback and load)
    parameter real GBW2 = 1.0e6,
    parameter real VLIN = 0.5,          // V (gm curve)
    parameter real SLEW1 = 1.0e6,       // V/s (each integrator's step)
    parameter real SLEW2 = 1.0e6,
    parameter real CLIP_HIGH = 0.6,     // V (DC transfer)
    parameter real CLIP_LOW = -0.6,
    parameter real THERMAL1 = 0.0,      // V rms a sample at the wells (.noise and the phi2 bandwidth)
    parameter real THERMAL2 = 0.0,
    parameter real FLICKER = 0.0,       // V^2 (.noise)
    parameter real OFFSET = 0.0,        // comparator, V (worst of the mismatch set)
    parameter real TEMPERATURE = 27.0,
    parameter real VREF = 0.5,
    parameter int  SEED = 1
) (
    input  logic clk,
    input  logic enable,
    input  logic rst_n,
    input  real  vin,       // differential input, V
    output logic bit_out,
    output logic bias_en,
    output logic rst_int,
    output logic clk_en,
    output logic ready,
    output real  vo1,       // integrator outputs, differential
    output real  vo2
);

    localparam real PERIOD = 3.90625e-6;

    sequencer sequencer (
        .clk    (clk),
        .enable (enable),
        .rst_n  (rst_n),
        .bias_en(bias_en),
        .rst_int(rst_int),
        .clk_en (clk_en),
        .ready  (ready)
    );

    // FIRST INTEGRATOR
    integrator #(
        .IDEAL(IDEAL), .SHARED(1'b1), .CS(CS1), .CR(CS1), .CI(CI1), .CP(CP1),
        .GAIN_IN(0.25), .GAIN_REF(0.25), .VREF(VREF),
        .GAIN(GAIN), .CUBIC(CUBIC), .GBW(GBW1), .VLIN(VLIN), .SLEW(SLEW1),
        .CLIP_HIGH(CLIP_HIGH), .CLIP_LOW(CLIP_LOW),
        .THERMAL(THERMAL1), .FLICKER(FLICKER), .TEMPERATURE(TEMPERATURE),
        .PERIOD(PERIOD), .SEED(SEED)
    ) first (
        .clk(clk), .rst_int(rst_int), .bit_in(bit_out), .vin(vin), .vout(vo1)
    );

    // SECOND INTEGRATOR
    integrator #(
        .IDEAL(IDEAL), .SHARED(1'b0), .CS(CS2), .CR(CR2), .CI(CI2), .CP(CP2),
        .GAIN_IN(0.5), .GAIN_REF(0.25), .VREF(VREF),
        .GAIN(GAIN), .CUBIC(CUBIC), .GBW(GBW2), .VLIN(VLIN), .SLEW(SLEW2),
        .CLIP_HIGH(CLIP_HIGH), .CLIP_LOW(CLIP_LOW),
        .THERMAL(THERMAL2), .FLICKER(FLICKER), .TEMPERATURE(TEMPERATURE),
        .PERIOD(PERIOD), .SEED(SEED + 7)
    ) second (
        .clk(clk), .rst_int(rst_int), .bit_in(bit_out), .vin(vo1), .vout(vo2)
    );

    // COMPARATOR AND SR LATCH
    comparator_model #(.OFFSET(IDEAL ? 0.0 : OFFSET)) comparator (
        .clk(clk), .clk_en(clk_en), .vin(vo2), .bit_out(bit_out)
    );

endmodule
