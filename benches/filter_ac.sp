filter bench: impedance at the control node
* =============================================================================
* filter_ac.sp             filter impedance at vctrl
* =============================================================================
.param preset_dc = 0
.param preset_on = 0
.param locked_on = 0
.param vbias     = 0.35
.param iload     = 0
.param t_preset  = 0.5n
.param istep     = 0
.param t_step    = 1n
.param freq      = 100meg

.options method=trap rshunt=1e12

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

.ac lin 5 {freq} {2*freq}

.control
set wr_singlescale
set wr_vecnames
run
wrdata filter_ac.txt real(v(vctrl)) imag(v(vctrl))
echo jacamar_done
.endc
.end
