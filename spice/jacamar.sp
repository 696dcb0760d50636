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

* crossing stages on the quadrature phases
* Only even phases are tapped. Along the ring, tapped and untapped nodes
* alternate, so every 90 deg span holds one of each and the odd phases
* need no dummy stage.
xtap0    ph0 ph4 tap0 vdd vss tapstage
xtap2    ph2 ph6 tap2 vdd vss tapstage
xtap4    ph4 ph0 tap4 vdd vss tapstage
xtap6    ph6 ph2 tap6 vdd vss tapstage
xtapref  rep repb ref_tap vdd vss tapstage

* The divider takes its clock from tap0 through a buffer, and every other
* tap drives the same buffer, so the four taps and the replica tap are
* loaded alike. Straight on tap0 the divider's clock input moved ck_i
* 12 deg early at ss and 2 deg at ff against a 1.5 fF dummy on each tap.
xdivb0   tap0    div_ck   vdd vss divbuf
xdivb2   tap2    div_dum2 vdd vss divbuf
xdivb4   tap4    div_dum4 vdd vss divbuf
xdivb6   tap6    div_dum6 vdd vss divbuf
* The dummy outputs carry the divider's clock load. Bare, they rang under
* trap from step to step, and the whole loop took 17 % more CPU at ff.
cdum2    div_dum2 vss {1f*cscale}
cdum4    div_dum4 vss {1f*cscale}
cdum6    div_dum6 vss {1f*cscale}

* output buffers
xoutI    tap0 ck_i  vdd vss outbuf
xoutQ    tap2 ck_q  vdd vss outbuf
xoutIb   tap4 ck_ib vdd vss outbuf
xoutQb   tap6 ck_qb vdd vss outbuf

* outbuf input on ref_tap
* tap0 drives the I buffer, so the replica tap carries a whole buffer as
* well (about 0.8 fF, 1.5 ps of static skew at tt without it). Its output
* carries 25 fF like ck_i, so both buffers load their taps alike, and the
* node is no stiffer than the time step of the benches.
xoutref  ref_tap ref_dum vdd vss outbuf
cref_dum ref_dum vss {25f*cscale}
* The PFD's reference passes the same buffer as the divider's clock.
xdivbref ref_tap ref_pfd vdd vss divbuf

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
