monitor string and comparator input at DC
* =============================================================================
* monitor_string.sp        string taps and comparator input leakage
* =============================================================================
.param vin=0.35 swap=0

vsup    vdd     0       {vdd}
vclk    clk     0       0
vs      s_src   0       {swap*vdd}
rs      s_src   sw      1k

* code 31, every tap is read from the string itself
vc0     c0      0       {vdd}
vc1     c1      0       {vdd}
vc2     c2      0       {vdd}
vc3     c3      0       {vdd}
vc4     c4      0       {vdd}
vc5     c5      0       0
xdac    c0 c1 c2 c3 c4 c5 dac_out vdd 0 dac

* average node as a source behind its resistor, with a 0 V meter into inp
vp      p_src   0       {vin}
rp      p_src   avg     {50k*rscale}
vmeter  avg     inp     0
xcmp    inp dac_out sw clk out vdd 0 comparator
cout    out     0       1f

.op
.end
