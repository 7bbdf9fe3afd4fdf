// Real-number model of the Menkap capacitor DAC and comparator, in volts at the top plates.
`timescale 1ns / 1ps

module menkap_model #(
    parameter int SEED = 1
) (
    input  logic        strobe,
    input  logic        sample,
    input  logic        reset_top,
    input  logic        drive,
    input  logic [10:0] dac_p,
    input  logic [10:0] dac_n,
    output logic        comp_p,
    output logic        comp_n
);

`include "menkap_weights.svh"

    // CIRCUIT
    // Each plate's share is the top-plate volts for one volt on that bottom plate, dummy last. Mismatch,
    // bridge parasitics, stray coupling and top-plate attenuation all enter through these shares.
    real plate_p [12];
    real plate_n [12];
    real vref = 1.2;
    real offset_v = 0.0;          // comparator offset, referred to its input
    real noise_v = 0.0;           // comparator noise, rms, referred to its input
    real settle_share = 0.0;      // share of the last DAC move still missing at a strobe
    int  seed = SEED;

    // INPUT
    real vin_p = 0.0, vin_n = 0.0;  // differential halves about the input common mode

    real held_p, held_n, level, last_level;

    initial begin
        for (int plate = 0; plate < 11; plate++) begin
            plate_p[plate] = real'(WEIGHTS[8*plate +: 8]) / 512.0;
            plate_n[plate] = plate_p[plate];
        end
        plate_p[11] = 1.0 / 512.0;
        plate_n[11] = 1.0 / 512.0;
        comp_p = 1'b0;
        comp_n = 1'b1;
        level = 0.0;
        last_level = 0.0;
    end

    // SAMPLING
    // The top plates open at the fall of reset_top, which fixes the charge of each half.
    always @(negedge reset_top) begin
        held_p = vin_p;
        held_n = vin_n;
    end

    // TOP-PLATE DIFFERENCE
    function automatic real difference();
        real top_p = 0.0, top_n = 0.0;
        for (int plate = 0; plate < 11; plate++) begin
            top_p += plate_p[plate] * (vref * real'(dac_p[plate]) - held_p);
            top_n += plate_n[plate] * (vref * real'(dac_n[plate]) - held_n);
        end
        top_p += plate_p[11] * (vref * real'(drive) - held_p);
        top_n += plate_n[11] * (vref * real'(drive) - held_n);
        return top_p - top_n;
    endfunction

    always @(dac_p or dac_n or drive) begin
        last_level = level;
        level = difference();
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
        seen = level - settle_share * (level - last_level) + offset_v + noise_v * gaussian();
        comp_p <= seen > 0.0;
        comp_n <= !(seen > 0.0);
    end

endmodule
