// =============================================================================
// freq_counter.sv          div_clk cycle count over a reference window
// =============================================================================
// The window request crosses into the div_clk domain, whose synchronised copy
// gates the count and returns as the acknowledge. The count stops on the
// div_clk edge that drops the acknowledge, so it is stable for the two
// reference cycles that the acknowledge takes to come back.
module freq_counter (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       div_clk,
    input  logic       div_rst_n,

    input  logic       start,        // ignored unless idle
    input  logic       long_window,  // 64 reference cycles, else 32
    input  logic       abort,
    output logic       idle,
    output logic       done,         // one cycle, count and timeout valid
    output logic       timeout,
    output logic [7:0] count
);

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------
    localparam int SHORT_WINDOW = 32;
    localparam int LONG_WINDOW  = 64;
    localparam int REPLY_LIMIT  = 8;    // cycles after the window closes

    typedef enum logic [1:0] {IDLE, GATE, REPLY, DRAIN} state_t;

    // -------------------------------------------------------------------------
    // div_clk domain
    // -------------------------------------------------------------------------
    logic       window_req;
    logic       window_div;
    logic [7:0] running;
    logic [7:0] frozen;
    logic [7:0] next_count;

    sync u_req_sync (
        .clk(div_clk), .rst_n(div_rst_n), .d(window_req), .q(window_div)
    );

    assign next_count = (running == 8'hff) ? running : running + 8'd1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            running <= '0;
            frozen  <= '0;
        end else if (window_div) begin
            running <= next_count;
            frozen  <= next_count;
        end else begin
            running <= '0;
        end
    end

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------
    state_t     state;
    logic [6:0] cycles;
    logic       window_ack;
    logic       opened;

    sync u_ack_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(window_div), .q(window_ack)
    );

    assign idle = (state == IDLE);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state      <= IDLE;
            cycles     <= '0;
            window_req <= 1'b0;
            opened     <= 1'b0;
            done       <= 1'b0;
            timeout    <= 1'b0;
            count      <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        window_req <= 1'b1;
                        opened     <= 1'b0;
                        cycles     <= long_window ? 7'(LONG_WINDOW - 1)
                                                  : 7'(SHORT_WINDOW - 1);
                        state      <= GATE;
                    end
                end

                GATE: begin
                    opened <= opened | window_ack;
                    if (abort) begin
                        window_req <= 1'b0;
                        cycles     <= 7'(REPLY_LIMIT - 1);
                        state      <= DRAIN;
                    end else if (cycles == 0) begin
                        window_req <= 1'b0;
                        cycles     <= 7'(REPLY_LIMIT - 1);
                        state      <= REPLY;
                    end else begin
                        cycles <= cycles - 7'd1;
                    end
                end

                // A missing div_clk never returns the acknowledge, so the
                // window ends here with a count of 0 rather than hanging.
                REPLY: begin
                    if (opened && !window_ack) begin
                        count   <= frozen;
                        timeout <= 1'b0;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end else if (abort) begin
                        state <= DRAIN;
                    end else if (cycles == 0) begin
                        count   <= '0;
                        timeout <= 1'b1;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end else begin
                        opened <= opened | window_ack;
                        cycles <= cycles - 7'd1;
                    end
                end

                // Wait for the div_clk side to see the window closed, so that
                // the next window always starts from a cleared count.
                DRAIN: begin
                    if (!window_ack || cycles == 0)
                        state <= IDLE;
                    else
                        cycles <= cycles - 7'd1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
