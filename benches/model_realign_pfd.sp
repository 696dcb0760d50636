model bench PFD zero of one pulsed copy behind the divider and pump
* =============================================================================
* model_realign_pfd.sp     pump charge against the ring phase at the PFD
* =============================================================================
* tt defaults: band 11 near lock at N = 12, pw = 00
.param vctrl   = 0.34725
.param pw0     = 0
.param pw1     = 0
.param band0   = 1
.param band1   = 1
.param band2   = 0
.param band3   = 1
.param band4   = 0
.param band5   = 0
.param n_sel0  = 0
.param n_sel1  = 1
.param ref_at  = 3.05n
.param release = 0.62n
.param edge    = 30p
.param vtop0   = 0.5011
.param vrep0   = 0.4991
.param step    = 4p
.param stop    = 3.6n

* -----------------------------------------------------------------------------
* Supply, control voltage and shared inputs
* -----------------------------------------------------------------------------
vsup      vdd     0       {vdd}
vctl      vcs     0       {vctrl}
rctl      vcs     vctrl   1k
ven       ens     0       {vdd}
ren       ens     ring_en 1k
* pulse enable, as in LOCKED
vinj      injs    0       {vdd}
rinj      injs    en      1k
* start holds the ring for 100 ps, as in the probe
vst       sts     0       pwl(0 {vdd} 100p {vdd} 120p 0)
rst       sts     start   1k
vpwa      pwas    0       {vdd*pw0}
rpwa      pwas    pwa     1k
vpwb      pwbs    0       {vdd*pw1}
rpwb      pwbs    pwb     1k
vb0       bs0     0       {vdd*band0}
rb0       bs0     band0   1k
vb1       bs1     0       {vdd*band1}
rb1       bs1     band1   1k
vb2       bs2     0       {vdd*band2}
rb2       bs2     band2   1k
vb3       bs3     0       {vdd*band3}
rb3       bs3     band3   1k
vb4       bs4     0       {vdd*band4}
rb4       bs4     band4   1k
vb5       bs5     0       {vdd*band5}
rb5       bs5     band5   1k

* divider and pump in LOCKED, through 1 kohm into 5 fF of route
vns0      ns0     0       {vdd*n_sel0}
rns0      ns0     n_sel0  1k
cns0      n_sel0  0       5f
vns1      ns1     0       {vdd*n_sel1}
rns1      ns1     n_sel1  1k
cns1      n_sel1  0       5f
* The divider must see the running ring's edges while in reset.
vdrst     drs     0       pwl(0 {vdd} {release} {vdd} {release+20p} 0)
rdrst     drs     div_rst 1k
cdrst     div_rst 0       5f
vcpen     cps     0       {vdd}
rcpen     cps     cp_en   1k
ccpen     cp_en   0       5f
vcphi     chs     0       {vdd}
rcphi     chs     cp_hi   1k
ccphi     cp_hi   0       5f

* -----------------------------------------------------------------------------
* Copy of the probe with its pulse enabled
* -----------------------------------------------------------------------------
vref      refs    0       pwl(0 0 {ref_at} 0 {ref_at+edge} {vdd})
rref      refs    ref     50
cref      ref     0       20f
xrefbuf   ref rb vdd 0 refbuf
xpulse    rb en pwa pwb vrep inj rep repb vdd 0 pulsegen
xring     vtop inj start band0 band1 band2 band3 band4 band5
+         ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
xbias     vctrl ring_en vtop vrep vdd 0 bias
xtap0     ph0 ph4 tap0 vdd 0 tapstage
xtap2     ph2 ph6 tap2 vdd 0 tapstage
xtap1     ph1 ph5 tap1 vdd 0 tapstage
xtap3     ph3 ph7 tap3 vdd 0 tapstage
xtap5     ph5 ph1 tap5 vdd 0 tapstage
xtap7     ph7 ph3 tap7 vdd 0 tapstage
xtapref   rep repb ref_tap vdd 0 tapstage

* -----------------------------------------------------------------------------
* Tap loads and the PFD's two paths, as in the top level
* -----------------------------------------------------------------------------
xdivb0    tap0 div_ck vdd 0 divbuf
xdivbref  ref_tap ref_pfd vdd 0 divbuf
xdivb2    tap2 div_dum2 vdd 0 divbuf
xdivb1    tap1 div_dum1 vdd 0 divbuf
xdivb3    tap3 div_dum3 vdd 0 divbuf
xdivb5    tap5 div_dum5 vdd 0 divbuf
xdivb7    tap7 div_dum7 vdd 0 divbuf
cdum2     div_dum2 0 {1f*cscale}
cdum1     div_dum1 0 {1f*cscale}
cdum3     div_dum3 0 {1f*cscale}
cdum5     div_dum5 0 {1f*cscale}
cdum7     div_dum7 0 {1f*cscale}
xouti     tap1 ck_i vdd 0 outbuf
xoutq     tap3 ck_q vdd 0 outbuf
xoutib    tap5 ck_ib vdd 0 outbuf
xoutqb    tap7 ck_qb vdd 0 outbuf
cl_ck_i   ck_i  0 25f
cl_ck_q   ck_q  0 25f
cl_ck_ib  ck_ib 0 25f
cl_ck_qb  ck_qb 0 25f

xdiv      div_ck n_sel0 n_sel1 div_rst div_pfd div_clk vdd 0 divider
cl_div    div_clk 0 5f
xpfd      ref_pfd div_pfd up up_b dn dn_b wide vdd 0 pfd
cl_wide   wide 0 1f
* Pump current into cpo flows into the + end of the holding source.
xcp       up up_b dn dn_b cp_en cp_hi cpo vdd 0 chargepump
vhold     cpo 0 {vctrl}

* vtop and vrep start at the free ring's settled vtop, as in the probe
.ic v(vtop)={vtop0} v(vrep)={vrep0}

.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step} uic
.end
