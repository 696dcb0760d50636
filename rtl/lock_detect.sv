// =============================================================================
// lock_detect.sv           frequency window and wide flag lock detector
// =============================================================================
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,        // LOCKED mode
    input  logic       window_start,
    input  logic       window_done,
    input  logic [7:0] count,
    input  logic       wide,          // synchronised

    output logic       lock,
    output logic       lost           // one cycle, second bad window in a row
);

    // -------------------------------------------------------------------------
    // Window rule
    // -------------------------------------------------------------------------
    localparam logic [7:0] TARGET    = 8'd64;
    localparam logic [7:0] TOLERANCE = 8'd1;

    logic wide_seen;
    logic in_range;
    logic good;
    logic bad_before;

    assign in_range = (count >= TARGET - TOLERANCE) && (count <= TARGET + TOLERANCE);
    assign good     = in_range && !wide_seen && !wide;

    // Wide is watched from the window's start to its result, so a ring that
    // slips cycles loses the flag even when its count lands on 64.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wide_seen  <= 1'b0;
            bad_before <= 1'b0;
            lock       <= 1'b0;
            lost       <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                wide_seen  <= 1'b0;
                bad_before <= 1'b0;
                lock       <= 1'b0;
            end else if (window_done) begin
                wide_seen <= 1'b0;
                lock      <= good;
                if (good) begin
                    bad_before <= 1'b0;
                end else if (bad_before) begin
                    bad_before <= 1'b0;
                    lost       <= 1'b1;
                end else begin
                    bad_before <= 1'b1;
                end
            end else if (window_start) begin
                wide_seen <= wide;
            end else begin
                wide_seen <= wide_seen | wide;
            end
        end
    end

endmodule
