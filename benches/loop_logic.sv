// Loop logic of the loop benches: pll_logic set by its reset values to start at loop close,
// started at once after reset and wrapped for d_cosim with one input and one output vector.
`timescale 1ps / 1ps

module pll_cosim #(
    parameter logic [23:0] FRAC = 24'd10066330,
    parameter logic [4:0]  NINT = 5'd24,
    parameter logic [3:0]  BAND = 4'd8
) (
    input  wire [4:0]  din,   // fdiv, ref, rst_n, lock_ok, tune_ok
    output wire [17:0] dout   // p[3:0], band[3:0], trim[4:0], pfd_rst, preset, lock, gate_en, cal_fail
);

    wire [3:0] p, band;
    wire [4:0] trim;
    wire       pfd_rst, preset, lock, gate_en, cal_fail;
    wire [7:0] rdata;

    // skip_bias, band_force and start set: the sequencer goes from reset straight to loop close
    pll_logic #(
        .FRAC_RESET (FRAC),
        .NINT_RESET (NINT),
        .CTRL_RESET (3'b111),
        .BAND_RESET (BAND)
    ) logic_part (
        .ref_clk  (din[3]),
        .fdiv     (din[4]),
        .rst_n    (din[2]),
        .lock_ok  (din[1]),
        .tune_ok  (din[0]),
        .addr     (8'd0),
        .wdata    (8'd0),
        .we       (1'b0),
        .rdata    (rdata),
        .bias_en  (),
        .pump_en  (),
        .preset   (preset),
        .band     (band),
        .trim     (trim),
        .p        (p),
        .pfd_rst  (pfd_rst),
        .gate_en  (gate_en),
        .lock     (lock),
        .cal_fail (cal_fail)
    );

    // QUICK CLOSE
    // On reset release the reset synchronisers are taken as passed and the MASH is started,
    // as CLOSE would do a few cycles later. The sequencer still goes through CLOSE and
    // releases the PFD once the MMD has run off 16 for mash_ready, which moves the release
    // from about 94 ns to about 54 ns and shortens every transistor run by as much.
    always @(posedge din[2]) begin
        logic_part.ref_reset                  = 2'b11;
        logic_part.fdiv_reset                 = 2'b11;
        logic_part.run_sync                   = 2'b11;
        logic_part.sequence_control.mash_run  = 1'b1;
    end

    // QUICK READY
    // The MMD's ready flag is taken as synchronised to ref one fdiv cycle after it rises, so
    // CLOSE releases the PFD about a ref cycle sooner than through the synchroniser. The flag
    // rises after two whole fdiv cycles at the MASH's moduli, and the MMD's p register runs
    // each modulus a cycle later, so the extra cycle keeps the MMD off 16 for the three
    // cycles before the release that the benches check.
    reg ready_late = 1'b0;

    always @(posedge din[4])
        ready_late <= logic_part.run_delay[3];

    always @(posedge ready_late)
        logic_part.sequence_control.ready_sync = 2'b11;

    assign dout = {p, band, trim, pfd_rst, preset, lock, gate_en, cal_fail};

endmodule

// FITTED DIVIDER COUNTS
// The settling run's fitted divider counts clock cycles in the analog domain; this keeps the
// count at which the current fdiv cycle starts and the one at which it falls, less eight.
// start moves on at the fall, past a full modulus, and the fall count moves on four cycles
// before the next start, so neither moves while its own edge could be under way. Both start
// at zero, because d_cosim passes on a change of its outputs and never their first values.
// As the MMD's p register, p is taken at the fall and sets the cycle after the one under way.
module fitted_count (
    input  wire        fall,       // count has reached fall_at + 8
    input  wire        arm,        // count is four cycles short of start
    input  wire [3:0]  p,
    output reg  [15:0] start,
    output wire [15:0] fall_at
);

    reg [15:0] fall_base;
    reg [3:0]  p_held;
    reg [2:0]  fall_half;

    initial begin
        start     = 16'd0;
        fall_base = 16'd0;
        p_held    = 4'd0;
        fall_half = 3'd0;
    end

    always @(posedge fall) begin
        start  <= start + 16'd16 + {12'd0, p_held};
        p_held <= p;
    end

    always @(posedge arm) begin
        fall_base <= start;
        fall_half <= p_held[3:1];
    end

    assign fall_at = fall_base + {13'd0, fall_half};

endmodule

// pll_cosim with the fitted divider's counts, for the settling run; each count has its own
// port, because the Icarus shim of d_cosim passes at most 32 bits a port
module pll_settle #(
    parameter logic [23:0] FRAC = 24'd10066330,
    parameter logic [4:0]  NINT = 5'd24,
    parameter logic [3:0]  BAND = 4'd8
) (
    input  wire [6:0]  din,      // fdiv, ref, rst_n, lock_ok, tune_ok, fall, arm
    output wire [17:0] dout,     // as pll_cosim
    output wire [15:0] start,
    output wire [15:0] fall_at
);

    pll_cosim #(.FRAC(FRAC), .NINT(NINT), .BAND(BAND)) loop_part (
        .din  (din[6:2]),
        .dout (dout)
    );

    fitted_count counts (
        .fall    (din[1]),
        .arm     (din[0]),
        .p       (dout[17:14]),
        .start   (start),
        .fall_at (fall_at)
    );

endmodule
