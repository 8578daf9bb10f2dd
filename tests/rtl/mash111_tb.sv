// Checks mash111 cycle by cycle against a file of expected codes.
`timescale 1ns / 1ps

module mash111_tb;

    localparam int MAX_CYCLES = 1 << 16;

    reg        fdiv = 1'b0;
    reg        rst_n = 1'b0;
    reg [23:0] frac;
    reg [4:0]  nint;
    wire [3:0] p;

    mash111 dut (.fdiv(fdiv), .rst_n(rst_n), .frac(frac), .nint(nint), .p(p));

    integer expected [0:MAX_CYCLES - 1];
    integer cycles, value, file, count, errors;
    reg [1023:0] vectors;

    initial begin
        errors = 0;
        if (!$value$plusargs("frac=%d", frac)) $fatal(1, "FATAL no +frac");
        if (!$value$plusargs("nint=%d", nint)) $fatal(1, "FATAL no +nint");
        if (!$value$plusargs("vectors=%s", vectors)) $fatal(1, "FATAL no +vectors");

        // EXPECTED CODES
        file = $fopen(vectors, "r");
        if (file == 0) $fatal(1, "FATAL cannot open %0s", vectors);
        cycles = 0;
        while (cycles < MAX_CYCLES && $fscanf(file, "%d\n", value) == 1) begin
            expected[cycles] = value;
            cycles = cycles + 1;
        end
        $fclose(file);
        if (cycles == 0) $fatal(1, "FATAL no codes in %0s", vectors);

        // RESET
        repeat (3) begin
            #4 fdiv = 1'b1;
            #4 fdiv = 1'b0;
        end
        if (p !== 4'd8) begin
            $display("FAIL p = %b in reset, expected 8", p);
            errors = errors + 1;
        end
        #2 rst_n = 1'b1;
        #2;

        // RUN
        for (count = 0; count < cycles; count = count + 1) begin
            #4 fdiv = 1'b1;
            #1;
            if (p !== expected[count][3:0]) begin
                if (errors < 10) $display("FAIL cycle %0d: p = %b, expected %0d", count, p, expected[count]);
                errors = errors + 1;
            end
            #3 fdiv = 1'b0;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d mismatches in %0d cycles", errors, cycles);
        $finish;
    end

endmodule
