// Conversion control of the Menkap SAR converter.
`timescale 1ns / 1ps
`include "menkap_weights.svh"

module sar_logic import menkap_weights::*; (
    input  logic                 clk,
    input  logic                 pd,
    input  logic                 comp_p,
    input  logic                 comp_n,
    output logic                 sample,
    output logic                 reset_top,
    output logic                 strobe,
    output logic                 drive,
    output logic [STEPS-1:0]     dac_p,
    output logic [STEPS-1:0]     dac_n,
    output logic [CODE_BITS-1:0] code,
    output logic                 valid
);

    // PHASES
    // 0 to 6 hold the DAC while the bias wakes, 7 acts as cycle 15, 8 to 23 are conversion cycles 0 to 15
    localparam logic [4:0] WAKE_LAST = 5'd7;
    localparam logic [4:0] FIRST_CYCLE = 5'd8;
    localparam logic [4:0] LAST_CYCLE = 5'd23;

    // POWER-DOWN SYNCHRONISER
    logic [1:0] pd_sync;
    logic       rst;

    always_ff @(posedge clk or posedge pd)
        if (pd) pd_sync <= 2'b11;
        else    pd_sync <= {pd_sync[0], 1'b0};

    assign rst = pd_sync[1];

    // CLOCK GATE
    logic gclk;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(~rst), .GCLK(gclk));
`else
    logic gate_open;
    always_latch
        if (!clk) gate_open = ~rst;
    assign gclk = clk & gate_open;
`endif

    // PHASE COUNTER
    logic [4:0] phase;
    logic [3:0] cycle;  // conversion cycle, valid from FIRST_CYCLE on
    logic       converting;

    always_ff @(posedge gclk or posedge rst)
        if (rst)                      phase <= 5'd0;
        else if (phase == LAST_CYCLE) phase <= FIRST_CYCLE;
        else                          phase <= phase + 5'd1;

    assign converting = phase >= FIRST_CYCLE;
    assign cycle = 4'(phase - FIRST_CYCLE);

    // CONTROL EDGES
    // Each output is the AND of a rising-edge and a falling-edge register, and only one of them moves at
    // any edge, so the outputs cannot glitch.
    logic track_rise, track_fall, drive_rise, drive_fall, top_hold, strobe_arm;

    always_ff @(posedge gclk or posedge rst)
        if (rst) begin
            track_rise <= 1'b0;
            drive_rise <= 1'b1;
            top_hold   <= 1'b1;
            strobe_arm <= 1'b0;
        end else begin
            track_rise <= next_converting(phase) && next_cycle(phase) <= 4'd2;
            drive_rise <= !next_converting(phase) || next_cycle(phase) >= 4'd3;
            top_hold   <= !next_converting(phase) || next_cycle(phase) <= 4'd1;
            strobe_arm <= next_converting(phase) && next_cycle(phase) >= 4'd3 && next_cycle(phase) <= 4'd14;
        end

    always_ff @(negedge gclk or posedge rst)
        if (rst) begin
            track_fall <= 1'b0;
            drive_fall <= 1'b1;
        end else begin
            track_fall <= phase == WAKE_LAST || converting && (cycle == 4'd15 || cycle <= 4'd1);
            drive_fall <= !converting && phase != WAKE_LAST || converting && cycle >= 4'd2 && cycle <= 4'd14;
        end

    assign sample    = track_rise & track_fall;
    assign drive     = drive_rise & drive_fall;
    assign reset_top = top_hold;
    assign strobe    = strobe_arm & ~clk;

    function automatic logic next_converting(input logic [4:0] now);
        return now >= WAKE_LAST;
    endfunction

    function automatic logic [3:0] next_cycle(input logic [4:0] now);
        return (now == LAST_CYCLE || now < FIRST_CYCLE) ? 4'd0 : 4'(now - FIRST_CYCLE + 5'd1);
    endfunction

    // SEARCH
    // The 16-cycle frame holds eleven steps and the final decision.
    if (STEPS != 11) $error("the conversion frame holds 11 steps, the weights have %0d", STEPS);

    // Decision j comes from the strobe of cycle j + 2 and is read at the next rising edge.
    // In power-down every plate is at GND. The wake cycles set the plates neutral, as a conversion
    // leaves them: the first sample then kicks the top plates no further than any later one. From all plates at GND, a sample lifts both top plates together, and at 1.62 V
    // their reset switches could not bring them back to vcm in time.
    logic [STEPS-1:0] plus;
    logic             up;

    assign up = comp_n & ~comp_p;  // top_p below top_n: the DAC is under the input

    always_ff @(posedge gclk or posedge rst)
        if (rst) begin
            dac_p <= '0;
            dac_n <= '0;
            plus  <= '0;
        end else if (!converting || cycle == 4'd2) begin
            dac_p <= NEUTRAL_HIGH;
            dac_n <= NEUTRAL_HIGH;
        end else if (converting && cycle >= 4'd3 && cycle <= 4'd13) begin
            dac_p[cycle - 4'd3] <= up;
            dac_n[cycle - 4'd3] <= ~up;
            plus[cycle - 4'd3]  <= up;
        end

    // RESULT
    logic [CODE_BITS-1:0] total;

    always_comb begin
        total = '0;
        for (int step = 0; step < STEPS; step++)
            if (plus[step]) total = total + (CODE_BITS'(WEIGHTS[WEIGHT_BITS*step +: WEIGHT_BITS]) << 1);
    end

    always_ff @(posedge gclk or posedge rst)
        if (rst) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            if (converting && cycle == 4'd14) code <= total | CODE_BITS'(up);
            valid <= converting && cycle == 4'd14;
        end

endmodule
