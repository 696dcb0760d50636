pfd bench load match of the two crossing-stage taps
* =============================================================================
* pfd_tap.sp               tap0 and ref_tap loaded as in the multiplier
* =============================================================================
* Two crossing stages on one ring-like input pair at 4.8 GHz, one loaded
* as tap0 (the divider's clock buffer), the other as ref_tap (the PFD's
* reference buffer).
.param period = 208.3333333333333p
.param edge   = 60p
.param stop   = 2.5n

.options method=trap
vsup    vdd     0       {vdd}
* ring-like phases, 60 ps edges through 100 ohm into 20 fF
vp      p_src   0       pulse(0 {0.6*vdd} 0 {edge} {edge} {period/2-edge} {period})
vn      n_src   0       pulse({0.6*vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rp      p_src   inp     100
rn      n_src   inn     100
cp      inp     0       20f
cn      inn     0       20f

xtap0   inp inn tap0 vdd 0 tapstage
xtapr   inp inn tapr vdd 0 tapstage
rrst    0       rst     1k
rsel0   0       sel0    1k
rsel1   0       sel1    1k
rfb     0       fb      1k
* tap0: divider clock buffer
xdivb0  tap0    div_ck  vdd 0   divbuf
xdiv    div_ck sel0 sel1 rst div_pfd div_clk vdd 0 divider
cdivclk div_clk 0       5f
* ref_tap: the PFD's reference buffer
xdivbr  tapr    ref_pfd vdd 0   divbuf
xpfd    ref_pfd fb up up_b dn dn_b wide vdd 0 pfd

.tran 0.5p {stop} 0 0.5p uic
.end
