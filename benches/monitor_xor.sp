monitor XOR and average at one skew
* =============================================================================
* monitor_xor.sp           XOR and RC of the monitor behind its buffers
* =============================================================================
.param skew=0 avg0=0.35 period=208.3333p edge=15p start=20p

* -----------------------------------------------------------------------------
* Supply and enable
* -----------------------------------------------------------------------------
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

* -----------------------------------------------------------------------------
* Output buffers into 25 fF, monitor on their outputs
* -----------------------------------------------------------------------------
xbi     in_i    ck_i    vdd 0 outbuf
xbq     in_q    ck_q    vdd 0 outbuf
xbib    in_ib   ck_ib   vdd 0 outbuf
xbqb    in_qb   ck_qb   vdd 0 outbuf
cli     ck_i    0       25f
clq     ck_q    0       25f
clib    ck_ib   0       25f
clqb    ck_qb   0       25f
xmon    ck_i ck_q ck_ib ck_qb en avg vdd 0 monitor

* avg starts near its settled value, so the driver sees its real load
.ic v(avg)={avg0}
* 1.5 ps steps hold the XOR mean within 0.06 deg of a 0.25 ps run
.options method=trap klu
.tran 1p 0.45n 0 1.5p
.end
