monitor load bench: idle monitor on the four output clocks
* =============================================================================
* monitor_load.sp          idle monitor's charge on each clock
* =============================================================================
.param fout   = 4.8g
.param load   = 25f
.param edge   = 15p
.param cycles = 6
.param period = {1/fout}

.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The monitor has its own source, so i(vmon) is its current alone.
vsup    vdd     0       {vdd}
vmon    vddmon  0       {vdd}
ven     mon_en  0       0

* -----------------------------------------------------------------------------
* Driver
* -----------------------------------------------------------------------------
* 50 ohm generator and a 2-fin inverter that shapes the edge, then a copy of
* the tapstage's 4-fin output inverter
vclk    src     0       pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk    src     drive   50
Ndp1    pre     drive   vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndn1    pre     drive   0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndp2    in      pre     vdd vdd pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ndn2    in      pre     0   0   nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Cw_pre  pre     0       {0.15f*wire*cscale}
Cw_in   in      0       {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Output buffers, PHY loads and the monitor
* -----------------------------------------------------------------------------
* Each clock reaches its monitor pin through a 0 V source that reads its
* charge. The monitor is gated off, as in LOCKED.
xbufi   in      ck_i    vdd 0 outbuf
xbufq   in      ck_q    vdd 0 outbuf
xbufib  in      ck_ib   vdd 0 outbuf
xbufqb  in      ck_qb   vdd 0 outbuf
cli     ck_i    0       {load}
clq     ck_q    0       {load}
clib    ck_ib   0       {load}
clqb    ck_qb   0       {load}
vpi     ck_i    pin_i   0
vpq     ck_q    pin_q   0
vpib    ck_ib   pin_ib  0
vpqb    ck_qb   pin_qb  0
xmon    pin_i pin_q pin_ib pin_qb mon_en avg vddmon 0 monitor

.tran 0.5p {(cycles+0.5)*period} 0 0.5p

.end
