// Start-up sequencer: bias wait, nearest-band search on the feedback count, loop close and calibration check.
`timescale 1ns / 1ps

module sequencer (
    input  wire        ref_clk,
    input  wire        rst_n,        // ref-domain reset
    input  wire        start,        // level; low returns to idle
    input  wire        band_force,   // skip the search and use band_set
    input  wire        skip_bias,
    input  wire [3:0]  band_set,
    input  wire [28:0] target,       // {NINT, FRAC}, that is 16 N counts in units of 2^-20
    input  wire [9:0]  count,        // fdiv domain, read only once counting is seen low
    input  wire        counting,     // fdiv domain
    input  wire        mash_ready,   // fdiv domain, MMD off 16 for two fdiv cycles
    input  wire        lock,
    input  wire        tune_ok,      // asynchronous
    input  wire        lor,          // fdiv domain
    output reg         bias_en,
    output reg         pump_en,
    output reg         preset,
    output reg         pfd_rst,
    output wire [3:0]  band,
    output reg         window,
    output reg         mash_run,
    output wire        closed,
    output reg         cal_fail,
    output wire        busy
);

    localparam int BIAS_CYCLES   = 128;
    localparam int SETTLE_CYCLES = 8;
    localparam int WINDOW_CYCLES = 256;     // 2,048 ns
    localparam int DRAIN_CYCLES  = 16;
    localparam int LOCK_CYCLES   = 1000;    // 8 us from close
    localparam int TUNE_CYCLES   = 64;      // tune_ok low this long is a rail, not ripple
    localparam int PULL_IN_CYCLES = 256;    // tune_ok not counted after release

    localparam logic [29:0] HALF_STEP = 30'h180000;  // 1.5 counts

    typedef enum logic [3:0] {
        IDLE, BIAS, SETTLE, COUNT, DRAIN, CLOSE, LOCKING, RUN, FAIL
    } state_t;

    state_t state;

    // SYNCHRONISERS
    reg [1:0] counting_sync, ready_sync, tune_sync;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            counting_sync <= 2'b00;
            ready_sync    <= 2'b00;
            tune_sync     <= 2'b00;
        end else begin
            counting_sync <= {counting_sync[0], counting};
            ready_sync    <= {ready_sync[0], mash_ready};
            tune_sync     <= {tune_sync[0], tune_ok};
        end
    end

    // LOSS OF REFERENCE HOLD
    // lor presets vtune and resets the PFD at once, since no ref edge may come to do it, and
    // holds the loop open until two ref edges after lor has cleared. The hold then sends the
    // sequencer back to loop close, or restarts a search that the loss cut short.
    wire      hold_set_n = rst_n & ~lor;
    reg [1:0] lor_hold;

    always @(posedge ref_clk or negedge hold_set_n) begin
        if (!hold_set_n) lor_hold <= 2'b11;
        else             lor_hold <= {lor_hold[0], 1'b0};
    end

    wire reopen = lor_hold[1];

    // PULL-IN BLANKING
    // A first comparison nearly half a period DN-first holds vctrl under the window for some
    // 70 cycles while the VCO pulls in from the bottom of its curve, so tune_ok is not counted
    // for the first 256 cycles after release. A VCO held at a rail still fails 320 cycles
    // after release, well inside the lock timeout.
    reg  [8:0] pull_in;
    wire       blanking = pull_in != 9'(PULL_IN_CYCLES);

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)        pull_in <= 9'd0;
        else if (!closed)  pull_in <= 9'd0;
        else if (blanking) pull_in <= pull_in + 9'd1;
    end

    // TUNE WINDOW
    // vctrl carries the ripple of every pump pulse on C2, up to 0.3 V for a whole period of
    // UP while the loop pulls in, so only a vctrl held outside the window fails calibration.
    reg  [5:0] tune_low;
    wire       tune_lost = tune_low == 6'(TUNE_CYCLES - 1);

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)                        tune_low <= 6'd0;
        else if (tune_sync[1] || blanking) tune_low <= 6'd0;
        else if (!tune_lost)               tune_low <= tune_low + 6'd1;
    end

    // SEARCH DECISION
    // The band is too fast while its count exceeds the target by more than half a band step,
    // so the search ends on the first band that does not, the one nearest the target.
    reg  [3:0] low, high, result;
    reg  [1:0] step;
    reg  [9:0] timer;
    reg        seen;                   // counting seen high in this window
    reg        release_loop;
    wire       searching = state == SETTLE || state == COUNT || state == DRAIN;
    wire       closing   = state == CLOSE || state == LOCKING || state == RUN;

    wire [3:0]  middle    = 4'(({1'b0, low} + {1'b0, high}) >> 1);
    wire [29:0] threshold = {1'b0, target} + HALF_STEP;
    wire        too_fast  = seen && ({count, 20'd0} > threshold);
    wire        drained   = seen && !counting_sync[1];

    assign band   = searching ? middle
                  : band_force ? band_set : result;
    assign closed = ~pfd_rst;
    assign busy   = state != IDLE && state != RUN && state != FAIL;

    // STATE MACHINE
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= 10'd0;
            low          <= 4'd0;
            high         <= 4'd15;
            result       <= 4'd8;
            step         <= 2'd0;
            seen         <= 1'b0;
            bias_en      <= 1'b0;
            pump_en      <= 1'b0;
            window       <= 1'b0;
            mash_run     <= 1'b0;
            release_loop <= 1'b0;
            cal_fail     <= 1'b0;
        end else if (!start) begin
            state        <= IDLE;
            timer        <= 10'd0;
            bias_en      <= 1'b0;
            pump_en      <= 1'b0;
            window       <= 1'b0;
            mash_run     <= 1'b0;
            release_loop <= 1'b0;
            cal_fail     <= 1'b0;
        end else if (reopen && searching) begin
            state  <= SETTLE;
            timer  <= 10'd0;
            window <= 1'b0;
            low    <= 4'd0;
            high   <= 4'd15;
            step   <= 2'd0;
        end else if (reopen && closing) begin
            state        <= CLOSE;
            timer        <= 10'd0;
            release_loop <= 1'b0;
        end else begin
            timer <= timer + 10'd1;
            case (state)
                IDLE: begin
                    bias_en  <= 1'b1;
                    cal_fail <= 1'b0;
                    low      <= 4'd0;
                    high     <= 4'd15;
                    step     <= 2'd0;
                    timer    <= 10'd0;
                    pump_en  <= skip_bias;
                    if (!skip_bias)     state <= BIAS;
                    else if (band_force) state <= CLOSE;
                    else                 state <= SETTLE;
                end

                BIAS: if (timer == 10'(BIAS_CYCLES - 1)) begin
                    pump_en <= 1'b1;
                    timer   <= 10'd0;
                    if (band_force) state <= CLOSE;
                    else            state <= SETTLE;
                end

                SETTLE: if (timer == 10'(SETTLE_CYCLES - 1)) begin
                    window <= 1'b1;
                    seen   <= 1'b0;
                    timer  <= 10'd0;
                    state  <= COUNT;
                end

                COUNT: begin
                    if (counting_sync[1]) seen <= 1'b1;
                    if (timer == 10'(WINDOW_CYCLES - 1)) begin
                        window <= 1'b0;
                        timer  <= 10'd0;
                        state  <= DRAIN;
                    end
                end

                // a dead fdiv never drains, and is taken as a band far too slow
                DRAIN: if (drained || timer == 10'(DRAIN_CYCLES - 1)) begin
                    if (too_fast) low <= middle + 4'd1;
                    else          high <= middle;
                    step  <= step + 2'd1;
                    timer <= 10'd0;
                    if (step == 2'd3) begin
                        result <= too_fast ? middle + 4'd1 : middle;
                        state  <= CLOSE;
                    end else begin
                        state <= SETTLE;
                    end
                end

                // the cal_fail timer runs from here, so a divider that never starts fails too
                CLOSE: begin
                    mash_run <= 1'b1;
                    if (ready_sync[1]) release_loop <= 1'b1;
                    if (closed) begin
                        state <= LOCKING;
                    end else if (timer == 10'(LOCK_CYCLES - 1)) begin
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end
                end

                LOCKING: begin
                    if (tune_lost || timer == 10'(LOCK_CYCLES - 1)) begin
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else if (lock) begin
                        state <= RUN;
                    end
                end

                RUN: if (tune_lost) begin
                    cal_fail <= 1'b1;
                    state    <= FAIL;
                end

                FAIL: ;

                default: state <= IDLE;
            endcase
        end
    end

    // LOOP RELEASE
    // The PFD and the vtune preset let go together on a falling edge of ref, so the PFD's
    // first comparison pairs this cycle's ref edge with its own fdiv edge.
    // FAIL holds the preset, because a loop left closed on a band that cannot reach its
    // target drives vctrl to the pump's limit, beyond the top varactor group's oxide limit.
    // The PFD stays out of reset and the preset switch carries the pump current.
    wire failed = state == FAIL;

    always @(negedge ref_clk or negedge hold_set_n) begin
        if (!hold_set_n) begin
            pfd_rst <= 1'b1;
            preset  <= 1'b1;
        end else begin
            pfd_rst <= ~release_loop;
            preset  <= ~release_loop | failed;
        end
    end

endmodule
