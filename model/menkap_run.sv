// Runs the conversion control around the real-number model on a list of inputs from a file.
`timescale 1ns / 1ps

module menkap_run;

    localparam real PERIOD = 312.5;

    logic clk = 1'b0, pd = 1'b1;
    logic comp_p, comp_n, sample, reset_top, strobe, drive, valid;
    logic [10:0] dac_p, dac_n;
    logic [9:0] code;

    sar_logic dut (.*);
    menkap_model #(.SEED(1)) model (.*);

    always #(PERIOD / 2) clk = ~clk;

    // The file holds the model's parameters, then the count of inputs and the inputs, in volts:
    //   plate shares of the P half (12, dummy last), of the N half, vref, offset, noise rms,
    //   settling share, noise seed
    string input_file, output_file;
    int in, out, count, status, seed;
    real value;

    initial begin
        if (!$value$plusargs("in=%s", input_file) || !$value$plusargs("out=%s", output_file)) $fatal(1, "give +in= and +out=");
        in = $fopen(input_file, "r");
        if (in == 0) $fatal(1, "can't read %s", input_file);
        for (int plate = 0; plate < 12; plate++) status = $fscanf(in, "%f", model.plate_p[plate]);
        for (int plate = 0; plate < 12; plate++) status = $fscanf(in, "%f", model.plate_n[plate]);
        status = $fscanf(in, "%f %f %f %f %d", model.vref, model.offset_v, model.noise_v, model.settle_share, seed);
        model.seed = seed;
        status = $fscanf(in, "%d", count);
        if (status != 1 || count < 1) $fatal(1, "%s has no input count", input_file);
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
