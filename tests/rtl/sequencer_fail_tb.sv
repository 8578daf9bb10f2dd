// Fails calibration in the sequencer both ways and checks that preset holds vctrl in FAIL.
`timescale 1ns / 1ps

module sequencer_fail_tb;

    reg         ref_clk = 1'b0;
    reg         rst_n = 1'b0;
    reg         start = 1'b0;
    reg         mash_ready = 1'b0;
    reg         lock = 1'b0;
    reg         tune_ok = 1'b1;
    wire        bias_en, pump_en, preset, pfd_rst, window, mash_run, closed, cal_fail, busy;
    wire [3:0]  band;

    sequencer dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .band_force(1'b1), .skip_bias(1'b1),
        .band_set(4'd8), .target(29'd0), .count(10'd0), .counting(1'b0),
        .mash_ready(mash_ready), .lock(lock), .tune_ok(tune_ok), .lor(1'b0),
        .bias_en(bias_en), .pump_en(pump_en), .preset(preset), .pfd_rst(pfd_rst), .band(band),
        .window(window), .mash_run(mash_run), .closed(closed), .cal_fail(cal_fail), .busy(busy)
    );

    integer errors = 0;
    integer count;

    always #4 ref_clk = ~ref_clk;

    task automatic expect_outputs(input bit want_preset, input bit want_rst, input bit want_fail,
                                  input string where);
        if (preset !== want_preset || pfd_rst !== want_rst || cal_fail !== want_fail) begin
            $display("FAIL %0s at %0t: preset = %b, pfd_rst = %b, cal_fail = %b, expected %b %b %b",
                     where, $time, preset, pfd_rst, cal_fail, want_preset, want_rst, want_fail);
            errors = errors + 1;
        end
    endtask

    task automatic cycles(input integer n);
        repeat (n) @(posedge ref_clk);
        #1;
    endtask

    // Start with the band forced, let the MASH report ready and wait for the loop to close.
    task automatic close_loop(input string where);
        start = 1'b1;
        cycles(4);
        mash_ready = 1'b1;
        count = 0;
        while (!closed && count < 20) begin
            cycles(1);
            count = count + 1;
        end
        cycles(1);
        expect_outputs(0, 0, 0, where);
    endtask

    task automatic wait_fail(input integer limit, input string where);
        count = 0;
        while (!cal_fail && count < limit) begin
            cycles(1);
            count = count + 1;
        end
        if (!cal_fail) begin
            $display("FAIL %0s: no cal_fail within %0d cycles", where, limit);
            errors = errors + 1;
        end
    endtask

    task automatic stop;
        start = 1'b0;
        mash_ready = 1'b0;
        lock = 1'b0;
        tune_ok = 1'b1;
        cycles(4);
        expect_outputs(1, 1, 0, "idle after stop");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // RESET
        #10 rst_n = 1'b1;
        cycles(2);
        expect_outputs(1, 1, 0, "after reset");

        // NO LOCK WITHIN THE TIMEOUT
        close_loop("closed, waiting for lock");
        cycles(500);
        expect_outputs(0, 0, 0, "locking");
        wait_fail(600, "lock timeout");
        // preset follows on the next falling edge of ref
        cycles(1);
        repeat (100) begin
            expect_outputs(1, 0, 1, "FAIL after the lock timeout");
            cycles(1);
        end
        stop();

        // TUNE WINDOW LOST WHILE RUNNING
        close_loop("closed again");
        lock = 1'b1;
        cycles(300);
        expect_outputs(0, 0, 0, "running in lock");
        tune_ok = 1'b0;
        wait_fail(100, "tune window lost");
        cycles(1);
        repeat (100) begin
            expect_outputs(1, 0, 1, "FAIL after tune_ok fell");
            cycles(1);
        end
        stop();

        // A RESTART CLOSES THE LOOP AGAIN
        close_loop("closed after a failed run");

        if (errors == 0) $display("PASS");
        else             $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
