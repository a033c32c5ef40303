// Switched-capacitor integrator with its bulk-driven OTA, as differential real numbers.
`timescale 1ns / 1ps

module integrator #(
    parameter bit  IDEAL = 1'b0,        // loop coefficients only, every impairment off
    parameter bit  SHARED = 1'b1,       // input and reference share the sampling capacitor (Cs1)
    parameter real CS = 1.0e-12,        // sampling capacitor, per side (netlist, AC at the corner)
    parameter real CR = 1.0e-12,        // reference capacitor, per side; CS when SHARED
    parameter real CI = 4.0e-12,        // integrating capacitor, per side
    parameter real CP = 1.0e-12,        // summing node to ground, per side (fitted from the step)
    parameter real GAIN_IN = 0.25,      // ideal input coefficient (b1 or c1)
    parameter real GAIN_REF = 0.25,     // ideal reference coefficient (a1 or a2)
    parameter real VREF = 0.5,          // differential reference
    parameter real GAIN = 1.0e3,        // OTA DC gain (DC transfer)
    parameter real CUBIC = 0.0,         // third-order term of the static input, V^-2 (DC transfer)
    parameter real GBW = 1.0e6,         // OTA unity-gain frequency, Hz (AC)
    parameter real VLIN = 0.5,          // pair's linear range, full current over gm (gm curve)
    parameter real SLEW = 1.0e6,        // largest output rate, V/s (step)
    parameter real CLIP_HIGH = 0.6,     // output swing limits, V (DC transfer)
    parameter real CLIP_LOW = -0.6,
    parameter real THERMAL = 0.0,       // sampled thermal noise at the wells, V rms (.noise)
    parameter real FLICKER = 0.0,       // flicker coefficient K of K/f at the wells, V^2 (.noise)
    parameter real TEMPERATURE = 27.0,  // C, for kT/C
    parameter real PERIOD = 3.90625e-6,
    parameter int  SUBSTEPS = 6,        // integration steps a phase
    parameter int  SEED = 1
) (
    input  logic clk,      // high in phi1, low in phi2
    input  logic rst_int,  // outputs and summing nodes shorted
    input  logic bit_in,   // stored bit, selects the reference in phi2
    input  real  vin,      // sampled at the end of phi1
    output real  vout
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  POLES = 12;             // flicker: one-pole sections, half a decade apart
    localparam real LOWEST_POLE = 0.3;      // Hz, below the record's first bin
    localparam real POLE_RATIO = 3.16227766;
    localparam real UNIT = 1.0e6;           // $dist_normal returns integers

    real vo = 0.0;       // differential output
    real charge = 0.0;   // summing-node charge, differential, with the plates' voltages counted apart
    real noise = 0.0;    // OTA input noise held over one clock
    real flicker_state[POLES];
    real flicker_pole[POLES];
    real flicker_drive[POLES];
    integer seed_thermal = SEED;
    integer seed_flicker = SEED + 1000;
    integer seed_ktc = SEED + 2000;

    // Each section has variance K ln(ratio), so that together they give K/f. The sections
    // start from a draw of that variance, as the slowest would not settle within a record.
    initial begin
        for (int k = 0; k < POLES; k++) begin
            flicker_pole[k] = $exp(-2.0 * 3.14159265358979 * LOWEST_POLE * POLE_RATIO ** k * PERIOD);
            flicker_drive[k] = $sqrt(FLICKER * $ln(POLE_RATIO) * (1.0 - flicker_pole[k] ** 2));
            flicker_state[k] = $sqrt(FLICKER * $ln(POLE_RATIO)) * $dist_normal(seed_flicker, 0, UNIT) / UNIT;
        end
        vout = 0.0;
    end

    // Input the OTA needs to hold its output (DC transfer)
    function automatic real static_input(real output_voltage);
        return output_voltage / GAIN + CUBIC * output_voltage ** 3;
    endfunction

    // One phase of settling. The target (pair input plus the static input) decays with the
    // closed loop's time constant, and the secant of the gm curve keeps each step exact in
    // the linear case, so a few steps a phase suffice.
    task automatic settle(input real plates, input real total);
        real step, error, pair_input, secant, decay, change, target;
        step = PERIOD / 2.0 / SUBSTEPS;
        for (int k = 0; k < SUBSTEPS; k++) begin
            error = (charge + plates + CI * vo) / total;
            pair_input = error + noise;
            secant = (pair_input == 0.0) ? 1.0 : VLIN * $tanh(pair_input / VLIN) / pair_input;
            decay = $exp(-(CI / total) * 2.0 * 3.14159265358979 * GBW * secant * step);
            target = pair_input + static_input(vo);
            change = -target * (1.0 - decay) * total / CI;
            if (change > SLEW * step) change = SLEW * step;
            if (change < -SLEW * step) change = -SLEW * step;
            vo = vo + change;
            if (vo > CLIP_HIGH) vo = CLIP_HIGH;
            if (vo < CLIP_LOW) vo = CLIP_LOW;
        end
    endtask

    // PHASE 2: INTEGRATE
    // Cs (and Cr) top plates join the summing node. Their sampled charge enters the node's
    // charge; the bottom plates then sit at the reference and at vcm.
    real sampled, feedback, plates, total, attached;
    always @(negedge clk) begin
        if (rst_int) begin
            vo = 0.0;
            charge = 0.0;
        end else begin
            sampled = vin;
            feedback = bit_in ? VREF : -VREF;
            if (IDEAL) begin
                vo = vo + GAIN_IN * sampled - GAIN_REF * feedback;
            end else begin
                // kT/C of both phases, 2kT/C differential each
                charge = charge + $dist_normal(seed_ktc, 0, UNIT) / UNIT
                       * $sqrt(4.0 * BOLTZMANN * (TEMPERATURE + 273.15) * (SHARED ? CS : CS + CR));
                noise = $dist_normal(seed_thermal, 0, UNIT) / UNIT * THERMAL;
                for (int k = 0; k < POLES; k++) begin
                    flicker_state[k] = flicker_pole[k] * flicker_state[k]
                                     + flicker_drive[k] * $dist_normal(seed_flicker, 0, UNIT) / UNIT;
                    noise = noise + flicker_state[k];
                end
                charge = charge - CS * sampled;
                plates = SHARED ? CS * feedback : CR * feedback;
                total = SHARED ? CS + CP + CI : CS + CR + CP + CI;
                settle(plates, total);
                // top plates leave with their charge
                attached = SHARED ? CS : CS + CR;
                charge = charge - (attached * (charge + plates + CI * vo) / total - plates);
            end
        end
        vout <= vo;
    end

    // PHASE 1: HOLD
    always @(posedge clk) begin
        if (!rst_int && !IDEAL) begin
            settle(0.0, CP + CI);
            vout <= vo;
        end
    end

endmodule
