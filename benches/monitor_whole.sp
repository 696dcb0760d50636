monitor chain end to end
* =============================================================================
* monitor_whole.sp         buffers, XOR, RC, string and comparator
* =============================================================================
.param skew=20 avg0=0.4278 period=208.3333p edge=15p start=20p

vsup    vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      1k

* -----------------------------------------------------------------------------
* Clocks behind 100 ohm, Q and its complement delayed by the skew
* -----------------------------------------------------------------------------
* The trapezoid that PULSE would give, from behavioral sources. ngspice
* makes every PULSE corner a breakpoint and takes a first-order step after
* each one, which moved the XOR mean by up to 0.8 deg at a 4 ps step.
.func phase(t, d) {t-d-period*floor((t-d)/period)}
.func clock(t, d) {t < d ? 0 : vdd*max(0, min(1, min(phase(t, d), period/2+edge-phase(t, d))/edge))}
bi      i_src   0       v=clock(time, {start})
bq      q_src   0       v=clock(time, {start+(90+skew)/360*period})
bib     ib_src  0       v=clock(time, {start+period/2})
bqb     qb_src  0       v=clock(time, {start+(270+skew)/360*period})
ri      i_src   in_i    100
rq      q_src   in_q    100
rib     ib_src  in_ib   100
rqb     qb_src  in_qb   100

xbi     in_i    ck_i    vdd 0 outbuf
xbq     in_q    ck_q    vdd 0 outbuf
xbib    in_ib   ck_ib   vdd 0 outbuf
xbqb    in_qb   ck_qb   vdd 0 outbuf
cli     ck_i    0       25f
clq     ck_q    0       25f
clib    ck_ib   0       25f
clqb    ck_qb   0       25f

* -----------------------------------------------------------------------------
* Monitor, string and comparator as on the chip
* -----------------------------------------------------------------------------
xmon    ck_i ck_q ck_ib ck_qb en avg vdd 0 monitor
xdac    code0 code1 code2 code3 code4 code5 dac_out vdd 0 dac
xcmp    avg dac_out swap cmp_clk cmp_out vdd 0 comparator
cout    cmp_out 0       1f

* -----------------------------------------------------------------------------
* Readout controls behind 1 kohm, waveforms from the SAR sequence
* -----------------------------------------------------------------------------
vcode0  code0_src 0     0
vcode1  code1_src 0     0
vcode2  code2_src 0     0
vcode3  code3_src 0     0
vcode4  code4_src 0     0
vcode5  code5_src 0     0
vswap   swap_src  0     0
vclk    clk_src   0     0
rcode0  code0_src code0 1k
rcode1  code1_src code1 1k
rcode2  code2_src code2 1k
rcode3  code3_src code3 1k
rcode4  code4_src code4 1k
rcode5  code5_src code5 1k
rswap   swap_src  swap    1k
rclk    clk_src   cmp_clk 100

* avg starts at the split run's settled value
.ic v(avg)={avg0}
* 1.5 ps steps hold the XOR mean within 0.06 deg of a 0.25 ps run
.options method=trap klu
.tran 1p 74n 0 1.5p
.end
