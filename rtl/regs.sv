// Register block on the reference clock: divide ratio, control, band, trim table and status.
`timescale 1ns / 1ps

module regs #(
    parameter logic [23:0] FRAC_RESET = 24'd10066330,  // 0.6
    parameter logic [4:0]  NINT_RESET = 5'd24,
    parameter logic [2:0]  CTRL_RESET = 3'd0,
    parameter logic [3:0]  BAND_RESET = 4'd8
) (
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire [7:0]  addr,
    input  wire [7:0]  wdata,
    input  wire        we,
    output reg  [7:0]  rdata,

    output reg  [23:0] frac,
    output reg  [4:0]  nint,
    output reg         start,
    output reg         band_force,
    output reg         skip_bias,
    output reg  [3:0]  band_set,

    output wire        trim_write,
    output reg  [3:0]  trim_index,
    input  wire [4:0]  trim_data,

    input  wire [3:0]  band,
    input  wire [3:0]  target_band,
    input  wire        lock,
    input  wire        cal_fail,
    input  wire        lor,
    input  wire        busy
);

    // ADDRESS MAP
    localparam logic [7:0] FRAC0  = 8'h00;
    localparam logic [7:0] FRAC1  = 8'h01;
    localparam logic [7:0] FRAC2  = 8'h02;
    localparam logic [7:0] NINT   = 8'h03;
    localparam logic [7:0] CTRL   = 8'h04;
    localparam logic [7:0] BAND   = 8'h05;
    localparam logic [7:0] TRIMA  = 8'h06;
    localparam logic [7:0] TRIMD  = 8'h07;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] TBAND  = 8'h09;

    // 25.2 is 25 + 3355443.2 / 2^24
    localparam logic [23:0] FRAC_MAX_25 = 24'd3355443;

    // RATIO CHECK
    // FRAC is staged byte by byte and loaded with NINT, so the ratio changes in one step
    // and a refused ratio never reaches the MASH, the trim index or the sequencer.
    reg  [23:0] frac_stage;
    reg         bad_ratio;
    wire [4:0]  nint_new = wdata[4:0];
    wire        ratio_ok = wdata[7:5] == 3'd0
                         && (nint_new == 5'd24 || (nint_new == 5'd25 && frac_stage <= FRAC_MAX_25));

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            frac       <= FRAC_RESET;
            frac_stage <= FRAC_RESET;
            nint       <= NINT_RESET;
            bad_ratio  <= 1'b0;
            start      <= CTRL_RESET[0];
            band_force <= CTRL_RESET[1];
            skip_bias  <= CTRL_RESET[2];
            band_set   <= BAND_RESET;
            trim_index <= 4'd0;
        end else if (we) begin
            case (addr)
                FRAC0: frac_stage[7:0]   <= wdata;
                FRAC1: frac_stage[15:8]  <= wdata;
                FRAC2: frac_stage[23:16] <= wdata;
                NINT: begin
                    bad_ratio <= !ratio_ok;
                    if (ratio_ok) begin
                        frac <= frac_stage;
                        nint <= nint_new;
                    end
                end
                // start is refused while the last ratio written was refused
                CTRL: begin
                    start      <= wdata[0] && (start || !bad_ratio);
                    band_force <= wdata[1];
                    skip_bias  <= wdata[2];
                end
                BAND:  band_set   <= wdata[3:0];
                TRIMA: trim_index <= wdata[3:0];
                default: ;
            endcase
        end
    end

    assign trim_write = we && addr == TRIMD;

    // READ BACK
    always @(*) begin
        case (addr)
            FRAC0:   rdata = frac[7:0];
            FRAC1:   rdata = frac[15:8];
            FRAC2:   rdata = frac[23:16];
            NINT:    rdata = {3'd0, nint};
            CTRL:    rdata = {5'd0, skip_bias, band_force, start};
            BAND:    rdata = {4'd0, band};
            TRIMA:   rdata = {4'd0, trim_index};
            TRIMD:   rdata = {3'd0, trim_data};
            STATUS:  rdata = {3'd0, bad_ratio, busy, lor, cal_fail, lock};
            TBAND:   rdata = {4'd0, target_band};
            default: rdata = 8'd0;
        endcase
    end

endmodule
