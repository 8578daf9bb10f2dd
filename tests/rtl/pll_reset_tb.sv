// Runs pll_logic from reset through a start-up and counts every unknown output.
`timescale 1ps / 1ps

module pll_reset_tb;

    reg        ref_clk = 1'b0;
    reg        fdiv = 1'b0;
    reg        rst_n;            // X until the first reset, as at power-up
    reg        lock_ok;
    reg        tune_ok;
    reg  [7:0] addr = 8'h08;
    reg  [7:0] wdata = 8'h00;
    reg        we = 1'b0;

    wire [7:0] rdata;
    wire [3:0] band, p;
    wire [4:0] trim;
    wire       bias_en, pump_en, preset, pfd_rst, gate_en, lock, cal_fail;

    pll_logic dut (
        .ref_clk(ref_clk), .fdiv(fdiv), .rst_n(rst_n), .lock_ok(lock_ok), .tune_ok(tune_ok),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .bias_en(bias_en), .pump_en(pump_en), .preset(preset), .band(band), .trim(trim),
        .p(p), .pfd_rst(pfd_rst), .gate_en(gate_en), .lock(lock), .cal_fail(cal_fail)
    );

    wire [29:0] outputs = {rdata, bias_en, pump_en, preset, band, trim, p, pfd_rst, gate_en,
                           lock, cal_fail};

    integer unknowns = 0;
    integer checks = 0;
    integer errors = 0;
    reg     seen_search = 1'b0;

    task automatic check(input string where);
        checks = checks + 1;
        if ($isunknown(outputs)) begin
            if (unknowns < 10) $display("UNKNOWN %0s at %0t ps: outputs = %b", where, $time, outputs);
            unknowns = unknowns + 1;
        end
    endtask

    // fdiv at 3.075 GHz / (16 + p), ref at 125 MHz
    real fdiv_half = 2601.6;

    always begin
        #(fdiv_half) fdiv = ~fdiv;
        if (fdiv) fdiv_half = 162.6 * (16 + (p === 4'bx ? 0 : p)) / 2.0;
    end

    task automatic cycles(input integer n, input string where);
        repeat (n) begin
            #4000 ref_clk = 1'b1;
            #10 check(where);
            if (pfd_rst && pump_en) seen_search = 1'b1;
            #3990 ref_clk = 1'b0;
            #10 check(where);
        end
    endtask

    task automatic write(input [7:0] address, input [7:0] value);
        addr = address;
        wdata = value;
        we = 1'b1;
        cycles(1, "register write");
        we = 1'b0;
        addr = 8'h08;
    endtask

    initial begin
        // RESET WITH NO CLOCK AND UNKNOWN INPUTS
        #1 rst_n = 1'b0;
        #1 check("reset before any clock edge");

        // RESET WHILE CLOCKED
        cycles(5, "reset, clocked");
        rst_n = 1'b1;
        lock_ok = 1'b1;
        tune_ok = 1'b1;
        cycles(5, "after reset");

        // START, THEN RESET IN MID-SEARCH
        write(8'h04, 8'h01);
        cycles(600, "search");
        rst_n = 1'b0;
        #1 check("reset in mid-search");
        cycles(3, "reset in mid-search");
        rst_n = 1'b1;
        cycles(3, "after the second reset");

        // WHOLE START-UP
        write(8'h04, 8'h01);
        cycles(2000, "start-up");
        if (!seen_search) begin
            $display("FAIL the search never ran");
            errors = errors + 1;
        end
        if (!lock) begin
            $display("FAIL no lock after the start-up");
            errors = errors + 1;
        end

        $display("UNKNOWNS %0d of %0d checks", unknowns, checks);
        if (errors == 0 && unknowns == 0 && checks > 5000) $display("PASS");
        else $display("FAIL %0d errors, %0d unknown outputs", errors, unknowns);
        $finish;
    end

endmodule
