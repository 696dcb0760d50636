ring bench: filter on its preset tap driving the bias
* =============================================================================
* ring_preset.sp           preset control voltage and pump bias point
* =============================================================================
.param step = 50p
.param stop = 60n

.options method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vsup    vdd         0   {vdd}
vgnd    vss         0   0

* -----------------------------------------------------------------------------
* Controls through the source resistance of their drivers
* -----------------------------------------------------------------------------
vpre    presetsrc   0   {vdd}
Rpre    presetsrc   preset  {1k*rscale}
Cpre    preset      0   {20f*wire*cscale}
vlock   locksrc     0   0
Rlock   locksrc     locked  {1k*rscale}
Clock   locked      0   {20f*wire*cscale}
ven     ensrc       0   {vdd}
Ren     ensrc       ring_en {1k*rscale}
Cen     ring_en     0   {20f*wire*cscale}

* -----------------------------------------------------------------------------
* Filter and bias
* -----------------------------------------------------------------------------
Xfilter vctrl preset locked vdd vss filter
Xbias   vctrl ring_en vtop vrep vdd vss bias
Cvtop   vtop        0   {20f*cscale}

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------
* The mirror unit diode current is read at t = 0, the operating point.
.save v(vctrl) @n.xbias.nvbn[ids]
.tran {step} {stop} 0 {step}
.end
