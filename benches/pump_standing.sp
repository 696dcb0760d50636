pump standing-charge deck: PFD, pump and filter on real edges at set skews
* =============================================================================
* pump_standing.sp         net charge into vctrl against PFD skew
* =============================================================================
* The tracking loop as in the chip from the crossing stages to vctrl, in
* LOCKED, with every load that vctrl carries: the pump, the filter with its
* preset buffer and the bias block's vctrl pair. Ring-like phases feed the
* divider through tap0's crossing stage and buffer, and ring-like replica
* edges feed the PFD's reference through ref_tap's. The first eight
* reference edges come skew0 later than at skew = 0 (positive: fb leads, dn
* is wide), and each later pair of edges at one of skew1 to skew7.
.param n_sel0      = 0
.param n_sel1      = 1
.param tring       = 208.3333333333333p
.param tref        = 2.5n
.param edge        = 60p
.param swing       = 0.6
.param ring_first  = 0.5n
.param ref_first   = 3.0n
.param skew0       = 0
.param skew1       = 0
.param skew2       = 0
.param skew3       = 0
.param skew4       = 0
.param skew5       = 0
.param skew6       = 0
.param skew7       = 0
.param rst_release = 1n
.param ramp        = 200p
.param vctrl0      = 0.367
.param step        = 1p
.param stop        = 40n

.options method=trap rshunt=1e12

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
* ramped as the chip powers up, with the pump and logic inputs following it
vsup    vdd      0        pwl(0 0 {ramp} {vdd})

* -----------------------------------------------------------------------------
* Ring phases and replica edges
* -----------------------------------------------------------------------------
* 60 ps edges through 100 ohm into 20 fF, swing 0.6 vdd, as the ring's
* phases in the PFD bench's tap deck
vph0    ph0_src  0        pulse(0 {swing*vdd} {ring_first} {edge} {edge} {tring/2-edge} {tring})
vph4    ph4_src  0        pulse({swing*vdd} 0 {ring_first} {edge} {edge} {tring/2-edge} {tring})
rph0    ph0_src  ph0      100
rph4    ph4_src  ph4      100
cph0    ph0      0        20f
cph4    ph4      0        20f

* the replica pair, one edge a reference period, 22 edges
vrep    rep_src  0        pwl(0 0
+ {ref_first+skew0} 0 {ref_first+skew0+edge} {swing*vdd} {ref_first+skew0+tref/2} {swing*vdd} {ref_first+skew0+tref/2+edge} 0
+ {ref_first+1*tref+skew0} 0 {ref_first+1*tref+skew0+edge} {swing*vdd} {ref_first+1*tref+skew0+tref/2} {swing*vdd} {ref_first+1*tref+skew0+tref/2+edge} 0
+ {ref_first+2*tref+skew0} 0 {ref_first+2*tref+skew0+edge} {swing*vdd} {ref_first+2*tref+skew0+tref/2} {swing*vdd} {ref_first+2*tref+skew0+tref/2+edge} 0
+ {ref_first+3*tref+skew0} 0 {ref_first+3*tref+skew0+edge} {swing*vdd} {ref_first+3*tref+skew0+tref/2} {swing*vdd} {ref_first+3*tref+skew0+tref/2+edge} 0
+ {ref_first+4*tref+skew0} 0 {ref_first+4*tref+skew0+edge} {swing*vdd} {ref_first+4*tref+skew0+tref/2} {swing*vdd} {ref_first+4*tref+skew0+tref/2+edge} 0
+ {ref_first+5*tref+skew0} 0 {ref_first+5*tref+skew0+edge} {swing*vdd} {ref_first+5*tref+skew0+tref/2} {swing*vdd} {ref_first+5*tref+skew0+tref/2+edge} 0
+ {ref_first+6*tref+skew0} 0 {ref_first+6*tref+skew0+edge} {swing*vdd} {ref_first+6*tref+skew0+tref/2} {swing*vdd} {ref_first+6*tref+skew0+tref/2+edge} 0
+ {ref_first+7*tref+skew0} 0 {ref_first+7*tref+skew0+edge} {swing*vdd} {ref_first+7*tref+skew0+tref/2} {swing*vdd} {ref_first+7*tref+skew0+tref/2+edge} 0
+ {ref_first+8*tref+skew1} 0 {ref_first+8*tref+skew1+edge} {swing*vdd} {ref_first+8*tref+skew1+tref/2} {swing*vdd} {ref_first+8*tref+skew1+tref/2+edge} 0
+ {ref_first+9*tref+skew1} 0 {ref_first+9*tref+skew1+edge} {swing*vdd} {ref_first+9*tref+skew1+tref/2} {swing*vdd} {ref_first+9*tref+skew1+tref/2+edge} 0
+ {ref_first+10*tref+skew2} 0 {ref_first+10*tref+skew2+edge} {swing*vdd} {ref_first+10*tref+skew2+tref/2} {swing*vdd} {ref_first+10*tref+skew2+tref/2+edge} 0
+ {ref_first+11*tref+skew2} 0 {ref_first+11*tref+skew2+edge} {swing*vdd} {ref_first+11*tref+skew2+tref/2} {swing*vdd} {ref_first+11*tref+skew2+tref/2+edge} 0
+ {ref_first+12*tref+skew3} 0 {ref_first+12*tref+skew3+edge} {swing*vdd} {ref_first+12*tref+skew3+tref/2} {swing*vdd} {ref_first+12*tref+skew3+tref/2+edge} 0
+ {ref_first+13*tref+skew3} 0 {ref_first+13*tref+skew3+edge} {swing*vdd} {ref_first+13*tref+skew3+tref/2} {swing*vdd} {ref_first+13*tref+skew3+tref/2+edge} 0
+ {ref_first+14*tref+skew4} 0 {ref_first+14*tref+skew4+edge} {swing*vdd} {ref_first+14*tref+skew4+tref/2} {swing*vdd} {ref_first+14*tref+skew4+tref/2+edge} 0
+ {ref_first+15*tref+skew4} 0 {ref_first+15*tref+skew4+edge} {swing*vdd} {ref_first+15*tref+skew4+tref/2} {swing*vdd} {ref_first+15*tref+skew4+tref/2+edge} 0
+ {ref_first+16*tref+skew5} 0 {ref_first+16*tref+skew5+edge} {swing*vdd} {ref_first+16*tref+skew5+tref/2} {swing*vdd} {ref_first+16*tref+skew5+tref/2+edge} 0
+ {ref_first+17*tref+skew5} 0 {ref_first+17*tref+skew5+edge} {swing*vdd} {ref_first+17*tref+skew5+tref/2} {swing*vdd} {ref_first+17*tref+skew5+tref/2+edge} 0
+ {ref_first+18*tref+skew6} 0 {ref_first+18*tref+skew6+edge} {swing*vdd} {ref_first+18*tref+skew6+tref/2} {swing*vdd} {ref_first+18*tref+skew6+tref/2+edge} 0
+ {ref_first+19*tref+skew6} 0 {ref_first+19*tref+skew6+edge} {swing*vdd} {ref_first+19*tref+skew6+tref/2} {swing*vdd} {ref_first+19*tref+skew6+tref/2+edge} 0
+ {ref_first+20*tref+skew7} 0 {ref_first+20*tref+skew7+edge} {swing*vdd} {ref_first+20*tref+skew7+tref/2} {swing*vdd} {ref_first+20*tref+skew7+tref/2+edge} 0
+ {ref_first+21*tref+skew7} 0 {ref_first+21*tref+skew7+edge} {swing*vdd} {ref_first+21*tref+skew7+tref/2} {swing*vdd} {ref_first+21*tref+skew7+tref/2+edge} 0)
vrepb   repb_src 0        pwl(0 {swing*vdd}
+ {ref_first+skew0} {swing*vdd} {ref_first+skew0+edge} 0 {ref_first+skew0+tref/2} 0 {ref_first+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+1*tref+skew0} {swing*vdd} {ref_first+1*tref+skew0+edge} 0 {ref_first+1*tref+skew0+tref/2} 0 {ref_first+1*tref+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+2*tref+skew0} {swing*vdd} {ref_first+2*tref+skew0+edge} 0 {ref_first+2*tref+skew0+tref/2} 0 {ref_first+2*tref+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+3*tref+skew0} {swing*vdd} {ref_first+3*tref+skew0+edge} 0 {ref_first+3*tref+skew0+tref/2} 0 {ref_first+3*tref+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+4*tref+skew0} {swing*vdd} {ref_first+4*tref+skew0+edge} 0 {ref_first+4*tref+skew0+tref/2} 0 {ref_first+4*tref+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+5*tref+skew0} {swing*vdd} {ref_first+5*tref+skew0+edge} 0 {ref_first+5*tref+skew0+tref/2} 0 {ref_first+5*tref+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+6*tref+skew0} {swing*vdd} {ref_first+6*tref+skew0+edge} 0 {ref_first+6*tref+skew0+tref/2} 0 {ref_first+6*tref+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+7*tref+skew0} {swing*vdd} {ref_first+7*tref+skew0+edge} 0 {ref_first+7*tref+skew0+tref/2} 0 {ref_first+7*tref+skew0+tref/2+edge} {swing*vdd}
+ {ref_first+8*tref+skew1} {swing*vdd} {ref_first+8*tref+skew1+edge} 0 {ref_first+8*tref+skew1+tref/2} 0 {ref_first+8*tref+skew1+tref/2+edge} {swing*vdd}
+ {ref_first+9*tref+skew1} {swing*vdd} {ref_first+9*tref+skew1+edge} 0 {ref_first+9*tref+skew1+tref/2} 0 {ref_first+9*tref+skew1+tref/2+edge} {swing*vdd}
+ {ref_first+10*tref+skew2} {swing*vdd} {ref_first+10*tref+skew2+edge} 0 {ref_first+10*tref+skew2+tref/2} 0 {ref_first+10*tref+skew2+tref/2+edge} {swing*vdd}
+ {ref_first+11*tref+skew2} {swing*vdd} {ref_first+11*tref+skew2+edge} 0 {ref_first+11*tref+skew2+tref/2} 0 {ref_first+11*tref+skew2+tref/2+edge} {swing*vdd}
+ {ref_first+12*tref+skew3} {swing*vdd} {ref_first+12*tref+skew3+edge} 0 {ref_first+12*tref+skew3+tref/2} 0 {ref_first+12*tref+skew3+tref/2+edge} {swing*vdd}
+ {ref_first+13*tref+skew3} {swing*vdd} {ref_first+13*tref+skew3+edge} 0 {ref_first+13*tref+skew3+tref/2} 0 {ref_first+13*tref+skew3+tref/2+edge} {swing*vdd}
+ {ref_first+14*tref+skew4} {swing*vdd} {ref_first+14*tref+skew4+edge} 0 {ref_first+14*tref+skew4+tref/2} 0 {ref_first+14*tref+skew4+tref/2+edge} {swing*vdd}
+ {ref_first+15*tref+skew4} {swing*vdd} {ref_first+15*tref+skew4+edge} 0 {ref_first+15*tref+skew4+tref/2} 0 {ref_first+15*tref+skew4+tref/2+edge} {swing*vdd}
+ {ref_first+16*tref+skew5} {swing*vdd} {ref_first+16*tref+skew5+edge} 0 {ref_first+16*tref+skew5+tref/2} 0 {ref_first+16*tref+skew5+tref/2+edge} {swing*vdd}
+ {ref_first+17*tref+skew5} {swing*vdd} {ref_first+17*tref+skew5+edge} 0 {ref_first+17*tref+skew5+tref/2} 0 {ref_first+17*tref+skew5+tref/2+edge} {swing*vdd}
+ {ref_first+18*tref+skew6} {swing*vdd} {ref_first+18*tref+skew6+edge} 0 {ref_first+18*tref+skew6+tref/2} 0 {ref_first+18*tref+skew6+tref/2+edge} {swing*vdd}
+ {ref_first+19*tref+skew6} {swing*vdd} {ref_first+19*tref+skew6+edge} 0 {ref_first+19*tref+skew6+tref/2} 0 {ref_first+19*tref+skew6+tref/2+edge} {swing*vdd}
+ {ref_first+20*tref+skew7} {swing*vdd} {ref_first+20*tref+skew7+edge} 0 {ref_first+20*tref+skew7+tref/2} 0 {ref_first+20*tref+skew7+tref/2+edge} {swing*vdd}
+ {ref_first+21*tref+skew7} {swing*vdd} {ref_first+21*tref+skew7+edge} 0 {ref_first+21*tref+skew7+tref/2} 0 {ref_first+21*tref+skew7+tref/2+edge} {swing*vdd})
rrep    rep_src  rep      100
rrepb   repb_src repb     100
crep    rep      0        20f
crepb   repb     0        20f

* -----------------------------------------------------------------------------
* Logic inputs in LOCKED, through 1 kohm into 5 fF of route
* -----------------------------------------------------------------------------
v_hi    hi_src   0        pwl(0 0 {ramp} {vdd})
r_hi    hi_src   hi       1k
c_hi    hi       0        5f
v_lock  lock_src 0        pwl(0 0 {ramp} {vdd})
r_lock  lock_src locked   1k
c_lock  locked   0        5f
r_pre   0        preset   1k
c_pre   preset   0        5f
v_en    en_src   0        pwl(0 0 {ramp} {vdd})
r_en    en_src   cp_en    1k
c_en    cp_en    0        5f
v_ring  ring_src 0        pwl(0 0 {ramp} {vdd})
r_ring  ring_src ring_en  1k
c_ring  ring_en  0        5f
v_sel0  sel0_src 0        pwl(0 0 {ramp} {vdd*n_sel0})
r_sel0  sel0_src sel0     1k
c_sel0  sel0     0        5f
v_sel1  sel1_src 0        pwl(0 0 {ramp} {vdd*n_sel1})
r_sel1  sel1_src sel1     1k
c_sel1  sel1     0        5f
v_rst   rst_src  0        pwl(0 0 {ramp} {vdd} {rst_release} {vdd} {rst_release+20p} 0)
r_rst   rst_src  rst      1k
c_rst   rst      0        5f

* -----------------------------------------------------------------------------
* Tracking loop, as in jacamar.sp
* -----------------------------------------------------------------------------
xtap0    ph0 ph4 tap0 vdd 0 tapstage
xtapref  rep repb ref_tap vdd 0 tapstage
xdivb0   tap0    div_ck  vdd 0 divbuf
xdivbref ref_tap ref_pfd vdd 0 divbuf
xdiv     div_ck sel0 sel1 rst div_pfd div_clk vdd 0 divider
xpfd     ref_pfd div_pfd up up_b dn dn_b wide vdd 0 pfd
xcp      up up_b dn dn_b cp_en hi vctrl vdd 0 chargepump
xfilter  vctrl preset locked vdd 0 filter
xbias    vctrl ring_en vtop vrep vdd 0 bias

* the chip's pin loads
cdivclk  div_clk 0        5f
cwide    wide    0        1f

* The ring is replaced by a self-biased inverter on vtop, as in the pump
* bench, which draws a ring-like current from the header.
Nld_p    vload vload vtop vtop pmos_lvt l=42n nfin=384 asej=0.279936p adej=0.279936p psej=20.74u pdej=20.74u
Nld_n    vload vload 0    0    nmos_lvt l=42n nfin=384 asej=0.279936p adej=0.279936p psej=20.74u pdej=20.74u
Cw_vload vload 0        {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Start
* -----------------------------------------------------------------------------
* The flops' dynamic nodes have no DC path, so the run starts with uic from
* vctrl and the filter's zero node.
.ic v(vctrl)={vctrl0} v(xfilter.zero)={vctrl0}
.tran {step} {stop} 0 {step} uic
.end
