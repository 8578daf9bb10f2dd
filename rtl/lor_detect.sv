// Flags loss of reference when 64 feedback-divider cycles pass without a reference edge.
`timescale 1ns / 1ps

module lor_detect (
    input  wire fdiv,
    input  wire fdiv_rst_n,   // fdiv-domain reset
    input  wire ref_clk,
    input  wire ref_rst_n,    // ref-domain reset
    output reg  lor
);

    localparam int LIMIT = 64;

    // REFERENCE TOGGLE
    reg ref_toggle;

    always @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ref_toggle <= 1'b0;
        else            ref_toggle <= ~ref_toggle;
    end

    // TOGGLE SYNCHRONISER
    reg [2:0] toggle_sync;

    always @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) toggle_sync <= 3'b000;
        else             toggle_sync <= {toggle_sync[1:0], ref_toggle};
    end

    wire ref_edge = toggle_sync[2] ^ toggle_sync[1];

    // SILENCE COUNTER
    // lor stays set until a reference edge arrives, whatever the count does, so the release
    // always waits for ref to return.
    reg [5:0] quiet;

    always @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            quiet <= 6'd0;
            lor   <= 1'b0;
        end else if (ref_edge) begin
            quiet <= 6'd0;
            lor   <= 1'b0;
        end else if (quiet == 6'(LIMIT - 1)) begin
            lor   <= 1'b1;
        end else begin
            quiet <= quiet + 6'd1;
        end
    end

endmodule
