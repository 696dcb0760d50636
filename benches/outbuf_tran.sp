outbuf bench: output buffer at 4.8 GHz into 25 fF
* =============================================================================
* outbuf_tran.sp           output buffer duty, edges and current
* =============================================================================
.param fout   = 4.8g
.param load   = 25f
.param settle = 6
.param cycles = 4
.param edge   = 15p
.param period = {1/fout}

.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The buffer has its own source, so i(vbuf) is its current alone.
vsup    vdd     0       {vdd}
vbuf    vddbuf  0       {vdd}

* -----------------------------------------------------------------------------
* Driver
* -----------------------------------------------------------------------------
* 50 ohm generator, a 2-fin inverter that shapes the edge, then a copy of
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
* Buffer and PHY load
* -----------------------------------------------------------------------------
xbuf    in      out     vddbuf 0 outbuf
cload   out     0       {load}

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
* Crossings of cycles settle and settle + cycles. Falls settle and settle + 1
* are both taken, because the duty uses the first fall after rise settle.
.meas tran in_r1    when v(in)={vdd/2}  rise={settle}
.meas tran in_f1    when v(in)={vdd/2}  fall={settle}
.meas tran in_r2    when v(in)={vdd/2}  rise={settle+cycles}
.meas tran in_f2    when v(in)={vdd/2}  fall={settle+1}
.meas tran out_r1   when v(out)={vdd/2} rise={settle}
.meas tran out_f1   when v(out)={vdd/2} fall={settle}
.meas tran out_r2   when v(out)={vdd/2} rise={settle+cycles}
.meas tran out_f2   when v(out)={vdd/2} fall={settle+1}
.meas tran out_rise trig v(out) val={0.1*vdd} rise={settle} targ v(out) val={0.9*vdd} rise={settle}
.meas tran out_fall trig v(out) val={0.9*vdd} fall={settle} targ v(out) val={0.1*vdd} fall={settle}
.meas tran ibuf     avg i(vbuf) from={settle*period} to={(settle+cycles)*period}

.tran 0.5p {(settle+cycles+1)*period} 0 0.5p

.control
run
echo jacamar_done
.endc
.end
