loop bench preset tap of the filter
* =============================================================================
* loop_preset.sp           filter preset tap settling from rest
* =============================================================================
vsup      vdd         0        {vdd}

* preset high, locked low, each through 1 kohm into 5 fF of route
v_preset  preset_src  0        {vdd}
r_preset  preset_src  preset   1k
c_preset  preset      0        5f
v_locked  locked_src  0        0
r_locked  locked_src  locked   1k
c_locked  locked      0        5f

xfilter   vctrl preset locked vdd 0 filter

.options method=trap
.tran 0.1n 60n
.end
