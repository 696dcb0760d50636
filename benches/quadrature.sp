* jacamar quadrature bench: injection-locked ring to the output clocks
* =============================================================================
* quadrature.sp            ring, crossing stages and buffers under injection
* =============================================================================
* Run by hand from benches/ at tt: ngspice quadrature.sp

* -----------------------------------------------------------------------------
* Corner and cells
* -----------------------------------------------------------------------------
* tt for a run by hand. The bench script puts its own corner and cells in
* place of the lines from here to the end marker.
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
.endc
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1.0 cscale=1.0 wire=1
.include ../spice/refbuf.sp
.include ../spice/pulsegen.sp
.include ../spice/ring.sp
.include ../spice/bias.sp
.include ../spice/tapstage.sp
.include ../spice/outbuf.sp
.include ../spice/divbuf.sp
* end of corner and cells

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------
* tt, nominal: band 11 from the loop bench's search, vctrl parked on
* 4.8 GHz in this deck at its 6 ps step
.param vctrl     = 0.3523
.param vrep0     = 0.5017
.param band0     = 1
.param band1     = 1
.param band2     = 0
.param band3     = 1
.param band4     = 0
.param band5     = 0
.param inj_on    = 1
.param ref_first = 1.2n
.param tref      = 2.5n
.param step      = 6p
.param stop      = 29n

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
* The run starts from its operating point with the ring held by start, so
* the supply is not ramped.
vsup    vdd     0       {vdd}

* 400 MHz, 30 ps edges through 50 ohm into 200 fF of pad and route
vref    ref_src 0       pulse(0 {vdd} {ref_first} 30p 30p {tref/2-30p} {tref})
rref    ref_src ref_in  50
cref    ref_in  0       200f

* -----------------------------------------------------------------------------
* Controls through 1 kohm into their route
* -----------------------------------------------------------------------------
vctl    vctl_src   0  {vctrl}
rctl    vctl_src   vctrl 1k
cctl    vctrl      0  20f
ven     ring_en_src 0 {vdd}
ren     ring_en_src ring_en 1k
cen     ring_en    0  5f
vinjen  inj_en_src 0  {vdd*inj_on}
rinjen  inj_en_src inj_en 1k
cinjen  inj_en     0  5f
vstart  start_src  0  pwl(0 {vdd} 100p {vdd} 120p 0)
rstart  start_src  start 1k
cstart  start      0  5f

* pulse width 00
rpw0    pw0     0       1k
cpw0    pw0     0       5f
rpw1    pw1     0       1k
cpw1    pw1     0       5f

vb0     band0_src 0     {vdd*band0}
rb0     band0_src band0 1k
cb0     band0   0       5f
vb1     band1_src 0     {vdd*band1}
rb1     band1_src band1 1k
cb1     band1   0       5f
vb2     band2_src 0     {vdd*band2}
rb2     band2_src band2 1k
cb2     band2   0       5f
vb3     band3_src 0     {vdd*band3}
rb3     band3_src band3 1k
cb3     band3   0       5f
vb4     band4_src 0     {vdd*band4}
rb4     band4_src band4 1k
cb4     band4   0       5f
vb5     band5_src 0     {vdd*band5}
rb5     band5_src band5 1k
cb5     band5   0       5f

* -----------------------------------------------------------------------------
* Reference path, ring and bias
* -----------------------------------------------------------------------------
xrefbuf ref_in ref_buf vdd 0 refbuf
xpulse  ref_buf inj_en pw0 pw1 vrep inj rep repb vdd 0 pulsegen
xring   vtop inj start band0 band1 band2 band3 band4 band5
+       ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
xbias   vctrl ring_en vtop vrep vdd 0 bias

* -----------------------------------------------------------------------------
* Crossing stages and their loads
* -----------------------------------------------------------------------------
xtap0   ph0 ph4 tap0 vdd 0 tapstage
xtap2   ph2 ph6 tap2 vdd 0 tapstage
xtap1   ph1 ph5 tap1 vdd 0 tapstage
xtap3   ph3 ph7 tap3 vdd 0 tapstage
xtap5   ph5 ph1 tap5 vdd 0 tapstage
xtap7   ph7 ph3 tap7 vdd 0 tapstage
xtapref rep repb ref_tap vdd 0 tapstage

* divider clock buffer on tap0 and the PFD's reference buffer on ref_tap,
* the same buffer as a dummy on every other tap, as in the chip. The
* divider's clock input and the PFD's reference input are capacitors behind
* their buffers, because the TSPC divider itself added 45 % to the CPU of a
* run.
xdivb0  tap0    div_ck  vdd 0 divbuf
xdivbr  ref_tap ref_pfd vdd 0 divbuf
xdivb2  tap2    div_d2  vdd 0 divbuf
xdivb1  tap1    div_d1  vdd 0 divbuf
xdivb3  tap3    div_d3  vdd 0 divbuf
xdivb5  tap5    div_d5  vdd 0 divbuf
xdivb7  tap7    div_d7  vdd 0 divbuf
cdiv    div_ck  0       1f
cpfd    ref_pfd 0       1.5f
* The dummies carry the divider's 1 fF too. Bare, their outputs rang under
* trap from step to step at ff and -40 C, 66 mV past the rails, and the
* runs there took 8.2 Newton iterations a time point instead of 4.9.
cdum2   div_d2  0       1f
cdum1   div_d1  0       1f
cdum3   div_d3  0       1f
cdum5   div_d5  0       1f
cdum7   div_d7  0       1f

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
xoutI   tap1    ck_i    vdd 0 outbuf
xoutQ   tap3    ck_q    vdd 0 outbuf
xoutIb  tap5    ck_ib   vdd 0 outbuf
xoutQb  tap7    ck_qb   vdd 0 outbuf
* PHY loads
cli     ck_i    0       25f
clq     ck_q    0       25f
clib    ck_ib   0       25f
clqb    ck_qb   0       25f

* vrep settles through 2 ns, so it starts at the running ring's vtop
.ic v(vrep)={vrep0}
.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step}

.control
run
plot v(ck_i) v(ck_q) v(ck_ib) v(ck_qb)
.endc
.end
