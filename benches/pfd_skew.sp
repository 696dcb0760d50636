pfd bench skew sweep behind the divider
* =============================================================================
* pfd_skew.sp              PFD on the divider, one reference skew a period
* =============================================================================
* The divider runs at N = 8 on a 6 GHz clock. Reference period j puts the
* ref edge skew j after the clk edge that launches div_pfd (positive:
* fb leads, dn is wide).
.param period  = 166.6666666666667p
.param delay   = 50p
.param edge    = 15p
.param release = 675p
.param stop    = 40.55n
.param skew0  = 0p
.param skew1  = 0p
.param skew2  = 0p
.param skew3  = -100p
.param skew4  = -60p
.param skew5  = -40p
.param skew6  = -30p
.param skew7  = -20p
.param skew8  = -16p
.param skew9  = -12p
.param skew10 = -10p
.param skew11 = -8p
.param skew12 = -6p
.param skew13 = -4p
.param skew14 = -2p
.param skew15 = 0p
.param skew16 = 2p
.param skew17 = 4p
.param skew18 = 6p
.param skew19 = 8p
.param skew20 = 10p
.param skew21 = 12p
.param skew22 = 16p
.param skew23 = 20p
.param skew24 = 30p
.param skew25 = 40p
.param skew26 = 60p
.param skew27 = 100p
.param skew28 = 0p

* -----------------------------------------------------------------------------
* Supply, clock, reference and reset
* -----------------------------------------------------------------------------
.options method=trap
vsup    vdd     0       {vdd}
* clk and ref through matched 100 ohm sources
vclk    clk_src 0       pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclk    clk_src clk     100
* each ref pulse is high for four clk periods
vref    ref_src 0       pwl(0 0
+ {delay+11*period+skew0} 0 {delay+11*period+skew0+edge} {vdd} {delay+11*period+skew0+4*period} {vdd} {delay+11*period+skew0+4*period+edge} 0
+ {delay+19*period+skew1} 0 {delay+19*period+skew1+edge} {vdd} {delay+19*period+skew1+4*period} {vdd} {delay+19*period+skew1+4*period+edge} 0
+ {delay+27*period+skew2} 0 {delay+27*period+skew2+edge} {vdd} {delay+27*period+skew2+4*period} {vdd} {delay+27*period+skew2+4*period+edge} 0
+ {delay+35*period+skew3} 0 {delay+35*period+skew3+edge} {vdd} {delay+35*period+skew3+4*period} {vdd} {delay+35*period+skew3+4*period+edge} 0
+ {delay+43*period+skew4} 0 {delay+43*period+skew4+edge} {vdd} {delay+43*period+skew4+4*period} {vdd} {delay+43*period+skew4+4*period+edge} 0
+ {delay+51*period+skew5} 0 {delay+51*period+skew5+edge} {vdd} {delay+51*period+skew5+4*period} {vdd} {delay+51*period+skew5+4*period+edge} 0
+ {delay+59*period+skew6} 0 {delay+59*period+skew6+edge} {vdd} {delay+59*period+skew6+4*period} {vdd} {delay+59*period+skew6+4*period+edge} 0
+ {delay+67*period+skew7} 0 {delay+67*period+skew7+edge} {vdd} {delay+67*period+skew7+4*period} {vdd} {delay+67*period+skew7+4*period+edge} 0
+ {delay+75*period+skew8} 0 {delay+75*period+skew8+edge} {vdd} {delay+75*period+skew8+4*period} {vdd} {delay+75*period+skew8+4*period+edge} 0
+ {delay+83*period+skew9} 0 {delay+83*period+skew9+edge} {vdd} {delay+83*period+skew9+4*period} {vdd} {delay+83*period+skew9+4*period+edge} 0
+ {delay+91*period+skew10} 0 {delay+91*period+skew10+edge} {vdd} {delay+91*period+skew10+4*period} {vdd} {delay+91*period+skew10+4*period+edge} 0
+ {delay+99*period+skew11} 0 {delay+99*period+skew11+edge} {vdd} {delay+99*period+skew11+4*period} {vdd} {delay+99*period+skew11+4*period+edge} 0
+ {delay+107*period+skew12} 0 {delay+107*period+skew12+edge} {vdd} {delay+107*period+skew12+4*period} {vdd} {delay+107*period+skew12+4*period+edge} 0
+ {delay+115*period+skew13} 0 {delay+115*period+skew13+edge} {vdd} {delay+115*period+skew13+4*period} {vdd} {delay+115*period+skew13+4*period+edge} 0
+ {delay+123*period+skew14} 0 {delay+123*period+skew14+edge} {vdd} {delay+123*period+skew14+4*period} {vdd} {delay+123*period+skew14+4*period+edge} 0
+ {delay+131*period+skew15} 0 {delay+131*period+skew15+edge} {vdd} {delay+131*period+skew15+4*period} {vdd} {delay+131*period+skew15+4*period+edge} 0
+ {delay+139*period+skew16} 0 {delay+139*period+skew16+edge} {vdd} {delay+139*period+skew16+4*period} {vdd} {delay+139*period+skew16+4*period+edge} 0
+ {delay+147*period+skew17} 0 {delay+147*period+skew17+edge} {vdd} {delay+147*period+skew17+4*period} {vdd} {delay+147*period+skew17+4*period+edge} 0
+ {delay+155*period+skew18} 0 {delay+155*period+skew18+edge} {vdd} {delay+155*period+skew18+4*period} {vdd} {delay+155*period+skew18+4*period+edge} 0
+ {delay+163*period+skew19} 0 {delay+163*period+skew19+edge} {vdd} {delay+163*period+skew19+4*period} {vdd} {delay+163*period+skew19+4*period+edge} 0
+ {delay+171*period+skew20} 0 {delay+171*period+skew20+edge} {vdd} {delay+171*period+skew20+4*period} {vdd} {delay+171*period+skew20+4*period+edge} 0
+ {delay+179*period+skew21} 0 {delay+179*period+skew21+edge} {vdd} {delay+179*period+skew21+4*period} {vdd} {delay+179*period+skew21+4*period+edge} 0
+ {delay+187*period+skew22} 0 {delay+187*period+skew22+edge} {vdd} {delay+187*period+skew22+4*period} {vdd} {delay+187*period+skew22+4*period+edge} 0
+ {delay+195*period+skew23} 0 {delay+195*period+skew23+edge} {vdd} {delay+195*period+skew23+4*period} {vdd} {delay+195*period+skew23+4*period+edge} 0
+ {delay+203*period+skew24} 0 {delay+203*period+skew24+edge} {vdd} {delay+203*period+skew24+4*period} {vdd} {delay+203*period+skew24+4*period+edge} 0
+ {delay+211*period+skew25} 0 {delay+211*period+skew25+edge} {vdd} {delay+211*period+skew25+4*period} {vdd} {delay+211*period+skew25+4*period+edge} 0
+ {delay+219*period+skew26} 0 {delay+219*period+skew26+edge} {vdd} {delay+219*period+skew26+4*period} {vdd} {delay+219*period+skew26+4*period+edge} 0
+ {delay+227*period+skew27} 0 {delay+227*period+skew27+edge} {vdd} {delay+227*period+skew27+4*period} {vdd} {delay+227*period+skew27+4*period+edge} 0
+ {delay+235*period+skew28} 0 {delay+235*period+skew28+edge} {vdd} {delay+235*period+skew28+4*period} {vdd} {delay+235*period+skew28+4*period+edge} 0)
rref    ref_src ref     100
vrst    rst_src 0       pwl(0 {vdd} {release} {vdd} {release+20p} 0)
rrst    rst_src rst     1k
* sel0 = sel1 = 0 selects N = 8
rsel0   sel0    0       1k
rsel1   sel1    0       1k

* -----------------------------------------------------------------------------
* Divider, PFD and the pump's switch gates
* -----------------------------------------------------------------------------
xdiv    clk sel0 sel1 rst div_pfd div_clk vdd 0 divider
xpfd    ref div_pfd up up_b dn dn_b wide vdd 0 pfd
cclk    div_clk 0       5f
cup     up      0       1f
cupb    up_b    0       1f
cdn     dn      0       1f
cdnb    dn_b    0       1f
cwide   wide    0       1f

* The flops' dynamic nodes have no DC path, so the run starts with uic
* and reset asserted.
.tran 0.5p {stop} 0 1p uic
.end
