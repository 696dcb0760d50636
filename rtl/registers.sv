// =============================================================================
// registers.sv             control and status registers on the reference bus
// =============================================================================
module registers (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    // controls
    output logic       enable,
    output logic [1:0] n_sel,
    output logic       override_en,
    output logic [5:0] override_band,
    output logic       monitor_go,    // one cycle
    output logic       written,       // one cycle, any write
    output logic       n_changed,     // one cycle

    // status
    input  logic [1:0] pw,
    input  logic [5:0] band,
    input  logic [2:0] mode,
    input  logic       lock,
    input  logic       lost,
    input  logic       cal_fail,
    input  logic [7:0] count,
    input  logic       count_valid,
    input  logic [6:0] monitor,
    input  logic       monitor_busy
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------
    localparam logic [3:0] CTRL   = 4'h0;
    localparam logic [3:0] BAND   = 4'h1;
    localparam logic [3:0] STATUS = 4'h2;
    localparam logic [3:0] COUNT  = 4'h3;
    localparam logic [3:0] MON    = 4'h4;

    // N = 12 after reset, so the chip starts on its own
    localparam logic [1:0] N_SEL_RESET = 2'b10;

    logic       loss;
    logic [7:0] last_count;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            n_sel         <= N_SEL_RESET;
            override_en   <= 1'b0;
            override_band <= 6'd32;
            monitor_go    <= 1'b0;
            written       <= 1'b0;
            n_changed     <= 1'b0;
            loss          <= 1'b0;
            last_count    <= '0;
        end else begin
            monitor_go <= 1'b0;
            written    <= reg_write;
            n_changed  <= 1'b0;
            if (count_valid)
                last_count <= count;

            if (reg_write) begin
                case (reg_addr)
                    CTRL: begin
                        enable      <= reg_wdata[0];
                        // 11 selects no divide ratio and leaves N as it is
                        if (reg_wdata[2:1] != 2'b11) begin
                            n_sel     <= reg_wdata[2:1];
                            n_changed <= (reg_wdata[2:1] != n_sel);
                        end
                        override_en <= reg_wdata[5];
                        monitor_go  <= reg_wdata[6] && !monitor_busy;
                    end
                    BAND:    override_band <= reg_wdata[5:0];
                    STATUS:  if (reg_wdata[1]) loss <= 1'b0;
                    default: ;
                endcase
            end

            // a loss in the same cycle as its clearing write stays flagged
            if (lost)
                loss <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {1'b0, monitor_busy, override_en, pw, n_sel, enable};
            BAND:    reg_rdata = {2'b00, band};
            STATUS:  reg_rdata = {2'b00, mode, cal_fail, loss, lock};
            COUNT:   reg_rdata = last_count;
            MON:     reg_rdata = {1'b0, monitor};
            default: reg_rdata = '0;
        endcase
    end

endmodule
