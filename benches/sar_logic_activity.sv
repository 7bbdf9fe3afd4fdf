// Gate-level conversion control that records its activity from the first valid code on.
`timescale 1ns / 1ps

module sar_logic_activity (
    input  logic        clk,
    input  logic        pd,
    input  logic        comp_p,
    input  logic        comp_n,
    output logic        sample,
    output logic        reset_top,
    output logic        strobe,
    output logic        drive,
    output logic [10:0] dac_p,
    output logic [10:0] dac_n,
    output logic [9:0]  code,
    output logic        valid
);

    sar_logic dut (.*);

    // The wake-up is left out, so the activity is that of back-to-back conversions
    initial begin
        @(posedge valid);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
    end

endmodule
