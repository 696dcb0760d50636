ring bench: free ring at one band and one control voltage
* =============================================================================
* ring_band.sp             ring, bias and crossing stages, one band
* =============================================================================
* tt defaults: band 0 at the low end of vctrl, window of the fastest band
.param band0 = 0
.param band1 = 0
.param band2 = 0
.param band3 = 0
.param band4 = 0
.param band5 = 0
.param vctrl = 0.2
.param vtop0 = 0.42
.param step  = 2e-12
.param stop  = 7.914e-10

* The loose tolerances save a quarter of the run time and move the
* frequency by under 1e-4. rshunt gives the floating bottom plates of the
* open band switches a DC path. Without it the operating point falls back
* to source stepping at tt and 125 C and the bench runs 50 % longer.
* noopiter skips the plain Newton try, which always fails on the ring's
* initial condition. gminsteps=0 leaves the point to source stepping, which
* finds it in about 70 iterations where gmin stepping took up to 390 at ff.
.options method=trap klu reltol=2e-3 abstol=1e-10 rshunt=1e12 noopiter gminsteps=0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vsup    vdd         0   {vdd}
vtap    vddt        0   {vdd}
vgnd    vss         0   0

* -----------------------------------------------------------------------------
* Controls through the source resistance of their drivers
* -----------------------------------------------------------------------------
ven     ring_en_src 0   {vdd}
Ren     ring_en_src ring_en {1k*rscale}
vvc     vcsrc       0   {vctrl}
Rvc     vcsrc       vctrl   {1k*rscale}
vinj    injsrc      0   0
Rinj    injsrc      inj     {1k*rscale}
vstart  startsrc    0   0
Rstart  startsrc    start   {1k*rscale}
vband0  bandsrc0    0   {vdd*band0}
Rband0  bandsrc0    band0   {1k*rscale}
vband1  bandsrc1    0   {vdd*band1}
Rband1  bandsrc1    band1   {1k*rscale}
vband2  bandsrc2    0   {vdd*band2}
Rband2  bandsrc2    band2   {1k*rscale}
vband3  bandsrc3    0   {vdd*band3}
Rband3  bandsrc3    band3   {1k*rscale}
vband4  bandsrc4    0   {vdd*band4}
Rband4  bandsrc4    band4   {1k*rscale}
vband5  bandsrc5    0   {vdd*band5}
Rband5  bandsrc5    band5   {1k*rscale}

* Routed control lines. Below about 20 fF the 1 kohm sources leave nodes
* faster than the time step, and trap loses convergence on them.
Cen     ring_en     0   {20f*wire*cscale}
Cvc     vctrl       0   {20f*wire*cscale}
Cinj    inj         0   {20f*wire*cscale}
Cst     start       0   {20f*wire*cscale}
Cband0  band0       0   {20f*wire*cscale}
Cband1  band1       0   {20f*wire*cscale}
Cband2  band2       0   {20f*wire*cscale}
Cband3  band3       0   {20f*wire*cscale}
Cband4  band4       0   {20f*wire*cscale}
Cband5  band5       0   {20f*wire*cscale}

* -----------------------------------------------------------------------------
* Bias and ring
* -----------------------------------------------------------------------------
Xbias   vctrl ring_en vtop vrep vdd vss bias
* the meter splits the ring's own current from the bias
vring   vtop        vtopr   0
Xring   vtopr inj start band0 band1 band2 band3 band4 band5
+       ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring

* -----------------------------------------------------------------------------
* Crossing stages as at the top level
* -----------------------------------------------------------------------------
* each tap carries an outbuf input, a divbuf input and wire, as an output tap
Xtap0   ph0 ph4 tap0 vddt vss tapstage
Ctap0   tap0        0   {2.5f*cscale}
Xtap2   ph2 ph6 tap2 vddt vss tapstage
Ctap2   tap2        0   {2.5f*cscale}
Xtap1   ph1 ph5 tap1 vddt vss tapstage
Ctap1   tap1        0   {2.5f*cscale}
Xtap3   ph3 ph7 tap3 vddt vss tapstage
Ctap3   tap3        0   {2.5f*cscale}
Xtap5   ph5 ph1 tap5 vddt vss tapstage
Ctap5   tap5        0   {2.5f*cscale}
Xtap7   ph7 ph3 tap7 vddt vss tapstage
Ctap7   tap7        0   {2.5f*cscale}

* -----------------------------------------------------------------------------
* Start and analysis
* -----------------------------------------------------------------------------
* a state that oscillates at once
.ic v(vtop)={vtop0} v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0
+ v(ph4)={vtop0} v(ph5)={vtop0} v(ph6)={vtop0} v(ph7)={vtop0}

.tran {step} {stop} 0 {step}
.end
