* =============================================================================
* filter_tb.sp             loop filter driven by a test current and mode inputs
* =============================================================================
.param preset_dc=0 preset_on=0 locked_on=0 vbias=0.35 iload=0 t_preset=0.5n
.param istep=0 t_step=1n

vsup    vdd  0    {vdd}

* -----------------------------------------------------------------------------
* Mode inputs
* -----------------------------------------------------------------------------
vpre    pre_s 0   pulse({preset_dc*vdd} {preset_on*vdd} {t_preset} 15p 15p 1 2)
Rpre    pre_s preset 1k
vlk     lk_s  0   {locked_on*vdd}
Rlk     lk_s  locked 1k

* -----------------------------------------------------------------------------
* Control node
* -----------------------------------------------------------------------------
* The 1 Gohm feed sets the operating point for the small-signal runs without
* loading the filter. iload and istep stand in for the charge pump.
vbias   vb_s  0   {vbias}
Rbias   vb_s  vctrl 1g
itest   0     vctrl dc {iload} ac 1
istep   0     vctrl pulse(0 {istep} {t_step} 1p 1p 1 2)

Xflt    vctrl preset locked vdd 0 filter
