// Behavioural multi-modulus divider with retimed output, for the loop settling run.
`timescale 1ps/1ps

module mmd_model (
    input  wire [4:0] in_vec,   // {p3, p2, p1, p0, clk}
    output wire [0:0] out_vec   // fdiv
);
    wire       clk = in_vec[0];
    wire [3:0] p   = in_vec[4:1];

    reg [4:0] count   = 5'd0;
    reg [4:0] modulus = 5'd24;
    reg       fdiv    = 1'b0;

    assign out_vec[0] = fdiv;

    // The modulus is taken eight clocks into the cycle, as the cell chain samples p late,
    // so p may change just after the rising edge of fdiv.
    always @(posedge clk) begin
        if (count == 5'd7)
            modulus <= 5'd16 + {1'b0, p};

        if (count == modulus - 5'd1) begin
            count <= 5'd0;
            fdiv  <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count + 5'd1 == (modulus >> 1))
                fdiv <= 1'b0;
        end
    end
endmodule
