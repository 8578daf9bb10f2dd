// Counts feedback-divider edges over a window opened and closed from the reference domain.
`timescale 1ns / 1ps

module band_counter (
    input  wire       fdiv,
    input  wire       rst_n,      // fdiv-domain reset, released on fdiv
    input  wire       window,     // ref-domain level, high for the count window
    output reg  [9:0] count,
    output reg        counting    // back to the ref domain through its own synchroniser
);

    // WINDOW SYNCHRONISER
    reg [1:0] window_sync;

    always @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) window_sync <= 2'b00;
        else        window_sync <= {window_sync[0], window};
    end

    // COUNTER
    // The count is read in the ref domain only after counting has been seen low there, so
    // every bit has been still for at least two ref cycles and no bit can be caught moving.
    always @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            count    <= 10'd0;
            counting <= 1'b0;
        end else begin
            counting <= window_sync[1];
            if (window_sync[1] && !counting) count <= 10'd1;
            else if (window_sync[1] && count != 10'h3ff) count <= count + 10'd1;
        end
    end

endmodule
