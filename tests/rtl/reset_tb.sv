// Fails on any unknown output of loop_logic from reset onwards.
`timescale 1ps / 1ps

module reset_tb;

    reg  fdiv = 1'b0;
    reg  ref_clk = 1'b0;
    reg  rst_n;
    reg  lock_ok;
    reg  tune_ok;
    wire [5:0] dout;

    loop_logic dut (.din({fdiv, ref_clk, rst_n, lock_ok, tune_ok}), .dout(dout));

    integer errors = 0;
    integer checks = 0;
    reg     locked = 1'b0;

    task automatic check(input string where);
        checks = checks + 1;
        if ($isunknown(dout)) begin
            if (errors < 10) $display("FAIL %0s at %0t: dout = %b", where, $time, dout);
            errors = errors + 1;
        end
    endtask

    // ref and fdiv at 125 MHz, fdiv 1 ns behind
    task automatic cycle(input string where);
        #2000 ref_clk = 1'b1;
        #1000 fdiv = 1'b1;
        #1000 check(where);
        #1000 ref_clk = 1'b0;
        #1000 fdiv = 1'b0;
        #2000 check(where);
    endtask

    initial begin
        // RESET WITH NO CLOCK AND UNKNOWN FLAGS
        #1 rst_n = 1'b0;
        #1 check("reset before any clock edge");

        // RESET WHILE CLOCKED
        repeat (5) cycle("reset, clocked");

        // RUN
        #3000 rst_n = 1'b1;
        lock_ok = 1'b1;
        tune_ok = 1'b1;
        repeat (300) begin
            cycle("after reset");
            if (dout[1] === 1'b1) locked = 1'b1;
        end
        if (!locked) begin
            $display("FAIL lock never rose in 300 cycles");
            errors = errors + 1;
        end

        if (errors == 0 && checks > 600) $display("PASS");
        else $display("FAIL %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
