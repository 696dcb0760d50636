// =============================================================================
// monitor_readout_tb.sv    code-to-clock waits of the monitor readout
// =============================================================================
`timescale 1ps/1ps
module monitor_readout_tb;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       go    = 1'b0;
    logic       busy;
    logic       mon_en;
    logic       swap;
    logic       cmp_clk;
    logic [6:0] result;
    logic [5:0] code;
    time        changed = 0;
    time        started = 0;
    int         trial   = 0;

    always #1250 clk = ~clk;

    // every kept bit moves the code up, so each trial starts on a new code
    sar_readout dut (
        .clk, .rst_n, .go, .decision(1'b1), .busy, .result,
        .mon_en, .swap, .cmp_clk, .code
    );

    always @(code or swap) changed = $time;
    always @(posedge busy) started = $time;

    always @(posedge cmp_clk) begin
        $display("trial %0d swap %0d wait %0d", trial, swap, $time - changed);
        trial = trial + 1;
    end

    initial begin
        #5000 rst_n = 1'b1;
        @(posedge clk) go <= 1'b1;
        @(posedge clk) go <= 1'b0;
        #1000;
        wait (!busy);
        $display("result %0d conversion %0d", result, $time - started);
        $finish;
    end

endmodule
