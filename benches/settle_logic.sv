// Loop logic and the fitted divider in one image, since ngspice runs one Icarus image per deck.
`timescale 1ps / 1ps

module settle_logic #(
    parameter logic [23:0] FRAC = 24'd10066330,
    parameter logic [4:0]  NINT = 5'd24,
    parameter logic [3:0]  BAND = 4'd8
) (
    input  wire [5:0]  din,   // clk_out, fdiv, ref, rst_n, lock_ok, tune_ok
    output wire [18:0] dout   // pll_cosim outputs, fdiv from the fitted divider
);
    wire [17:0] logic_out;
    wire [0:0]  divider_out;

    pll_cosim #(.FRAC(FRAC), .NINT(NINT), .BAND(BAND)) logic_part (
        .din  (din[4:0]),
        .dout (logic_out)
    );

    mmd_model divider (
        .in_vec  ({logic_out[17:14], din[5]}),
        .out_vec (divider_out)
    );

    assign dout = {logic_out, divider_out};
endmodule
