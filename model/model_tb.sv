// Drives the loop model with a tone, a DC level or a file of samples and writes its bits.
`timescale 1ns / 1ps

module model_tb;

    `include "model_parameters.svh"

    localparam real HALF_PERIOD = 1953.125;  // ns, 256 kHz

    logic clk = 1'b0;
    logic enable = 1'b0;
    logic rst_n = 1'b0;
    real  vin = 0.0;
    logic bit_out, bias_en, rst_int, clk_en, ready;
    real  vo1, vo2;

    mica_delta_model #(
        .IDEAL(`MODEL_IDEAL), .CS1(`MODEL_CS1), .CI1(`MODEL_CI1), .CS2(`MODEL_CS2),
        .CR2(`MODEL_CR2), .CI2(`MODEL_CI2), .CP1(`MODEL_CP1), .CP2(`MODEL_CP2),
        .GAIN(`MODEL_GAIN), .CUBIC(`MODEL_CUBIC), .GBW1(`MODEL_GBW1), .GBW2(`MODEL_GBW2),
        .VLIN(`MODEL_VLIN), .SLEW1(`MODEL_SLEW1), .SLEW2(`MODEL_SLEW2),
        .CLIP_HIGH(`MODEL_CLIP_HIGH), .CLIP_LOW(`MODEL_CLIP_LOW), .THERMAL1(`MODEL_THERMAL1),
        .THERMAL2(`MODEL_THERMAL2), .FLICKER(`MODEL_FLICKER), .OFFSET(`MODEL_OFFSET),
        .TEMPERATURE(`MODEL_TEMPERATURE), .SEED(`MODEL_SEED)
    ) dut (
        .clk(clk), .enable(enable), .rst_n(rst_n), .vin(vin), .bit_out(bit_out),
        .bias_en(bias_en), .rst_int(rst_int), .clk_en(clk_en), .ready(ready),
        .vo1(vo1), .vo2(vo2)
    );

    always #(HALF_PERIOD) clk = ~clk;

    integer samples, cycles, out, source, status, count;
    real    amplitude, level, peak1, peak2;
    string  bits_file, stimulus_file;

    initial begin
        if (!$value$plusargs("samples=%d", samples)) samples = 1024;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
        if (!$value$plusargs("dc=%f", level)) level = 0.0;
        if (!$value$plusargs("bits=%s", bits_file)) bits_file = "bits.txt";
        source = 0;
        if ($value$plusargs("stimulus=%s", stimulus_file)) begin
            source = $fopen(stimulus_file, "r");
            if (source == 0) begin
                $display("model_tb: cannot open %s", stimulus_file);
                $fatal(1);
            end
        end
        out = $fopen(bits_file, "w");
        if (out == 0) begin
            $display("model_tb: cannot write %s", bits_file);
            $fatal(1);
        end

        // WAKE-UP
        #(3 * HALF_PERIOD) rst_n = 1'b1;
        #(2 * HALF_PERIOD) enable = 1'b1;
        // The bit is read and the next sample applied in mid phi1, a quarter period after the
        // decision, so that neither races the model's own clock edges.
        do begin
            @(posedge clk);
            #(HALF_PERIOD / 2);
        end while (rst_int !== 1'b0);

        // CONVERSION
        peak1 = 0.0;
        peak2 = 0.0;
        for (count = 0; count < samples; count++) begin
            if (bit_out !== 1'b0 && bit_out !== 1'b1) begin
                $display("model_tb: unknown bit at sample %0d", count);
                $fatal(1);
            end
            $fwrite(out, "%0d", bit_out);
            if (source != 0) begin
                status = $fscanf(source, "%f", vin);
                if (status != 1) begin
                    $display("model_tb: %s ends at sample %0d", stimulus_file, count);
                    $fatal(1);
                end
            end else begin
                vin = level + amplitude * $sin(2.0 * 3.14159265358979 * cycles * count / samples);
            end
            if ((vo1 < 0 ? -vo1 : vo1) > peak1) peak1 = vo1 < 0 ? -vo1 : vo1;
            if ((vo2 < 0 ? -vo2 : vo2) > peak2) peak2 = vo2 < 0 ? -vo2 : vo2;
            @(posedge clk);
            #(HALF_PERIOD / 2);
        end
        $fwrite(out, "\n");
        $fclose(out);
        $display("model_tb: samples = %0d", samples);
        $display("model_tb: ready = %0d", ready);
        $display("model_tb: peak1_v = %.6g", peak1);
        $display("model_tb: peak2_v = %.6g", peak2);
        $finish;
    end

endmodule
