// Runs the conversion control around the real-number model on a list of inputs from a file.
`timescale 1ns / 1ps
`include "menkap_weights.svh"

module menkap_run;
    import menkap_weights::*;

    localparam real PERIOD = 312.5;

    logic clk = 1'b0, pd = 1'b1;
    logic comp_p, comp_n, sample, reset_top, strobe, drive, valid;
    logic [STEPS-1:0] dac_p, dac_n;
    logic [CODE_BITS-1:0] code;

    sar_logic dut (.*);
    menkap_model model (.*);

    always #(PERIOD / 2) clk = ~clk;

    // +parameters= the model's figures, +inputs= a count and the differential inputs in volts,
    // +out= one code a line, +draws= a file of the capacitors' unit normals or "nominal", +noise= the noise seed.
    // The drawn network's figures, its weights in LSB of full scale and its drawn capacitors in units go to
    // the standard output.
    string parameter_file, input_file, output_file, draw_file;
    int in, out, count, noise;
    real value;

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_file) || !$value$plusargs("inputs=%s", input_file)
            || !$value$plusargs("out=%s", output_file) || !$value$plusargs("draws=%s", draw_file)
            || !$value$plusargs("noise=%d", noise))
            $fatal(1, "give +parameters= +inputs= +out= +draws= +noise=");
        model.load(parameter_file);
        if (draw_file != "nominal") model.load_draws(draw_file);
        model.seed = noise;
        $display("ratio_p = %.6f", model.ratio(0));
        $display("ratio_n = %.6f", model.ratio(1));
        $display("attenuation_p = %.6f", model.attenuation(0));
        $display("attenuation_n = %.6f", model.attenuation(1));
        $display("top_cap_ff_p = %.3f", model.node_top[0] * 1e15);
        $display("top_cap_ff_n = %.3f", model.node_top[1] * 1e15);
        $display("sampled_noise_uv_p = %.3f", model.sampled_rms(0) * 1e6);
        $display("sampled_noise_uv_n = %.3f", model.sampled_rms(1) * 1e6);
        for (int plate = 0; plate <= STEPS; plate++) begin
            $display("weight_p_%0d = %.6f", plate, model.share[0][plate] / model.total_share[0] * real'(1 << (CODE_BITS - 1)));
            $display("weight_n_%0d = %.6f", plate, model.share[1][plate] / model.total_share[1] * real'(1 << (CODE_BITS - 1)));
        end
        for (int side = 0; side < 2; side++) begin
            for (int plate = 0; plate <= STEPS; plate++) begin
                $display("units_%s_top_%0d = %.6f", side == 0 ? "p" : "n", plate, model.drawn_units(side, 0, plate));
                $display("units_%s_bridge_%0d = %.6f", side == 0 ? "p" : "n", plate, model.drawn_units(side, 1, plate));
            end
            $display("units_%s_coupling = %.6f", side == 0 ? "p" : "n", model.drawn_units(side, 2, 0));
        end

        in = $fopen(input_file, "r");
        if (in == 0) $fatal(1, "can't read %s", input_file);
        if ($fscanf(in, "%d", count) != 1 || count < 1) $fatal(1, "%s has no input count", input_file);
        out = $fopen(output_file, "w");

        #(3 * PERIOD) pd = 1'b0;
        for (int k = 0; k < count; k++) begin
            if ($fscanf(in, "%f", value) != 1) $fatal(1, "%s ends after %0d inputs", input_file, k);
            @(posedge reset_top);
            model.vin_p = value / 2.0;
            model.vin_n = -value / 2.0;
            @(posedge valid);
            #1 $fdisplay(out, "%0d", code);
        end
        $fclose(out);
        $finish;
    end

endmodule
