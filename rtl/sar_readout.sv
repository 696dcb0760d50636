// =============================================================================
// sar_readout.sv           quadrature monitor readout, both comparator senses
// =============================================================================
module sar_readout (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       go,
    input  logic       decision,      // comparator out, synchronised
    output logic       busy,
    output logic [6:0] result,        // sum of both readings, half steps

    output logic       mon_en,
    output logic       swap,
    output logic       cmp_clk,
    output logic [5:0] code
);

    // -------------------------------------------------------------------------
    // Timing in reference cycles
    // -------------------------------------------------------------------------
    // The XOR average has a 15 ns RC, so 64 cycles settle it from any start.
    // The first trial's code is set when the readout starts, because the
    // 32-step change from code 0 needs longer than a trial's wait and settles
    // during these 64 cycles instead.
    localparam int SETTLE_CYCLES = 64;
    localparam int START_CODE    = 32;
    localparam int SWAP_CYCLES   = 4;
    // cmp_clk rises CLOCK_ON + 1 cycles after a code change, since the code
    // is set on the edge that clears the timer. Six cycles (15 ns) settle a
    // 16-step change to 0.1 step at every corner and crossing, the slowest
    // being 13.8 ns at ss. Three cycles left 0.77 step at ss.
    localparam int CLOCK_ON  = 5;
    localparam int CLOCK_OFF = 7;
    localparam int SAMPLE    = 9;

    typedef enum logic [1:0] {IDLE, SETTLE, CONVERT} state_t;

    state_t     state;
    logic [6:0] timer;
    logic [2:0] bit_index;
    logic [5:0] partial;
    logic [5:0] first;
    logic [5:0] trial;

    assign busy  = (state != IDLE);
    assign trial = partial | (6'd1 << bit_index);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            bit_index <= '0;
            partial   <= '0;
            first     <= '0;
            result    <= '0;
            mon_en    <= 1'b0;
            swap      <= 1'b0;
            cmp_clk   <= 1'b0;
            code      <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (go) begin
                        mon_en    <= 1'b1;
                        swap      <= 1'b0;
                        code      <= 6'(START_CODE);
                        partial   <= '0;
                        bit_index <= 3'd5;
                        timer     <= 7'(SETTLE_CYCLES - 1);
                        state     <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer == 0) begin
                        code  <= trial;
                        timer <= '0;
                        state <= CONVERT;
                    end else begin
                        timer <= timer - 7'd1;
                    end
                end

                // one bit per pass, a kept bit means avg above the string tap
                CONVERT: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(CLOCK_ON))
                        cmp_clk <= 1'b1;
                    if (timer == 7'(CLOCK_OFF))
                        cmp_clk <= 1'b0;
                    if (timer == 7'(SAMPLE)) begin
                        timer <= '0;
                        if (bit_index != 0) begin
                            partial   <= decision ? trial : partial;
                            bit_index <= bit_index - 3'd1;
                            code      <= (decision ? trial : partial)
                                         | (6'd1 << (bit_index - 3'd1));
                        end else if (!swap) begin
                            first     <= decision ? trial : partial;
                            partial   <= '0;
                            bit_index <= 3'd5;
                            swap      <= 1'b1;
                            code      <= 6'd32;
                            timer     <= 7'(SWAP_CYCLES - 1);
                            state     <= SETTLE;
                        end else begin
                            result  <= {1'b0, first} + {1'b0, (decision ? trial : partial)};
                            code    <= '0;
                            mon_en  <= 1'b0;
                            swap    <= 1'b0;
                            state   <= IDLE;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
