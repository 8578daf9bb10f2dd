// Lock flag and output-gate enable, counted on the reference clock.
`timescale 1ns / 1ps

module lock_detect (
    input  wire ref_clk,
    input  wire rst_n,
    input  wire lock_ok,  // from the PFD, settled half a cycle before the rising edge
    input  wire tune_ok,  // from the pump window comparators, asynchronous
    input  wire lor,      // loss of reference, open loop or failed calibration, asynchronous
    output reg  lock,
    output wire gate_en
);

    localparam int GOOD_CYCLES = 64;
    localparam int MISS_CYCLES = 4;

    // LOSS OF REFERENCE HOLD
    // lor sets the hold flops at once and clears every counting flop through them. The hold
    // then needs two rising edges of ref to let go, so release waits for ref to come back
    // and the counting flops leave reset in step with it. The gate in front of the
    // asynchronous set can only glitch towards clearing, which is the safe side.
    wire      hold_set_n = rst_n & ~lor;
    reg [1:0] hold;

    always @(posedge ref_clk or negedge hold_set_n) begin
        if (!hold_set_n) hold <= 2'b11;
        else             hold <= {hold[0], 1'b0};
    end

    wire clear_n = ~hold[1];

    // TUNE WINDOW SYNCHRONISER
    reg [1:0] tune_sync;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) tune_sync <= 2'b00;
        else        tune_sync <= {tune_sync[0], tune_ok};
    end

    wire good = lock_ok & tune_sync[1];

    // LOCK COUNTERS
    reg [5:0] good_count;
    reg [1:0] miss_count;

    always @(posedge ref_clk or negedge clear_n) begin
        if (!clear_n) begin
            lock       <= 1'b0;
            good_count <= 6'd0;
            miss_count <= 2'd0;
        end else if (!lock) begin
            miss_count <= 2'd0;
            if (!good) begin
                good_count <= 6'd0;
            end else if (good_count == 6'(GOOD_CYCLES - 1)) begin
                lock       <= 1'b1;
                good_count <= 6'd0;
            end else begin
                good_count <= good_count + 6'd1;
            end
        end else begin
            good_count <= 6'd0;
            if (good) begin
                miss_count <= 2'd0;
            end else if (miss_count == 2'(MISS_CYCLES - 1)) begin
                lock       <= 1'b0;
                miss_count <= 2'd0;
            end else begin
                miss_count <= miss_count + 2'd1;
            end
        end
    end

    // GATE ENABLE
    // The gate enable is the lock flag itself, so the outputs open on lock and close with
    // it, on loss of reference too.
    assign gate_en = lock;

endmodule
