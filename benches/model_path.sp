model bench crossing stage and output buffer held at one instant
* =============================================================================
* model_path.sp            flattened output path, each node sensed
* =============================================================================
* The cells are tapstage and outbuf flattened by the bench, their
* internal nodes renamed tp_<node> and ob_<node> so that they can be held.
* tt defaults: the mid point of the rising edge of tap0
.param ph0_v        = 0.466091
.param ph4_v        = 0.015768
.param swing_v      = 0.489136
.param mid_v        = 0.073595
.param tap0_v       = 0.350646
.param buffer_mid_v = 0.708487
.param ck_v         = 0.000177
.param diode_v      = 0.27192
.param tail_v       = 0.50202
.param gain         = 1e6

vsup      vdd      0 {vdd}
vp0       p0       0 {ph0_v}
vp4       p4       0 {ph4_v}
* input of every .noise, which reads the output noise only
vdummy    dummy    0 dc 0 ac 1
rdummy    dummy    0 1k
cck       ck       0 25f

* Each node is held through a zero-volt sense, whose current is copied
* onto its own 1 ohm output, scaled by gain.
vh_tp_swing  hs_tp_swing  0 {swing_v}
vs_tp_swing  tp_swing     hs_tp_swing 0
f_tp_swing   0 no_tp_swing  vs_tp_swing {gain}
ro_tp_swing  no_tp_swing  0 1
vh_tp_mid    hs_tp_mid    0 {mid_v}
vs_tp_mid    tp_mid       hs_tp_mid 0
f_tp_mid     0 no_tp_mid    vs_tp_mid {gain}
ro_tp_mid    no_tp_mid    0 1
vh_tap0      hs_tap0      0 {tap0_v}
vs_tap0      tap0         hs_tap0 0
f_tap0       0 no_tap0      vs_tap0 {gain}
ro_tap0      no_tap0      0 1
vh_ob_mid    hs_ob_mid    0 {buffer_mid_v}
vs_ob_mid    ob_mid       hs_ob_mid 0
f_ob_mid     0 no_ob_mid    vs_ob_mid {gain}
ro_ob_mid    no_ob_mid    0 1
vh_ck        hs_ck        0 {ck_v}
vs_ck        ck           hs_ck 0
f_ck         0 no_ck        vs_ck {gain}
ro_ck        no_ck        0 1

* the mirror's own nodes, which no source holds
.nodeset v(tp_diode)={diode_v} v(tp_tail)={tail_v}
.options rshunt=1e12

* the held currents first, then one .noise for each held node
.control
set wr_singlescale
set wr_vecnames
op
print i(vs_tp_swing)
print i(vs_tp_mid)
print i(vs_tap0)
print i(vs_ob_mid)
print i(vs_ck)
noise v(no_tp_swing) vdummy dec 2 1e+06 1e+10
setplot noise1
wrdata noise_tp_swing.txt onoise_spectrum
noise v(no_tp_mid) vdummy dec 2 1e+06 1e+10
setplot noise3
wrdata noise_tp_mid.txt onoise_spectrum
noise v(no_tap0) vdummy dec 2 1e+06 1e+10
setplot noise5
wrdata noise_tap0.txt onoise_spectrum
noise v(no_ob_mid) vdummy dec 2 1e+06 1e+10
setplot noise7
wrdata noise_ob_mid.txt onoise_spectrum
noise v(no_ck) vdummy dec 2 1e+06 1e+10
setplot noise9
wrdata noise_ck.txt onoise_spectrum
echo jacamar_done
.endc
.end
