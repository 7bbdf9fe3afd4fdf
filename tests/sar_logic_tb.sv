// Self-checking testbench of the conversion control around the real-number model.
`timescale 1ns / 1ps
`include "menkap_weights.svh"

module sar_logic_tb;
    import menkap_weights::*;

    localparam real PERIOD = 312.5;
    localparam real FULL_SCALE_LSB = 512.0;
    localparam real LSB = 1.2 / 512.0;  // volts, with vref at 1.2 V

    logic clk = 1'b0, pd = 1'b1;
    logic comp_p, comp_n, sample, reset_top, strobe, drive, valid;
    logic [STEPS-1:0] dac_p, dac_n;
    logic [CODE_BITS-1:0] code;

    int failures = 0, unknown = 0, overlaps = 0, conversions = 0;
    bit checking_reset = 1'b0;

    sar_logic dut (.*);
    menkap_model #(.SEED(7)) model (.*);

    always #(PERIOD / 2) clk = ~clk;

    // SAMPLE AND DRIVE NEVER TOGETHER
    always @(sample or drive)
        if (sample === 1'b1 && drive === 1'b1) begin
            overlaps++;
            $display("sample and drive high together at %0t", $time);
        end

    // UNKNOWN OUTPUTS
    task automatic count_unknown(input string where);
        logic [35:0] outputs;
        outputs = {sample, reset_top, strobe, drive, dac_p, dac_n, code, valid};
        if (^outputs === 1'bx) begin
            unknown++;
            $display("unknown output %b %s", outputs, where);
        end
    endtask

    always @(clk) if (checking_reset) count_unknown("after reset");

    function automatic int ideal_code(input real vin);
        real shifted = vin + FULL_SCALE_LSB;
        int found = $rtoi($floor(shifted));
        return found < 0 ? 0 : found > 1023 ? 1023 : found;
    endfunction

    // ONE CONVERSION
    // Random inputs sit 0.005 LSB off the code edges, where a tie would leave the code to rounding.
    // The input is set before the sampling instant and judged at the next valid.
    task automatic convert(input real vin, input real shift, input int slack, input string name);
        int want;
        @(posedge reset_top);
        model.vin_p = vin * LSB / 2.0;
        model.vin_n = -vin * LSB / 2.0;
        @(posedge valid);
        #1;
        want = ideal_code(vin - shift);
        conversions++;
        if (int'(code) > want + slack || int'(code) + slack < want) begin
            failures++;
            $display("FAIL %s: input %0.3f LSB gave code %0d, ideal %0d", name, vin, code, want);
        end
    endtask

    // WAKE FROM POWER-DOWN
    task automatic wake_at(input real offset);
        real released;
        pd = 1'b1;
        #(3 * PERIOD);
        @(posedge clk);
        #(offset);
        pd = 1'b0;
        released = $realtime;
        checking_reset = 1'b1;
        @(posedge valid);
        if ($realtime - released > 10000.0) begin
            failures++;
            $display("FAIL wake: first code %0.1f ns after release at offset %0.1f", $realtime - released, offset);
        end
    endtask

    real inputs [] = '{-511.7, -300.7, -24.0, -0.2, 0.0, 0.4, 1.5, 137.25, 255.9, 511.6, 600.0, -600.0};
    int seed = 11;

    initial begin
        // Reset state while pd is held
        #(2 * PERIOD);
        count_unknown("in power-down");
        if (drive !== 1'b1 || sample !== 1'b0 || reset_top !== 1'b1 || dac_p !== '0 || dac_n !== '0) begin
            failures++;
            $display("FAIL power-down state: drive %b sample %b reset_top %b", drive, sample, reset_top);
        end

        // Release at several clock phases
        wake_at(0.0);
        wake_at(37.0);
        wake_at(101.0);
        wake_at(156.25);
        wake_at(160.0);
        wake_at(290.0);

        // Ideal comparator
        foreach (inputs[i]) convert(inputs[i], 0.0, 0, "ideal");
        for (int k = 0; k < 200; k++)
            convert((real'($urandom(seed) % 102400) / 100.0) - 512.0 + 0.005, 0.0, 0, "ideal random");

        // Settling errors inside the redundancy leave at most the last steps' LSB
        // 82 ns leaves 15 % of each step at the strobe half a cycle later.
        model.tau_ns = 82.0;
        for (int k = 0; k < 100; k++)
            convert((real'($urandom(seed) % 102200) / 100.0) - 511.0 + 0.005, 0.0, 1, "settling");
        model.tau_ns = 0.0;

        // A comparator that flips 3 LSB up reads every input 3 LSB higher
        model.offset_v = 3.0 * LSB;
        for (int k = 0; k < 50; k++)
            convert((real'($urandom(seed) % 100000) / 100.0) - 500.0 + 0.005, -3.0, 0, "offset");
        model.offset_v = 0.0;

        $display("conversions = %0d", conversions);
        $display("overlaps = %0d", overlaps);
        $display("failures = %0d", failures + overlaps);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #(50_000_000);
        $display("FAIL time-out");
        $display("failures = %0d", failures + overlaps + 1);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
