divider bench: three TSPC dividers (N = 8, 10, 12) from reset
* =============================================================================
* divider_tran.sp          divider count and supply current at one clock
* =============================================================================
.param freq    = 3.2g
.param phase   = 0.75
.param periods = 2
.param delay   = 50p
.param edge    = 15p
.param period  = {1/freq}
.param release = {delay+(3+phase)*period}
.param stop    = {release+(12*periods+2)*period}

.options method=trap

* -----------------------------------------------------------------------------
* Supply and reset
* -----------------------------------------------------------------------------
* rst falls at release, a set phase of the clock period (0.75 is mid low
* phase), and is shared by the three dividers.
vsup     vdd        0          {vdd}
vrst     rst_src    0          pwl(0 {vdd} {release} {vdd} {release+20p} 0)
rrst     rst_src    rst        1k

* -----------------------------------------------------------------------------
* N = 8
* -----------------------------------------------------------------------------
* Each divider has its own supply, for its current, and its own 100 ohm
* clock source. div_pfd drives the PFD input and div_clk the logic.
vsup8    vdd8       0          {vdd}
vclk8    clk_src8   0          pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclk8    clk_src8   clk8       100
vsel0_8  sel0_src8  0          0
vsel1_8  sel1_src8  0          0
rsel0_8  sel0_src8  sel0_8     1k
rsel1_8  sel1_src8  sel1_8     1k
xdiv8    clk8       sel0_8 sel1_8 rst div_pfd8 div_clk8 vdd8 0 divider
cpfd8    div_pfd8   0          1f
cclk8    div_clk8   0          5f

* -----------------------------------------------------------------------------
* N = 10
* -----------------------------------------------------------------------------
vsup10   vdd10      0          {vdd}
vclk10   clk_src10  0          pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclk10   clk_src10  clk10      100
vsel0_10 sel0_src10 0          {vdd}
vsel1_10 sel1_src10 0          0
rsel0_10 sel0_src10 sel0_10    1k
rsel1_10 sel1_src10 sel1_10    1k
xdiv10   clk10      sel0_10 sel1_10 rst div_pfd10 div_clk10 vdd10 0 divider
cpfd10   div_pfd10  0          1f
cclk10   div_clk10  0          5f

* -----------------------------------------------------------------------------
* N = 12
* -----------------------------------------------------------------------------
vsup12   vdd12      0          {vdd}
vclk12   clk_src12  0          pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclk12   clk_src12  clk12      100
vsel0_12 sel0_src12 0          0
vsel1_12 sel1_src12 0          {vdd}
rsel0_12 sel0_src12 sel0_12    1k
rsel1_12 sel1_src12 sel1_12    1k
xdiv12   clk12      sel0_12 sel1_12 rst div_pfd12 div_clk12 vdd12 0 divider
cpfd12   div_pfd12  0          1f
cclk12   div_clk12  0          5f

.tran 0.5p {stop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(rst)
+ v(clk8) v(div_pfd8) v(div_clk8) i(vsup8)
+ v(clk10) v(div_pfd10) v(div_clk10) i(vsup10)
+ v(clk12) v(div_pfd12) v(div_clk12) i(vsup12)
echo jacamar_done
.endc
.end
