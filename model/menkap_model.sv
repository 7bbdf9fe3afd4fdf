// Real-number model of the Menkap DAC and comparator around the conversion control.
`timescale 1ns / 1ps

module menkap_model #(
    parameter int SEED = 1
) (
    input  logic        strobe,
    input  logic        sample,
    input  logic [10:0] dac_p,
    input  logic [10:0] dac_n,
    output logic        comp_p,
    output logic        comp_n
);

`include "menkap_weights.svh"

    // Set by the testbench: input and circuit errors, all in LSB of the 10-bit code
    real vin_lsb = 0.0;           // differential input, full scale is +-512
    real weight_error [STEPS];    // each step's weight less its digital weight
    real offset_lsb = 0.0;        // comparator offset
    real noise_lsb = 0.0;         // comparator noise, rms
    real settle_share = 0.0;      // share of the last move still missing at a decision

    real held, level, last_level;
    int  seed = SEED;

    initial for (int step = 0; step < STEPS; step++) weight_error[step] = 0.0;

    // SAMPLING
    always @(negedge sample) held = vin_lsb;

    // DAC LEVEL
    function automatic real dac_level(input logic [10:0] p, input logic [10:0] n);
        real sum = 0.0;
        for (int step = 0; step < STEPS; step++)
            sum += (real'(p[step]) - real'(n[step])) * (real'(WEIGHTS[8*step +: 8]) + weight_error[step]);
        return sum;
    endfunction

    always @(dac_p or dac_n) begin
        last_level = level;
        level = dac_level(dac_p, dac_n);
    end

    // DECISION
    // A Box-Muller pair from the seeded generator gives the noise of each decision.
    function automatic real gaussian();
        real u1, u2;
        u1 = (real'($urandom(seed) % 1000000) + 0.5) / 1000000.0;
        u2 = (real'($urandom(seed) % 1000000) + 0.5) / 1000000.0;
        seed = seed + 1;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
    endfunction

    always @(posedge strobe) begin
        real seen;
        seen = level - settle_share * (level - last_level) + offset_lsb + noise_lsb * gaussian();
        comp_p <= seen > held;
        comp_n <= !(seen > held);
    end

    initial begin
        comp_p = 1'b0;
        comp_n = 1'b1;
        level = 0.0;
        last_level = 0.0;
    end

endmodule
