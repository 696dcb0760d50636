realignment transfer of eight pulsed copies and a free one
* =============================================================================
* inject_transfer.sp       ring jump against where one pulse lands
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
.param ref0   = 1.3514n
.param ref1   = 1.3811n
.param ref2   = 1.4108n
.param ref3   = 1.4405n
.param ref4   = 1.4702n
.param ref5   = 1.4999n
.param ref6   = 1.5296n
.param ref7   = 1.5593n
.param edge   = 30p
.param vtop0  = 0.5011
.param vrep0  = 0.4991
.param step   = 2p
.param stop   = 4.5n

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
* start holds every ring for 100 ps, through its own 1 kohm as in the probe
vst       sts     0       pwl(0 {vdd} 100p {vdd} 120p 0)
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
* Copy 0, its reference edge at ref0
* -----------------------------------------------------------------------------
vref_0   refs_0  0        pwl(0 0 {ref0} 0 {ref0+edge} {vdd})
rref_0   refs_0  ref_0    50
cref_0   ref_0   0        20f
xrefbuf_0 ref_0 rb_0 vdd 0 refbuf
xpulse_0 rb_0 en pwa pwb vrep_0 inj_0 rep_0 repb_0 vdd 0 pulsegen
xtapr_0 rep_0 repb_0 rt_0 vdd 0 tapstage
crt_0    rt_0    0        3f
rst_0    sts     start_0 1k
xring_0 vtop_0 inj_0 start_0 band0 band1 band2 band3 band4 band5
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

* -----------------------------------------------------------------------------
* Copy 1, its reference edge at ref1
* -----------------------------------------------------------------------------
vref_1   refs_1  0        pwl(0 0 {ref1} 0 {ref1+edge} {vdd})
rref_1   refs_1  ref_1    50
cref_1   ref_1   0        20f
xrefbuf_1 ref_1 rb_1 vdd 0 refbuf
xpulse_1 rb_1 en pwa pwb vrep_1 inj_1 rep_1 repb_1 vdd 0 pulsegen
xtapr_1 rep_1 repb_1 rt_1 vdd 0 tapstage
crt_1    rt_1    0        3f
rst_1    sts     start_1 1k
xring_1 vtop_1 inj_1 start_1 band0 band1 band2 band3 band4 band5
+ ph0_1 ph1_1 ph2_1 ph3_1 ph4_1 ph5_1 ph6_1 ph7_1 0 ring
xbias_1 vctrl ring_en vtop_1 vrep_1 vdd 0 bias
xtap0_1 ph0_1 ph4_1 tap0_1 vdd 0 tapstage
ct0_1    tap0_1  0        3f
xtap2_1 ph2_1 ph6_1 tap2_1 vdd 0 tapstage
ct2_1    tap2_1  0        3f
xtap1_1 ph1_1 ph5_1 tap1_1 vdd 0 tapstage
ct1_1    tap1_1  0        3f
xtap3_1 ph3_1 ph7_1 tap3_1 vdd 0 tapstage
ct3_1    tap3_1  0        3f
xtap5_1 ph5_1 ph1_1 tap5_1 vdd 0 tapstage
ct5_1    tap5_1  0        3f
xtap7_1 ph7_1 ph3_1 tap7_1 vdd 0 tapstage
ct7_1    tap7_1  0        3f

* -----------------------------------------------------------------------------
* Copy 2, its reference edge at ref2
* -----------------------------------------------------------------------------
vref_2   refs_2  0        pwl(0 0 {ref2} 0 {ref2+edge} {vdd})
rref_2   refs_2  ref_2    50
cref_2   ref_2   0        20f
xrefbuf_2 ref_2 rb_2 vdd 0 refbuf
xpulse_2 rb_2 en pwa pwb vrep_2 inj_2 rep_2 repb_2 vdd 0 pulsegen
xtapr_2 rep_2 repb_2 rt_2 vdd 0 tapstage
crt_2    rt_2    0        3f
rst_2    sts     start_2 1k
xring_2 vtop_2 inj_2 start_2 band0 band1 band2 band3 band4 band5
+ ph0_2 ph1_2 ph2_2 ph3_2 ph4_2 ph5_2 ph6_2 ph7_2 0 ring
xbias_2 vctrl ring_en vtop_2 vrep_2 vdd 0 bias
xtap0_2 ph0_2 ph4_2 tap0_2 vdd 0 tapstage
ct0_2    tap0_2  0        3f
xtap2_2 ph2_2 ph6_2 tap2_2 vdd 0 tapstage
ct2_2    tap2_2  0        3f
xtap1_2 ph1_2 ph5_2 tap1_2 vdd 0 tapstage
ct1_2    tap1_2  0        3f
xtap3_2 ph3_2 ph7_2 tap3_2 vdd 0 tapstage
ct3_2    tap3_2  0        3f
xtap5_2 ph5_2 ph1_2 tap5_2 vdd 0 tapstage
ct5_2    tap5_2  0        3f
xtap7_2 ph7_2 ph3_2 tap7_2 vdd 0 tapstage
ct7_2    tap7_2  0        3f

* -----------------------------------------------------------------------------
* Copy 3, its reference edge at ref3
* -----------------------------------------------------------------------------
vref_3   refs_3  0        pwl(0 0 {ref3} 0 {ref3+edge} {vdd})
rref_3   refs_3  ref_3    50
cref_3   ref_3   0        20f
xrefbuf_3 ref_3 rb_3 vdd 0 refbuf
xpulse_3 rb_3 en pwa pwb vrep_3 inj_3 rep_3 repb_3 vdd 0 pulsegen
xtapr_3 rep_3 repb_3 rt_3 vdd 0 tapstage
crt_3    rt_3    0        3f
rst_3    sts     start_3 1k
xring_3 vtop_3 inj_3 start_3 band0 band1 band2 band3 band4 band5
+ ph0_3 ph1_3 ph2_3 ph3_3 ph4_3 ph5_3 ph6_3 ph7_3 0 ring
xbias_3 vctrl ring_en vtop_3 vrep_3 vdd 0 bias
xtap0_3 ph0_3 ph4_3 tap0_3 vdd 0 tapstage
ct0_3    tap0_3  0        3f
xtap2_3 ph2_3 ph6_3 tap2_3 vdd 0 tapstage
ct2_3    tap2_3  0        3f
xtap1_3 ph1_3 ph5_3 tap1_3 vdd 0 tapstage
ct1_3    tap1_3  0        3f
xtap3_3 ph3_3 ph7_3 tap3_3 vdd 0 tapstage
ct3_3    tap3_3  0        3f
xtap5_3 ph5_3 ph1_3 tap5_3 vdd 0 tapstage
ct5_3    tap5_3  0        3f
xtap7_3 ph7_3 ph3_3 tap7_3 vdd 0 tapstage
ct7_3    tap7_3  0        3f

* -----------------------------------------------------------------------------
* Copy 4, its reference edge at ref4
* -----------------------------------------------------------------------------
vref_4   refs_4  0        pwl(0 0 {ref4} 0 {ref4+edge} {vdd})
rref_4   refs_4  ref_4    50
cref_4   ref_4   0        20f
xrefbuf_4 ref_4 rb_4 vdd 0 refbuf
xpulse_4 rb_4 en pwa pwb vrep_4 inj_4 rep_4 repb_4 vdd 0 pulsegen
xtapr_4 rep_4 repb_4 rt_4 vdd 0 tapstage
crt_4    rt_4    0        3f
rst_4    sts     start_4 1k
xring_4 vtop_4 inj_4 start_4 band0 band1 band2 band3 band4 band5
+ ph0_4 ph1_4 ph2_4 ph3_4 ph4_4 ph5_4 ph6_4 ph7_4 0 ring
xbias_4 vctrl ring_en vtop_4 vrep_4 vdd 0 bias
xtap0_4 ph0_4 ph4_4 tap0_4 vdd 0 tapstage
ct0_4    tap0_4  0        3f
xtap2_4 ph2_4 ph6_4 tap2_4 vdd 0 tapstage
ct2_4    tap2_4  0        3f
xtap1_4 ph1_4 ph5_4 tap1_4 vdd 0 tapstage
ct1_4    tap1_4  0        3f
xtap3_4 ph3_4 ph7_4 tap3_4 vdd 0 tapstage
ct3_4    tap3_4  0        3f
xtap5_4 ph5_4 ph1_4 tap5_4 vdd 0 tapstage
ct5_4    tap5_4  0        3f
xtap7_4 ph7_4 ph3_4 tap7_4 vdd 0 tapstage
ct7_4    tap7_4  0        3f

* -----------------------------------------------------------------------------
* Copy 5, its reference edge at ref5
* -----------------------------------------------------------------------------
vref_5   refs_5  0        pwl(0 0 {ref5} 0 {ref5+edge} {vdd})
rref_5   refs_5  ref_5    50
cref_5   ref_5   0        20f
xrefbuf_5 ref_5 rb_5 vdd 0 refbuf
xpulse_5 rb_5 en pwa pwb vrep_5 inj_5 rep_5 repb_5 vdd 0 pulsegen
xtapr_5 rep_5 repb_5 rt_5 vdd 0 tapstage
crt_5    rt_5    0        3f
rst_5    sts     start_5 1k
xring_5 vtop_5 inj_5 start_5 band0 band1 band2 band3 band4 band5
+ ph0_5 ph1_5 ph2_5 ph3_5 ph4_5 ph5_5 ph6_5 ph7_5 0 ring
xbias_5 vctrl ring_en vtop_5 vrep_5 vdd 0 bias
xtap0_5 ph0_5 ph4_5 tap0_5 vdd 0 tapstage
ct0_5    tap0_5  0        3f
xtap2_5 ph2_5 ph6_5 tap2_5 vdd 0 tapstage
ct2_5    tap2_5  0        3f
xtap1_5 ph1_5 ph5_5 tap1_5 vdd 0 tapstage
ct1_5    tap1_5  0        3f
xtap3_5 ph3_5 ph7_5 tap3_5 vdd 0 tapstage
ct3_5    tap3_5  0        3f
xtap5_5 ph5_5 ph1_5 tap5_5 vdd 0 tapstage
ct5_5    tap5_5  0        3f
xtap7_5 ph7_5 ph3_5 tap7_5 vdd 0 tapstage
ct7_5    tap7_5  0        3f

* -----------------------------------------------------------------------------
* Copy 6, its reference edge at ref6
* -----------------------------------------------------------------------------
vref_6   refs_6  0        pwl(0 0 {ref6} 0 {ref6+edge} {vdd})
rref_6   refs_6  ref_6    50
cref_6   ref_6   0        20f
xrefbuf_6 ref_6 rb_6 vdd 0 refbuf
xpulse_6 rb_6 en pwa pwb vrep_6 inj_6 rep_6 repb_6 vdd 0 pulsegen
xtapr_6 rep_6 repb_6 rt_6 vdd 0 tapstage
crt_6    rt_6    0        3f
rst_6    sts     start_6 1k
xring_6 vtop_6 inj_6 start_6 band0 band1 band2 band3 band4 band5
+ ph0_6 ph1_6 ph2_6 ph3_6 ph4_6 ph5_6 ph6_6 ph7_6 0 ring
xbias_6 vctrl ring_en vtop_6 vrep_6 vdd 0 bias
xtap0_6 ph0_6 ph4_6 tap0_6 vdd 0 tapstage
ct0_6    tap0_6  0        3f
xtap2_6 ph2_6 ph6_6 tap2_6 vdd 0 tapstage
ct2_6    tap2_6  0        3f
xtap1_6 ph1_6 ph5_6 tap1_6 vdd 0 tapstage
ct1_6    tap1_6  0        3f
xtap3_6 ph3_6 ph7_6 tap3_6 vdd 0 tapstage
ct3_6    tap3_6  0        3f
xtap5_6 ph5_6 ph1_6 tap5_6 vdd 0 tapstage
ct5_6    tap5_6  0        3f
xtap7_6 ph7_6 ph3_6 tap7_6 vdd 0 tapstage
ct7_6    tap7_6  0        3f

* -----------------------------------------------------------------------------
* Copy 7, its reference edge at ref7
* -----------------------------------------------------------------------------
vref_7   refs_7  0        pwl(0 0 {ref7} 0 {ref7+edge} {vdd})
rref_7   refs_7  ref_7    50
cref_7   ref_7   0        20f
xrefbuf_7 ref_7 rb_7 vdd 0 refbuf
xpulse_7 rb_7 en pwa pwb vrep_7 inj_7 rep_7 repb_7 vdd 0 pulsegen
xtapr_7 rep_7 repb_7 rt_7 vdd 0 tapstage
crt_7    rt_7    0        3f
rst_7    sts     start_7 1k
xring_7 vtop_7 inj_7 start_7 band0 band1 band2 band3 band4 band5
+ ph0_7 ph1_7 ph2_7 ph3_7 ph4_7 ph5_7 ph6_7 ph7_7 0 ring
xbias_7 vctrl ring_en vtop_7 vrep_7 vdd 0 bias
xtap0_7 ph0_7 ph4_7 tap0_7 vdd 0 tapstage
ct0_7    tap0_7  0        3f
xtap2_7 ph2_7 ph6_7 tap2_7 vdd 0 tapstage
ct2_7    tap2_7  0        3f
xtap1_7 ph1_7 ph5_7 tap1_7 vdd 0 tapstage
ct1_7    tap1_7  0        3f
xtap3_7 ph3_7 ph7_7 tap3_7 vdd 0 tapstage
ct3_7    tap3_7  0        3f
xtap5_7 ph5_7 ph1_7 tap5_7 vdd 0 tapstage
ct5_7    tap5_7  0        3f
xtap7_7 ph7_7 ph3_7 tap7_7 vdd 0 tapstage
ct7_7    tap7_7  0        3f

* -----------------------------------------------------------------------------
* Copy 8, free: pulse disabled, reference held low
* -----------------------------------------------------------------------------
vref_8   refs_8  0        0
rref_8   refs_8  ref_8    50
cref_8   ref_8   0        20f
xrefbuf_8 ref_8 rb_8 vdd 0 refbuf
xpulse_8 rb_8 dis pwa pwb vrep_8 inj_8 rep_8 repb_8 vdd 0 pulsegen
xtapr_8 rep_8 repb_8 rt_8 vdd 0 tapstage
crt_8    rt_8    0        3f
rst_8    sts     start_8 1k
xring_8 vtop_8 inj_8 start_8 band0 band1 band2 band3 band4 band5
+ ph0_8 ph1_8 ph2_8 ph3_8 ph4_8 ph5_8 ph6_8 ph7_8 0 ring
xbias_8 vctrl ring_en vtop_8 vrep_8 vdd 0 bias
xtap0_8 ph0_8 ph4_8 tap0_8 vdd 0 tapstage
ct0_8    tap0_8  0        3f
xtap2_8 ph2_8 ph6_8 tap2_8 vdd 0 tapstage
ct2_8    tap2_8  0        3f
xtap1_8 ph1_8 ph5_8 tap1_8 vdd 0 tapstage
ct1_8    tap1_8  0        3f
xtap3_8 ph3_8 ph7_8 tap3_8 vdd 0 tapstage
ct3_8    tap3_8  0        3f
xtap5_8 ph5_8 ph1_8 tap5_8 vdd 0 tapstage
ct5_8    tap5_8  0        3f
xtap7_8 ph7_8 ph3_8 tap7_8 vdd 0 tapstage
ct7_8    tap7_8  0        3f

* vtop and vrep start at the free ring's settled vtop, because vrep
* settles through 2 ns
.ic v(vtop_0)={vtop0} v(vrep_0)={vrep0}
+   v(vtop_1)={vtop0} v(vrep_1)={vrep0}
+   v(vtop_2)={vtop0} v(vrep_2)={vrep0}
+   v(vtop_3)={vtop0} v(vrep_3)={vrep0}
+   v(vtop_4)={vtop0} v(vrep_4)={vrep0}
+   v(vtop_5)={vtop0} v(vrep_5)={vrep0}
+   v(vtop_6)={vtop0} v(vrep_6)={vrep0}
+   v(vtop_7)={vtop0} v(vrep_7)={vrep0}
+   v(vtop_8)={vtop0} v(vrep_8)={vrep0}

.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step} uic
.end
