monitor comparator decision from rest
* =============================================================================
* monitor_cmp.sp           one comparator decision on DC inputs
* =============================================================================
.param vcm=0.35 delta=0 swap=0

vsup    vdd     0       {vdd}
vclk    clk_src 0       PULSE(0 {vdd} 50p 20p 20p 1n 2n)
rclk    clk_src clk     100

* inp behind the average resistor and capacitor
vp      p_src   0       {vcm+delta}
rp      p_src   inp     {50k*rscale}
cp      inp     0       {0.3p*cscale}

* inn behind 60 kohm and 5 fF, the string at mid code
vn      n_src   0       {vcm}
rn      n_src   inn     60k
cn      inn     0       5f

vs      s_src   0       {swap*vdd}
rs      s_src   sw      1k
xcmp    inp inn sw clk out vdd 0 comparator
cout    out     0       1f

.options method=trap
.tran 1p 280p 0 2p
.end
