ring start-up bench: held and free ring from a cold vtop
* =============================================================================
* ring_startup_tran.sp     two rings start on one bias enable
* =============================================================================
.param enable  = 0.2n
.param release = 3n
.param edge    = 20p
.param step    = 2p
.param stop    = 8n

.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vsup    vdd     0       {vdd}
vgnd    vss     0       0

* -----------------------------------------------------------------------------
* Controls through the source resistance of their drivers
* -----------------------------------------------------------------------------
ven     ensrc   0       pwl(0 0 {enable} 0 {enable+edge} {vdd})
Ren     ensrc   ring_en {1k*rscale}
Cen     ring_en 0       {1f*wire*cscale}
vst     stsrc   0       pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vvc     vcsrc   0       {0.5*vdd}
Rvc     vcsrc   vc      {1k*rscale}
Cvc     vc      0       {1f*wire*cscale}
Rinj    vss     injoff  {1k*rscale}

* -----------------------------------------------------------------------------
* Held ring: start high until release, band 32
* -----------------------------------------------------------------------------
Rsth    stsrc   hst     {1k*rscale}
Csth    hst     0       {1f*wire*cscale}
Rb0h    vss     hb0     {1k*rscale}
Rb1h    vss     hb1     {1k*rscale}
Rb2h    vss     hb2     {1k*rscale}
Rb3h    vss     hb3     {1k*rscale}
Rb4h    vss     hb4     {1k*rscale}
Rb5h    vdd     hb5     {1k*rscale}
Xbiash  vc ring_en hvtop hvrep vdd vss bias
Xringh  hvtop injoff hst hb0 hb1 hb2 hb3 hb4 hb5
+       hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 vss ring
Xtap0h  hp0 hp4 ht0 vdd vss tapstage
Ct0h    ht0     0       {2.5f*cscale}
Xtap2h  hp2 hp6 ht2 vdd vss tapstage
Ct2h    ht2     0       {2.5f*cscale}
Xtap1h  hp1 hp5 ht1 vdd vss tapstage
Ct1h    ht1     0       {2.5f*cscale}
Xtap3h  hp3 hp7 ht3 vdd vss tapstage
Ct3h    ht3     0       {2.5f*cscale}
Xtap5h  hp5 hp1 ht5 vdd vss tapstage
Ct5h    ht5     0       {2.5f*cscale}
Xtap7h  hp7 hp3 ht7 vdd vss tapstage
Ct7h    ht7     0       {2.5f*cscale}

* -----------------------------------------------------------------------------
* Free ring: start low throughout, band 32
* -----------------------------------------------------------------------------
Rstf    vss     fst     {1k*rscale}
Cstf    fst     0       {1f*wire*cscale}
Rb0f    vss     fb0     {1k*rscale}
Rb1f    vss     fb1     {1k*rscale}
Rb2f    vss     fb2     {1k*rscale}
Rb3f    vss     fb3     {1k*rscale}
Rb4f    vss     fb4     {1k*rscale}
Rb5f    vdd     fb5     {1k*rscale}
Xbiasf  vc ring_en fvtop fvrep vdd vss bias
Xringf  fvtop injoff fst fb0 fb1 fb2 fb3 fb4 fb5
+       fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 vss ring
Xtap0f  fp0 fp4 ft0 vdd vss tapstage
Ct0f    ft0     0       {2.5f*cscale}
Xtap2f  fp2 fp6 ft2 vdd vss tapstage
Ct2f    ft2     0       {2.5f*cscale}
Xtap1f  fp1 fp5 ft1 vdd vss tapstage
Ct1f    ft1     0       {2.5f*cscale}
Xtap3f  fp3 fp7 ft3 vdd vss tapstage
Ct3f    ft3     0       {2.5f*cscale}
Xtap5f  fp5 fp1 ft5 vdd vss tapstage
Ct5f    ft5     0       {2.5f*cscale}
Xtap7f  fp7 fp3 ft7 vdd vss tapstage
Ct7f    ft7     0       {2.5f*cscale}

.tran {step} {stop} 0 {step}
.end
