// =============================================================================
// sequencer.sv             start-up, band search, tracking and lock modes
// =============================================================================
module sequencer (
    input  logic       clk,
    input  logic       rst_n,

    // register controls
    input  logic       enable,
    input  logic       override_en,
    input  logic [5:0] override_band,
    input  logic       written,
    input  logic       n_changed,

    // frequency counter
    output logic       count_start,
    output logic       count_long,
    output logic       count_abort,
    input  logic       count_idle,
    input  logic       count_done,
    input  logic       count_timeout,
    input  logic [7:0] count,
    output logic       count_valid,   // done of a 64-cycle window

    // phase detector and lock detector
    input  logic       wide,          // synchronised
    input  logic       lost,
    output logic       window_start,  // counter windows of LOCKED
    output logic       window_done,

    // state
    output logic [2:0] mode,
    output logic       cal_fail,

    // analog controls, registered
    output logic [5:0] band,
    output logic       ring_en,
    output logic       start,
    output logic       div_rst,
    output logic       preset,
    output logic       cp_en,
    output logic       cp_hi,
    output logic       locked,
    output logic       inj_en
);

    // -------------------------------------------------------------------------
    // Modes and timing in reference cycles
    // -------------------------------------------------------------------------
    localparam logic [2:0] RESET  = 3'd0;
    localparam logic [2:0] BIAS   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] TRACK  = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] FAIL   = 3'd5;

    localparam int BIAS_CYCLES   = 32;
    localparam int START_CYCLES  = 4;     // ring start hold inside BIAS
    localparam int BAND_SETTLE   = 4;
    localparam int QUIET_CYCLES  = 2;     // abort reaches the counter
    localparam int RESET_CYCLES  = 2;     // divider reset at TRACK entry
    // The TRACK loop's phase settles on the tail of its filter zero (about
    // 1.8 MHz at ss), which took up to 160 cycles in the loop model at ss.
    localparam int TRACK_TIMEOUT = 250;
    localparam int WIDE_LOW_RUN  = 32;

    localparam logic [7:0] TARGET         = 8'd64;
    localparam logic [7:0] SHORT_TARGET   = 8'd32;
    localparam logic [7:0] SEARCH_LIMIT   = 8'd4;
    localparam logic [7:0] SIGN_TOLERANCE = 8'd1;
    localparam logic [5:0] MID_BAND       = 6'd32;

    // search phases
    localparam logic [1:0] BINARY    = 2'd0;
    localparam logic [1:0] VERIFY    = 2'd1;
    localparam logic [1:0] NEIGHBOUR = 2'd2;
    localparam logic [1:0] DECIDE    = 2'd3;

    // TRACK and LOCKED phases
    localparam logic [1:0] QUIET = 2'd0;
    localparam logic [1:0] ALIGN = 2'd1;
    localparam logic [1:0] HOLD  = 2'd2;
    localparam logic [1:0] RUN   = 2'd3;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    logic [7:0] timer;
    logic [1:0] phase;
    logic       waiting;

    logic [5:0] trial;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic [7:0] best;
    logic       have_best;

    logic [7:0] track_cycles;
    logic [5:0] wide_run;
    logic [1:0] last_sign;      // 01 fast, 11 slow, 00 inside tolerance
    logic signed [10:0] track_error;    // sum of count - 64 over the attempt
    logic       retried;

    // -------------------------------------------------------------------------
    // Decisions
    // -------------------------------------------------------------------------
    logic [7:0] distance;
    logic [7:0] best_distance;
    logic       fast;
    logic [5:0] kept;
    logic [7:0] scaled;
    logic [1:0] sign;
    logic       failure;
    logic [5:0] stepped;
    logic       counted;
    logic signed [10:0] window_error;
    logic signed [10:0] total_error;

    function automatic logic [7:0] from_target(input logic [7:0] value);
        return (value > TARGET) ? value - TARGET : TARGET - value;
    endfunction

    assign distance      = from_target(count);
    assign best_distance = from_target(best);

    // A count above the window means the ring is fast, so the bit that adds
    // capacitance is kept.
    assign fast   = count_long ? (count > TARGET) : (count > SHORT_TARGET);
    assign kept   = fast ? trial : code;
    assign scaled = count_long ? count
                  : (count[7] ? 8'hff : {count[6:0], 1'b0});

    assign sign = (count > TARGET + SIGN_TOLERANCE) ? 2'b01
                : (count < TARGET - SIGN_TOLERANCE) ? 2'b11 : 2'b00;

    // The step follows the count error summed over the attempt, because a
    // ring held at a vctrl rail within a fraction of a count of the target
    // reads 64 in most windows.
    assign counted      = count_done && waiting && !count_timeout;
    assign window_error = $signed({3'b000, count}) - 11'sd64;
    assign total_error  = track_error + (counted ? window_error : 11'sd0);

    // one band toward the counter's sign, held at the ends of the bank
    always_comb begin
        stepped = trial;
        if (total_error > 0 && trial != 6'd63)
            stepped = trial + 6'd1;
        else if (total_error < 0 && trial != 6'd0)
            stepped = trial - 6'd1;
    end

    assign failure = (track_cycles == 8'(TRACK_TIMEOUT))
                  || (counted && sign != 2'b00 && sign == last_sign);

    assign window_start = count_start && (mode == LOCKED);
    assign window_done  = count_done && waiting && (mode == LOCKED);
    assign count_valid  = count_done && waiting && count_long && !count_timeout;

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode         <= RESET;
            cal_fail     <= 1'b0;
            timer        <= '0;
            phase        <= '0;
            waiting      <= 1'b0;
            count_start  <= 1'b0;
            count_long   <= 1'b0;
            count_abort  <= 1'b0;
            trial        <= MID_BAND;
            bit_index    <= '0;
            code         <= '0;
            best         <= '0;
            have_best    <= 1'b0;
            track_cycles <= '0;
            wide_run     <= '0;
            last_sign    <= '0;
            track_error  <= '0;
            retried      <= 1'b0;
        end else begin
            count_start <= 1'b0;
            count_abort <= 1'b0;

            if (!enable && mode != RESET) begin
                mode        <= RESET;
                trial       <= MID_BAND;
                waiting     <= 1'b0;
                count_abort <= 1'b1;

            end else if (n_changed && mode != RESET && mode != BIAS && mode != FAIL) begin
                mode        <= SEARCH;
                phase       <= BINARY;
                bit_index   <= 3'd5;
                code        <= '0;
                have_best   <= 1'b0;
                retried     <= 1'b0;
                trial       <= MID_BAND;
                timer       <= 8'(BAND_SETTLE);
                waiting     <= 1'b0;
                count_abort <= 1'b1;

            end else begin
                case (mode)
                    // ---------------------------------------------------------
                    RESET: begin
                        trial <= MID_BAND;
                        if (enable) begin
                            cal_fail <= 1'b0;
                            timer    <= 8'(BIAS_CYCLES - 1);
                            mode     <= BIAS;
                        end
                    end

                    // ---------------------------------------------------------
                    BIAS: begin
                        if (timer != 0) begin
                            timer <= timer - 8'd1;
                        end else begin
                            mode      <= SEARCH;
                            phase     <= BINARY;
                            bit_index <= 3'd5;
                            code      <= '0;
                            have_best <= 1'b0;
                            retried   <= 1'b0;
                            trial     <= MID_BAND;
                            timer     <= 8'(BAND_SETTLE);
                        end
                    end

                    // ---------------------------------------------------------
                    SEARCH: begin
                        if (override_en) begin
                            trial        <= override_band;
                            mode         <= TRACK;
                            phase        <= QUIET;
                            timer        <= 8'(QUIET_CYCLES);
                            waiting      <= 1'b0;
                            count_abort  <= 1'b1;
                            track_cycles <= '0;
                            track_error  <= '0;
                            last_sign    <= '0;
                        end else if (phase == DECIDE) begin
                            trial <= code;
                            if (best_distance > SEARCH_LIMIT) begin
                                cal_fail <= 1'b1;
                                mode     <= FAIL;
                            end else begin
                                mode         <= TRACK;
                                phase        <= QUIET;
                                timer        <= 8'(QUIET_CYCLES);
                                track_cycles <= '0;
                                track_error  <= '0;
                                last_sign    <= '0;
                            end
                        end else if (!waiting) begin
                            if (timer != 0) begin
                                timer <= timer - 8'd1;
                            end else if (count_idle) begin
                                count_start <= 1'b1;
                                count_long  <= (phase != BINARY) || (bit_index < 3'd3);
                                waiting     <= 1'b1;
                            end
                        end else if (count_done) begin
                            waiting <= 1'b0;
                            timer   <= 8'(BAND_SETTLE);
                            if (count_timeout) begin
                                cal_fail <= 1'b1;
                                mode     <= FAIL;
                            end else begin
                                case (phase)
                                    BINARY: begin
                                        code <= kept;
                                        if (fast) begin
                                            best      <= scaled;
                                            have_best <= 1'b1;
                                        end
                                        if (bit_index != 0) begin
                                            bit_index <= bit_index - 3'd1;
                                            trial     <= kept | (6'd1 << (bit_index - 3'd1));
                                        end else if (!fast && !have_best) begin
                                            // no band read fast, so count band 0 itself
                                            phase <= VERIFY;
                                            trial <= kept;
                                        end else if (kept == 6'd63) begin
                                            phase <= DECIDE;
                                            timer <= '0;
                                        end else begin
                                            phase <= NEIGHBOUR;
                                            trial <= kept + 6'd1;
                                        end
                                    end

                                    VERIFY: begin
                                        best  <= count;
                                        phase <= NEIGHBOUR;
                                        trial <= code + 6'd1;
                                    end

                                    // keep whichever count is nearer 64
                                    default: begin
                                        if (distance < best_distance) begin
                                            code <= trial;
                                            best <= count;
                                        end
                                        phase <= DECIDE;
                                        timer <= '0;
                                    end
                                endcase
                            end
                        end
                    end

                    // ---------------------------------------------------------
                    TRACK: begin
                        case (phase)
                            QUIET: begin
                                if (timer != 0) begin
                                    timer <= timer - 8'd1;
                                end else if (count_idle) begin
                                    timer <= 8'(RESET_CYCLES - 1);
                                    phase <= ALIGN;
                                end
                            end

                            // div_rst is high here and falls on the reference
                            // edge that ends this phase
                            ALIGN: begin
                                if (timer != 0) begin
                                    timer <= timer - 8'd1;
                                end else begin
                                    timer        <= 8'(BAND_SETTLE - 1);
                                    track_cycles <= '0;
                                    phase        <= HOLD;
                                end
                            end

                            HOLD: begin
                                track_cycles <= track_cycles + 8'd1;
                                wide_run     <= '0;
                                if (timer != 0)
                                    timer <= timer - 8'd1;
                                else
                                    phase <= RUN;
                            end

                            default: begin
                                track_cycles <= track_cycles + 8'd1;
                                wide_run     <= wide ? '0 : wide_run + 6'd1;

                                if (!waiting && count_idle) begin
                                    count_start <= 1'b1;
                                    count_long  <= 1'b1;
                                    waiting     <= 1'b1;
                                end else if (count_done && waiting) begin
                                    waiting    <= 1'b0;
                                    last_sign  <= sign;
                                    track_error <= total_error;
                                end

                                if (count_done && waiting && count_timeout) begin
                                    cal_fail <= 1'b1;
                                    mode     <= FAIL;
                                end else if (!wide && wide_run == 6'(WIDE_LOW_RUN - 1)) begin
                                    mode        <= LOCKED;
                                    phase       <= QUIET;
                                    timer       <= 8'(QUIET_CYCLES);
                                    waiting     <= 1'b0;
                                    count_abort <= 1'b1;
                                end else if (failure) begin
                                    waiting     <= 1'b0;
                                    count_abort <= 1'b1;
                                    if (retried) begin
                                        cal_fail <= 1'b1;
                                        mode     <= FAIL;
                                    end else begin
                                        retried      <= 1'b1;
                                        trial        <= stepped;
                                        phase        <= QUIET;
                                        timer        <= 8'(QUIET_CYCLES);
                                        track_cycles <= '0;
                                        last_sign    <= '0;
                                        track_error  <= '0;
                                    end
                                end
                            end
                        endcase
                    end

                    // ---------------------------------------------------------
                    LOCKED: begin
                        if (lost) begin
                            mode        <= SEARCH;
                            phase       <= BINARY;
                            bit_index   <= 3'd5;
                            code        <= '0;
                            have_best   <= 1'b0;
                            retried     <= 1'b0;
                            trial       <= MID_BAND;
                            timer       <= 8'(BAND_SETTLE);
                            waiting     <= 1'b0;
                            count_abort <= 1'b1;
                        end else if (timer != 0) begin
                            timer <= timer - 8'd1;
                        end else if (!waiting && count_idle) begin
                            count_start <= 1'b1;
                            count_long  <= 1'b1;
                            waiting     <= 1'b1;
                        end else if (count_done && waiting) begin
                            waiting <= 1'b0;
                        end
                    end

                    // ---------------------------------------------------------
                    FAIL: begin
                        if (written) begin
                            trial <= MID_BAND;
                            mode  <= RESET;
                        end
                    end

                    default: mode <= RESET;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Analog controls
    // -------------------------------------------------------------------------
    logic       tracking;
    logic       run_locked;
    logic       holding;

    assign tracking   = (mode == TRACK) && (phase == HOLD || phase == RUN);
    assign run_locked = (mode == LOCKED);
    assign holding    = (mode == BIAS) && (timer > 8'(BIAS_CYCLES - 1 - START_CYCLES));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band    <= MID_BAND;
            ring_en <= 1'b0;
            start   <= 1'b1;
            div_rst <= 1'b1;
            preset  <= 1'b1;
            cp_en   <= 1'b0;
            cp_hi   <= 1'b0;
            locked  <= 1'b0;
            inj_en  <= 1'b0;
        end else begin
            band    <= trial;
            ring_en <= (mode != RESET);
            start   <= (mode == RESET) || holding;
            div_rst <= (mode == RESET) || (mode == BIAS)
                    || ((mode == TRACK) && (phase == ALIGN));
            preset  <= !(tracking || run_locked);
            cp_en   <= tracking || run_locked;
            cp_hi   <= run_locked;
            locked  <= run_locked;
            inj_en  <= run_locked;
        end
    end

endmodule
