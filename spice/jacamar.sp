* =============================================================================
* jacamar.sp               top level of the clock multiplier
* =============================================================================
.subckt jacamar ref_in ck_i ck_q ck_ib ck_qb div_clk wide cmp_out
+ ring_en start div_rst band0 band1 band2 band3 band4 band5 n_sel0 n_sel1
+ pw0 pw1 inj_en cp_en cp_hi locked preset mon_en swap cmp_clk
+ code0 code1 code2 code3 code4 code5 vdd vss

* reference and injection
xrefbuf  ref_in ref_buf vdd vss refbuf
xpulse   ref_buf inj_en pw0 pw1 vrep inj rep repb vdd vss pulsegen

* ring and its bias
xring    vtop inj start band0 band1 band2 band3 band4 band5
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring
xbias    vctrl ring_en vtop vrep vdd vss bias

* crossing stages
* The realign switch sits across ph0 and ph4, so the PFD's ring edge comes
* from that pair and the outputs from the odd phases, one stage on. On the
* switched pair, the crossing within the pulse moved ck_i 5.6 ps early once
* a reference period at ss, which alone read -37 dBc. Every odd phase
* carries two crossing-stage inputs and every even phase one, so each
* 90 deg span holds one of each.
xtap0    ph0 ph4 tap0 vdd vss tapstage
xtap2    ph2 ph6 tap2 vdd vss tapstage
xtap1    ph1 ph5 tap1 vdd vss tapstage
xtap3    ph3 ph7 tap3 vdd vss tapstage
xtap5    ph5 ph1 tap5 vdd vss tapstage
xtap7    ph7 ph3 tap7 vdd vss tapstage
xtapref  rep repb ref_tap vdd vss tapstage

* The divider and the PFD's reference each take their crossing stage
* through one buffer, and no other load, so the two paths are alike. Every
* output tap carries the same buffer as a dummy beside its output buffer.
xdivb0   tap0    div_ck   vdd vss divbuf
xdivbref ref_tap ref_pfd  vdd vss divbuf
xdivb2   tap2    div_dum2 vdd vss divbuf
xdivb1   tap1    div_dum1 vdd vss divbuf
xdivb3   tap3    div_dum3 vdd vss divbuf
xdivb5   tap5    div_dum5 vdd vss divbuf
xdivb7   tap7    div_dum7 vdd vss divbuf
* The dummy outputs carry the divider's clock load. Bare, they rang under
* trap from step to step, and the whole loop took 17 % more CPU at ff.
cdum2    div_dum2 vss {1f*cscale}
cdum1    div_dum1 vss {1f*cscale}
cdum3    div_dum3 vss {1f*cscale}
cdum5    div_dum5 vss {1f*cscale}
cdum7    div_dum7 vss {1f*cscale}

* output buffers
xoutI    tap1 ck_i  vdd vss outbuf
xoutQ    tap3 ck_q  vdd vss outbuf
xoutIb   tap5 ck_ib vdd vss outbuf
xoutQb   tap7 ck_qb vdd vss outbuf

* tracking loop
xdiv     div_ck n_sel0 n_sel1 div_rst div_pfd div_clk vdd vss divider
xpfd     ref_pfd div_pfd up up_b dn dn_b wide vdd vss pfd
xcp      up up_b dn dn_b cp_en cp_hi vctrl vdd vss chargepump
xfilter  vctrl preset locked vdd vss filter

* quadrature monitor
xmon     ck_i ck_q ck_ib ck_qb mon_en avg vdd vss monitor
xdac     code0 code1 code2 code3 code4 code5 dac_out vdd vss dac
xcmp     avg dac_out swap cmp_clk cmp_out vdd vss comparator

* Every block carries the wire load of the nets it drives, so the nets
* between blocks get none here.
.ends jacamar
