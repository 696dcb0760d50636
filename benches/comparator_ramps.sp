comparator bench: input ramps at three common modes, both swaps
* =============================================================================
* comparator_ramps.sp      comparator offset, resolution and decision time
* =============================================================================
.param clock = 1.25n
.param edge  = 20p
.param span  = 3m
.param steps = 20
.param stop  = {(2*steps+0.75)*clock}
.param cm0   = 0.32
.param cm1   = 0.50
.param cm2   = 0.68
.param stiff = 0

* -----------------------------------------------------------------------------
* Input ramp
* -----------------------------------------------------------------------------
* inp - inn climbs from -span to +span in 20 levels (steps) and comes back
* down. Level n is set 0.1 ns after the clock falls and held until the clock
* rises at (n + 1) clock, so decision n sees level n.
.func at(n) {n*clock+clock/2+0.1n}
.func lift(level, n) {level-span+2*span*n/(steps-1)}

.subckt ramp out params: level=0.35
vstep   out     0       PWL({at(0)} {lift(level,0)} {at(0)+clock-1p} {lift(level,0)}
+ {at(1)} {lift(level,1)} {at(1)+clock-1p} {lift(level,1)}
+ {at(2)} {lift(level,2)} {at(2)+clock-1p} {lift(level,2)}
+ {at(3)} {lift(level,3)} {at(3)+clock-1p} {lift(level,3)}
+ {at(4)} {lift(level,4)} {at(4)+clock-1p} {lift(level,4)}
+ {at(5)} {lift(level,5)} {at(5)+clock-1p} {lift(level,5)}
+ {at(6)} {lift(level,6)} {at(6)+clock-1p} {lift(level,6)}
+ {at(7)} {lift(level,7)} {at(7)+clock-1p} {lift(level,7)}
+ {at(8)} {lift(level,8)} {at(8)+clock-1p} {lift(level,8)}
+ {at(9)} {lift(level,9)} {at(9)+clock-1p} {lift(level,9)}
+ {at(10)} {lift(level,10)} {at(10)+clock-1p} {lift(level,10)}
+ {at(11)} {lift(level,11)} {at(11)+clock-1p} {lift(level,11)}
+ {at(12)} {lift(level,12)} {at(12)+clock-1p} {lift(level,12)}
+ {at(13)} {lift(level,13)} {at(13)+clock-1p} {lift(level,13)}
+ {at(14)} {lift(level,14)} {at(14)+clock-1p} {lift(level,14)}
+ {at(15)} {lift(level,15)} {at(15)+clock-1p} {lift(level,15)}
+ {at(16)} {lift(level,16)} {at(16)+clock-1p} {lift(level,16)}
+ {at(17)} {lift(level,17)} {at(17)+clock-1p} {lift(level,17)}
+ {at(18)} {lift(level,18)} {at(18)+clock-1p} {lift(level,18)}
+ {at(19)} {lift(level,19)} {at(19)+clock-1p} {lift(level,19)}
+ {at(20)} {lift(level,19)} {at(20)+clock-1p} {lift(level,19)}
+ {at(21)} {lift(level,18)} {at(21)+clock-1p} {lift(level,18)}
+ {at(22)} {lift(level,17)} {at(22)+clock-1p} {lift(level,17)}
+ {at(23)} {lift(level,16)} {at(23)+clock-1p} {lift(level,16)}
+ {at(24)} {lift(level,15)} {at(24)+clock-1p} {lift(level,15)}
+ {at(25)} {lift(level,14)} {at(25)+clock-1p} {lift(level,14)}
+ {at(26)} {lift(level,13)} {at(26)+clock-1p} {lift(level,13)}
+ {at(27)} {lift(level,12)} {at(27)+clock-1p} {lift(level,12)}
+ {at(28)} {lift(level,11)} {at(28)+clock-1p} {lift(level,11)}
+ {at(29)} {lift(level,10)} {at(29)+clock-1p} {lift(level,10)}
+ {at(30)} {lift(level,9)} {at(30)+clock-1p} {lift(level,9)}
+ {at(31)} {lift(level,8)} {at(31)+clock-1p} {lift(level,8)}
+ {at(32)} {lift(level,7)} {at(32)+clock-1p} {lift(level,7)}
+ {at(33)} {lift(level,6)} {at(33)+clock-1p} {lift(level,6)}
+ {at(34)} {lift(level,5)} {at(34)+clock-1p} {lift(level,5)}
+ {at(35)} {lift(level,4)} {at(35)+clock-1p} {lift(level,4)}
+ {at(36)} {lift(level,3)} {at(36)+clock-1p} {lift(level,3)}
+ {at(37)} {lift(level,2)} {at(37)+clock-1p} {lift(level,2)}
+ {at(38)} {lift(level,1)} {at(38)+clock-1p} {lift(level,1)}
+ {at(39)} {lift(level,0)} {at(39)+clock-1p} {lift(level,0)})
.ends

.options method=trap

* -----------------------------------------------------------------------------
* Supply and clock
* -----------------------------------------------------------------------------
vsup    vdd     0       {vdd}
* first rise at one clock
vclk    clk_src 0       PULSE(0 {vdd} {clock} {edge} {edge} {clock/2-edge} {clock})
rclk    clk_src clk     100

* -----------------------------------------------------------------------------
* Comparators
* -----------------------------------------------------------------------------
* Each common mode has one ramp and one inn level, which feed a comparator
* with swap low and one with swap high. inp carries the monitor's 0.3 pF
* average capacitor. inn is fed like the string DAC at mid code (60 kohm into
* 5 fF), so kickback is seen as it will be, or through 1 kohm with stiff = 1,
* which shows the latch alone.

* common mode 0
xvp0    p0_src  ramp    level={cm0*vdd}
vn0     n0_src  0       {cm0*vdd}
vs00    s00_src 0       0
rs00    s00_src s00     1k
rp00    p0_src  p00     100
cp00    p00     0       {0.3p*cscale}
rn00    n0_src  n00     {stiff ? 1k : 60k*rscale}
cn00    n00     0       5f
Xcmp00  p00 n00 s00 clk out00 vdd 0 comparator
cout00  out00   0       1f
.ic v(p00)={cm0*vdd-span} v(n00)={cm0*vdd}
vs01    s01_src 0       {vdd}
rs01    s01_src s01     1k
rp01    p0_src  p01     100
cp01    p01     0       {0.3p*cscale}
rn01    n0_src  n01     {stiff ? 1k : 60k*rscale}
cn01    n01     0       5f
Xcmp01  p01 n01 s01 clk out01 vdd 0 comparator
cout01  out01   0       1f
.ic v(p01)={cm0*vdd-span} v(n01)={cm0*vdd}

* common mode 1
xvp1    p1_src  ramp    level={cm1*vdd}
vn1     n1_src  0       {cm1*vdd}
vs10    s10_src 0       0
rs10    s10_src s10     1k
rp10    p1_src  p10     100
cp10    p10     0       {0.3p*cscale}
rn10    n1_src  n10     {stiff ? 1k : 60k*rscale}
cn10    n10     0       5f
Xcmp10  p10 n10 s10 clk out10 vdd 0 comparator
cout10  out10   0       1f
.ic v(p10)={cm1*vdd-span} v(n10)={cm1*vdd}
vs11    s11_src 0       {vdd}
rs11    s11_src s11     1k
rp11    p1_src  p11     100
cp11    p11     0       {0.3p*cscale}
rn11    n1_src  n11     {stiff ? 1k : 60k*rscale}
cn11    n11     0       5f
Xcmp11  p11 n11 s11 clk out11 vdd 0 comparator
cout11  out11   0       1f
.ic v(p11)={cm1*vdd-span} v(n11)={cm1*vdd}

* common mode 2
xvp2    p2_src  ramp    level={cm2*vdd}
vn2     n2_src  0       {cm2*vdd}
vs20    s20_src 0       0
rs20    s20_src s20     1k
rp20    p2_src  p20     100
cp20    p20     0       {0.3p*cscale}
rn20    n2_src  n20     {stiff ? 1k : 60k*rscale}
cn20    n20     0       5f
Xcmp20  p20 n20 s20 clk out20 vdd 0 comparator
cout20  out20   0       1f
.ic v(p20)={cm2*vdd-span} v(n20)={cm2*vdd}
vs21    s21_src 0       {vdd}
rs21    s21_src s21     1k
rp21    p2_src  p21     100
cp21    p21     0       {0.3p*cscale}
rn21    n2_src  n21     {stiff ? 1k : 60k*rscale}
cn21    n21     0       5f
Xcmp21  p21 n21 s21 clk out21 vdd 0 comparator
cout21  out21   0       1f
.ic v(p21)={cm2*vdd-span} v(n21)={cm2*vdd}

.save v(clk)
+ v(p00) v(n00) v(out00) v(xcmp00.outp) v(xcmp00.outn)
+ v(p01) v(n01) v(out01) v(xcmp01.outp) v(xcmp01.outn)
+ v(p10) v(n10) v(out10) v(xcmp10.outp) v(xcmp10.outn)
+ v(p11) v(n11) v(out11) v(xcmp11.outp) v(xcmp11.outn)
+ v(p20) v(n20) v(out20) v(xcmp20.outp) v(xcmp20.outn)
+ v(p21) v(n21) v(out21) v(xcmp21.outp) v(xcmp21.outn)
.tran 0.5p {stop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramps.txt v(clk)
+ v(p00) v(n00) v(out00) v(xcmp00.outp) v(xcmp00.outn)
+ v(p01) v(n01) v(out01) v(xcmp01.outp) v(xcmp01.outn)
+ v(p10) v(n10) v(out10) v(xcmp10.outp) v(xcmp10.outn)
+ v(p11) v(n11) v(out11) v(xcmp11.outp) v(xcmp11.outn)
+ v(p20) v(n20) v(out20) v(xcmp20.outp) v(xcmp20.outn)
+ v(p21) v(n21) v(out21) v(xcmp21.outp) v(xcmp21.outn)
echo jacamar_done
.endc
.end
