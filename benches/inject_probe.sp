realignment probe of one free copy
* =============================================================================
* inject_probe.sp          free ring and its replica crossing
* =============================================================================
* tt defaults: band 11 near lock at N = 12, pw = 00
.param vctrl  = 0.34725
.param pw0    = 0
.param pw1    = 0
.param band0  = 1
.param band1  = 1
.param band2  = 0
.param band3  = 1
.param band4  = 0
.param band5  = 0
.param ref_free = 0.9n
.param vtop_set = 1
.param edge   = 30p
.param vtop0  = 0.5011
.param vrep0  = 0.4991
.param step   = 1p
.param stop   = 1.925n

* -----------------------------------------------------------------------------
* Supply, control voltage and shared inputs
* -----------------------------------------------------------------------------
vsup      vdd     0       {vdd}
vctl      vcs     0       {vctrl}
rctl      vcs     vctrl   1k
ven       ens     0       {vdd}
ren       ens     ring_en 1k
* pulse enable of the injected copies, and its grounded twin for the free one
vinj      injs    0       {vdd}
rinj      injs    en      1k
rdis      0       dis     1k
* start holds every ring for 100 ps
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

* -----------------------------------------------------------------------------
* Copy 0, free: pulse disabled
* -----------------------------------------------------------------------------
* ref_free = 0 holds the reference low, for a run that only settles vtop
.if (ref_free > 0)
vref_0   refs_0  0        pwl(0 0 {ref_free} 0 {ref_free+edge} {vdd})
.else
vref_0   refs_0  0        0
.endif
rref_0   refs_0  ref_0    50
cref_0   ref_0   0        20f
xrefbuf_0 ref_0 rb_0 vdd 0 refbuf
xpulse_0 rb_0 dis pwa pwb vrep_0 inj_0 rep_0 repb_0 vdd 0 pulsegen
xtapr_0 rep_0 repb_0 rt_0 vdd 0 tapstage
crt_0    rt_0    0        3f
xring_0 vtop_0 inj_0 start band0 band1 band2 band3 band4 band5
+ ph0_0 ph1_0 ph2_0 ph3_0 ph4_0 ph5_0 ph6_0 ph7_0 0 ring
xbias_0 vctrl ring_en vtop_0 vrep_0 vdd 0 bias
xtap0_0 ph0_0 ph4_0 tap0_0 vdd 0 tapstage
ct0_0    tap0_0  0        3f
xtap2_0 ph2_0 ph6_0 tap2_0 vdd 0 tapstage
ct2_0    tap2_0  0        3f
xtap1_0 ph1_0 ph5_0 tap1_0 vdd 0 tapstage
ct1_0    tap1_0  0        3f
xtap3_0 ph3_0 ph7_0 tap3_0 vdd 0 tapstage
ct3_0    tap3_0  0        3f
xtap5_0 ph5_0 ph1_0 tap5_0 vdd 0 tapstage
ct5_0    tap5_0  0        3f
xtap7_0 ph7_0 ph3_0 tap7_0 vdd 0 tapstage
ct7_0    tap7_0  0        3f

* vtop_set = 0 starts vtop and vrep from 0 V, as uic leaves every other node
.if (vtop_set == 1)
.ic v(vtop_0)={vtop0} v(vrep_0)={vrep0}
.endif

.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step} uic
.end
