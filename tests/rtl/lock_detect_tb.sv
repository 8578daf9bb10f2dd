// Walks lock_detect through counting, misses, the tune window and loss of reference.
`timescale 1ns / 1ps

module lock_detect_tb;

    reg  ref_clk = 1'b0;
    reg  rst_n;            // X until the first reset, as at power-up
    reg  lock_ok = 1'b0;
    reg  tune_ok = 1'b1;
    reg  lor = 1'b0;
    wire lock, gate_en;

    lock_detect dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .lock_ok(lock_ok), .tune_ok(tune_ok), .lor(lor),
        .lock(lock), .gate_en(gate_en)
    );

    integer errors = 0;
    integer count;

    // lock_ok changes in the low half, as the PFD's flag does
    task automatic cycle(input bit good);
        lock_ok = good;
        #4 ref_clk = 1'b1;
        #4 ref_clk = 1'b0;
    endtask

    task automatic cycles(input bit good, input integer n);
        repeat (n) cycle(good);
    endtask

    task automatic expect_lock(input bit want, input string where);
        #0.1;
        if (lock !== want || gate_en !== want) begin
            $display("FAIL %0s: lock = %b, gate_en = %b, expected %b", where, lock, gate_en, want);
            errors = errors + 1;
        end
    endtask

    // Reset, then enough misses to release the hold and fill the tune synchroniser.
    task automatic restart;
        rst_n = 1'b0;
        lor = 1'b0;
        tune_ok = 1'b1;
        #3 rst_n = 1'b1;
        cycles(0, 4);
        expect_lock(0, "after reset");
    endtask

    initial begin
        // 64 GOOD CYCLES LOCK
        restart();
        cycles(1, 63);
        expect_lock(0, "63 good cycles");
        cycle(1);
        expect_lock(1, "64 good cycles");

        // A MISS RESTARTS THE COUNT
        restart();
        cycles(1, 63);
        cycle(0);
        expect_lock(0, "63 good cycles and a miss");
        cycles(1, 63);
        expect_lock(0, "miss then 63 good cycles");
        cycle(1);
        expect_lock(1, "miss then 64 good cycles");

        // FOUR MISSES CLEAR
        cycles(0, 3);
        expect_lock(1, "3 misses");
        cycle(1);
        cycles(0, 3);
        expect_lock(1, "3 misses, a good cycle, 3 misses");
        cycle(0);
        expect_lock(0, "4 misses");
        cycles(1, 63);
        expect_lock(0, "63 good cycles after clearing");
        cycle(1);
        expect_lock(1, "64 good cycles after clearing");

        // OUTSIDE THE TUNE WINDOW
        restart();
        tune_ok = 1'b0;
        for (count = 0; count < 200; count = count + 1) begin
            cycle(1);
            if (lock !== 1'b0) begin
                $display("FAIL lock at cycle %0d with tune_ok low", count);
                errors = errors + 1;
            end
        end
        tune_ok = 1'b1;
        cycles(1, 2);
        cycles(1, 63);
        expect_lock(0, "63 good cycles once tune_ok is back");
        cycle(1);
        expect_lock(1, "64 good cycles once tune_ok is back");

        // TUNE WINDOW LEFT WHILE LOCKED
        tune_ok = 1'b0;
        cycles(1, 2);
        cycles(1, 3);
        expect_lock(1, "3 cycles outside the window");
        cycle(1);
        expect_lock(0, "4 cycles outside the window");

        // LOSS OF REFERENCE, NO EDGES NEEDED
        restart();
        cycles(1, 64);
        expect_lock(1, "locked before lor");
        #2 lor = 1'b1;
        expect_lock(0, "lor asserted, ref low");
        #1000;
        expect_lock(0, "lor held, ref stuck low");
        lor = 1'b0;
        #1000;
        expect_lock(0, "lor released, ref still stuck low");

        // ref returns: two edges release the hold, then a fresh count of 64
        cycles(1, 2);
        expect_lock(0, "hold releasing");
        cycles(1, 63);
        expect_lock(0, "63 good cycles after loss of reference");
        cycle(1);
        expect_lock(1, "64 good cycles after loss of reference");

        // ref stuck high
        lock_ok = 1'b1;
        #4 ref_clk = 1'b1;
        expect_lock(1, "ref high");
        #2 lor = 1'b1;
        expect_lock(0, "lor asserted, ref high");
        #1000;
        expect_lock(0, "lor held, ref stuck high");
        lor = 1'b0;
        #1000;
        expect_lock(0, "lor released, ref still stuck high");
        #4 ref_clk = 1'b0;
        cycles(1, 65);
        expect_lock(0, "65 good cycles with the hold still releasing");
        cycle(1);
        expect_lock(1, "66 good cycles after ref returns");

        // A LOR PULSE BETWEEN EDGES
        #2 lor = 1'b1;
        #0.5 lor = 1'b0;
        expect_lock(0, "short lor pulse");
        cycles(1, 65);
        expect_lock(0, "short lor pulse, 65 cycles");
        cycle(1);
        expect_lock(1, "short lor pulse, 66 cycles");

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d checks", errors);
        $finish;
    end

endmodule
