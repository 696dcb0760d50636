model bench loop filter charge kick in both modes
* =============================================================================
* model_filter.sp          filter values from a kick against an unkicked twin
* =============================================================================
* tt defaults: the locked control voltage of band 11 at N = 12
.param vctrl       = 0.34725
.param kick_i      = 40u
.param kick_at     = 1n
.param kick_edge   = 1p
.param kick_width  = 50p
.param stop        = 45n

vsup          vdd             0               {vdd}
v_preset      preset_src      0               0
r_preset      preset_src      preset          1k
c_preset      preset          0               5f

* -----------------------------------------------------------------------------
* TRACK: locked low
* -----------------------------------------------------------------------------
v_lk_track    lk_track_src    0               0
r_lk_track    lk_track_src    lk_track        1k
c_lk_track    lk_track        0               5f
xf_track_kick  vc_track_kick  preset lk_track vdd 0 filter
xf_track_still vc_track_still preset lk_track vdd 0 filter
ik_track      0 vc_track_kick pulse(0 {kick_i} {kick_at} {kick_edge} {kick_edge} {kick_width} 1)

* -----------------------------------------------------------------------------
* LOCKED: locked high
* -----------------------------------------------------------------------------
v_lk_locked   lk_locked_src   0               {vdd}
r_lk_locked   lk_locked_src   lk_locked       1k
c_lk_locked   lk_locked       0               5f
xf_locked_kick  vc_locked_kick  preset lk_locked vdd 0 filter
xf_locked_still vc_locked_still preset lk_locked vdd 0 filter
ik_locked     0 vc_locked_kick pulse(0 {kick_i} {kick_at} {kick_edge} {kick_edge} {kick_width} 1)

* Every filter starts charged to vctrl. The unkicked twins show the drift
* that the start from uic leaves, so the kick is read as a difference.
.ic v(vc_track_kick)={vctrl}   v(xf_track_kick.zero)={vctrl}
+   v(vc_track_still)={vctrl}  v(xf_track_still.zero)={vctrl}
+   v(vc_locked_kick)={vctrl}  v(xf_locked_kick.zero)={vctrl}
+   v(vc_locked_still)={vctrl} v(xf_locked_still.zero)={vctrl}

.options method=trap rshunt=1e12
.tran 2p {stop} 0 20p uic
.end
