// Loop logic and the fitted divider in one image, since ngspice runs one Icarus image per deck.
`timescale 1ps / 1ps

module settle_logic (
    input  wire [5:0] din,   // clk_out, fdiv, ref, rst_n, lock_ok, tune_ok
    output wire [6:0] dout   // p[3:0], lock, gate_en, fdiv from the fitted divider
);
    wire [5:0] logic_out;
    wire [0:0] divider_out;

    loop_logic logic_part (
        .din  (din[4:0]),
        .dout (logic_out)
    );

    mmd_model divider (
        .in_vec  ({logic_out[5:2], din[5]}),
        .out_vec (divider_out)
    );

    assign dout = {logic_out, divider_out};
endmodule
