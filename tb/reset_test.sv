// =============================================================================
// reset_test.sv            unknown outputs of jacamar_ctrl after reset
// =============================================================================

module reset_test;

    localparam int REF_HALF     = 1250;
    localparam int RESET_CYCLES = 4;
    localparam int AFTER_CYCLES = 8;

    logic       ref_clk   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       div_clk   = 1'b0;     // held still for the whole test
    logic       wide      = 1'b0;
    logic       cmp_out   = 1'b0;
    logic [3:0] reg_addr  = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_write = 1'b0;

    logic [7:0] reg_rdata;
    logic [5:0] band;
    logic [1:0] n_sel;
    logic [1:0] pw;
    logic       ring_en, start, div_rst, inj_en, cp_en, cp_hi, locked, preset;
    logic       mon_en, swap, cmp_clk;
    logic [5:0] code;

    jacamar_ctrl dut (.*);

    always #REF_HALF ref_clk = ~ref_clk;

    // -------------------------------------------------------------------------
    // Output bits
    // -------------------------------------------------------------------------
    function automatic int unknown_bits();
        logic [39:0] outputs;
        int          count;
        outputs = {reg_rdata, band, n_sel, pw, ring_en, start, div_rst, inj_en,
                   cp_en, cp_hi, locked, preset, mon_en, swap, cmp_clk, code};
        count = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    int during;
    int after;
    int registers;

    initial begin
        repeat (RESET_CYCLES) @(posedge ref_clk);
        #1 during = unknown_bits();
        rst_n = 1'b1;
        repeat (AFTER_CYCLES) @(posedge ref_clk);
        #1 after = unknown_bits();

        // every register address reads known bits
        registers = 0;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1 registers += unknown_bits();
        end

        $display("unknowns_in_reset = %0d", during);
        $display("unknowns_after_release = %0d", after);
        $display("unknowns_on_reads = %0d", registers);
        $display("reset_unknowns = %0d", during + after + registers);
        $finish;
    end

endmodule
