// Third-order MASH 1-1-1 that sets the divider modulus each fdiv cycle.
`timescale 1ns / 1ps

module mash111 (
    input  wire        fdiv,
    input  wire        rst_n,
    input  wire [23:0] frac,
    input  wire [4:0]  nint,
    output reg  [3:0]  p      // N = 16 + p
);

    reg  [23:0] acc1, acc2, acc3;
    reg         carry2_q, carry3_q, carry3_qq;

    // ACCUMULATOR CHAIN
    wire [24:0] sum1 = {1'b0, acc1} + {1'b0, frac};
    wire [24:0] sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};
    wire [24:0] sum3 = {1'b0, acc3} + {1'b0, sum2[23:0]};
    wire        carry1 = sum1[24];
    wire        carry2 = sum2[24];
    wire        carry3 = sum3[24];

    // NOISE CANCELLATION
    // y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, which spans -3..+4
    wire signed [3:0] y = $signed({3'b000, carry1})
                        + $signed({3'b000, carry2}) - $signed({3'b000, carry2_q})
                        + $signed({3'b000, carry3}) - $signed({2'b00, carry3_q, 1'b0})
                        + $signed({3'b000, carry3_qq});

    // MODULUS CODE
    // Saturate rather than wrap, so that a bad NINT can never send the MMD from 31 to 16.
    wire signed [6:0] code = $signed({2'b00, nint}) + $signed({{3{y[3]}}, y}) - 7'sd16;
    wire        [3:0] p_next = code < 0 ? 4'd0 : code > 15 ? 4'd15 : code[3:0];

    always @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= 24'd0;
            acc2      <= 24'd0;
            acc3      <= 24'd0;
            carry2_q  <= 1'b0;
            carry3_q  <= 1'b0;
            carry3_qq <= 1'b0;
            p         <= 4'd8;
        end else begin
            acc1      <= sum1[23:0];
            acc2      <= sum2[23:0];
            acc3      <= sum3[23:0];
            carry2_q  <= carry2;
            carry3_q  <= carry3;
            carry3_qq <= carry3_q;
            p         <= p_next;
        end
    end

endmodule
