// Loop logic of the PLL: registers, sequencer, MASH, band counter, trim, lock and loss of reference.
`timescale 1ns / 1ps

module pll_logic #(
    parameter logic [23:0] FRAC_RESET = 24'd10066330,  // 0.6
    parameter logic [4:0]  NINT_RESET = 5'd24,
    parameter logic [2:0]  CTRL_RESET = 3'd0,          // skip_bias, band_force, start
    parameter logic [3:0]  BAND_RESET = 4'd8
) (
    input  wire       ref_clk,
    input  wire       fdiv,
    input  wire       rst_n,
    input  wire       lock_ok,
    input  wire       tune_ok,
    input  wire [7:0] addr,
    input  wire [7:0] wdata,
    input  wire       we,
    output wire [7:0] rdata,
    output wire       bias_en,
    output wire       pump_en,
    output wire       preset,
    output wire [3:0] band,
    output wire [4:0] trim,
    output reg  [3:0] p,          // N = 16 + p
    output wire       pfd_rst,
    output wire       gate_en,
    output wire       lock,
    output wire       cal_fail
);

    // RESET SYNCHRONISERS
    reg [1:0] ref_reset, fdiv_reset;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset <= 2'b00;
        else        ref_reset <= {ref_reset[0], 1'b1};
    end

    always @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) fdiv_reset <= 2'b00;
        else        fdiv_reset <= {fdiv_reset[0], 1'b1};
    end

    wire ref_rst_n  = ref_reset[1];
    wire fdiv_rst_n = fdiv_reset[1];

    // REGISTERS
    wire [23:0] frac;
    wire [4:0]  nint;
    wire        start, band_force, skip_bias, trim_write, busy, lor;
    wire [3:0]  band_set, trim_index, target_band;
    wire [4:0]  trim_data;
    wire [28:0] target = {nint, frac};

    regs #(
        .FRAC_RESET(FRAC_RESET), .NINT_RESET(NINT_RESET),
        .CTRL_RESET(CTRL_RESET), .BAND_RESET(BAND_RESET)
    ) registers (
        .ref_clk     (ref_clk),
        .rst_n       (ref_rst_n),
        .addr        (addr),
        .wdata       (wdata),
        .we          (we),
        .rdata       (rdata),
        .frac        (frac),
        .nint        (nint),
        .start       (start),
        .band_force  (band_force),
        .skip_bias   (skip_bias),
        .band_set    (band_set),
        .trim_write  (trim_write),
        .trim_index  (trim_index),
        .trim_data   (trim_data),
        .band        (band),
        .target_band (target_band),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .lor         (lor),
        .busy        (busy)
    );

    // SEQUENCER
    wire [9:0] count;
    wire       counting, window, mash_run, closed;
    reg  [3:0] run_delay;

    sequencer sequence_control (
        .ref_clk    (ref_clk),
        .rst_n      (ref_rst_n),
        .start      (start),
        .band_force (band_force),
        .skip_bias  (skip_bias),
        .band_set   (band_set),
        .target     (target),
        .count      (count),
        .counting   (counting),
        .mash_ready (run_delay[3]),
        .lock       (lock),
        .tune_ok    (tune_ok),
        .lor        (lor),
        .bias_en    (bias_en),
        .pump_en    (pump_en),
        .preset     (preset),
        .pfd_rst    (pfd_rst),
        .band       (band),
        .window     (window),
        .mash_run   (mash_run),
        .closed     (closed),
        .cal_fail   (cal_fail),
        .busy       (busy)
    );

    // PUMP TRIM
    pump_trim trim_table (
        .ref_clk     (ref_clk),
        .rst_n       (ref_rst_n),
        .target      (target[28:16]),
        .write       (trim_write),
        .write_index (trim_index),
        .write_data  (wdata[4:0]),
        .read_index  (trim_index),
        .read_data   (trim_data),
        .index       (target_band),
        .trim        (trim)
    );

    // MASH START
    // The MASH leaves reset one fdiv cycle before p takes its codes, so the reset value of
    // its own p register never reaches the MMD. mash_ready follows two whole fdiv cycles
    // at the new modulus.
    reg [1:0] run_sync;

    always @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            run_sync  <= 2'b00;
            run_delay <= 4'b0000;
        end else begin
            run_sync  <= {run_sync[0], mash_run};
            run_delay <= {run_delay[2:0], run_sync[1]};
        end
    end

    wire [3:0] mash_p;

    mash111 mash (
        .fdiv  (fdiv),
        .rst_n (run_sync[1]),
        .frac  (frac),
        .nint  (nint),
        .p     (mash_p)
    );

    always @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) p <= 4'd0;
        else             p <= run_delay[0] ? mash_p : 4'd0;
    end

    // BAND COUNTER
    band_counter counter (
        .fdiv     (fdiv),
        .rst_n    (fdiv_rst_n),
        .window   (window),
        .count    (count),
        .counting (counting)
    );

    // LOSS OF REFERENCE
    lor_detect loss (
        .fdiv       (fdiv),
        .fdiv_rst_n (fdiv_rst_n),
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .lor        (lor)
    );

    // LOCK
    // The PFD sits in reset until loop close with UP and DN low, which lock_ok reads as
    // locked on every cycle, so the detector is held clear until then and after a failed
    // calibration.
    lock_detect detect (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .lock_ok (lock_ok),
        .tune_ok (tune_ok),
        .lor     (lor | ~closed | cal_fail),
        .lock    (lock),
        .gate_en (gate_en)
    );

endmodule
