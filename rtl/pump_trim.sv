// Per-band pump-current trim, indexed by the band that the target takes at typical.
`timescale 1ns / 1ps

module pump_trim (
    input  wire        ref_clk,
    input  wire        rst_n,
    input  wire [12:0] target,       // 256 N, that is {NINT, FRAC[23:16]}
    input  wire        write,
    input  wire [3:0]  write_index,
    input  wire [4:0]  write_data,
    input  wire [3:0]  read_index,
    output wire [4:0]  read_data,
    output wire [3:0]  index,        // band of the target at typical
    output wire [4:0]  trim
);

    `include "trim_table.svh"

    // TARGET BAND AT TYPICAL
    // Kvco follows the output frequency, not the band the search returns, and the kit moves
    // the band map between corners, so the entry is chosen from the target alone. The edges
    // fall and are in sixteenths of a count, against 256 N.
    wire [TRIM_BANDS - 2:0] above;

    genvar edge_number;
    generate
        for (edge_number = 0; edge_number < TRIM_BANDS - 1; edge_number = edge_number + 1) begin : edges
            assign above[edge_number] = target < TRIM_EDGE[edge_number];
        end
    endgenerate

    assign index = 4'($countones(above));

    // TABLE
    reg [4:0] table_code [0:15];
    integer entry;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (entry = 0; entry < 16; entry = entry + 1) table_code[entry] <= TRIM_RESET[entry];
        end else if (write) begin
            table_code[write_index] <= write_data;
        end
    end

    assign trim      = table_code[index];
    assign read_data = table_code[read_index];

endmodule
