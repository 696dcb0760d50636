model bench ring device noise at one point of the cycle
* =============================================================================
* model_ring_noise.sp      ring held at one instant, each phase sensed
* =============================================================================
* tt defaults: band 11, phases and vtop at the first of the four bias
* points of the ISF run's steady cycle
.param band0  = 1
.param band1  = 1
.param band2  = 0
.param band3  = 1
.param band4  = 0
.param band5  = 0
.param ph0_v  = 0.216070
.param ph1_v  = -0.005710
.param ph2_v  = 0.003142
.param ph3_v  = 0.013418
.param ph4_v  = 0.216070
.param ph5_v  = 0.508934
.param ph6_v  = 0.495868
.param ph7_v  = 0.468107
.param vtop_v = 0.501181
.param gain   = 1e6

v_band0   band0_src  0 {vdd*band0}
r_band0   band0_src  band0 1k
c_band0   band0      0 5f
v_band1   band1_src  0 {vdd*band1}
r_band1   band1_src  band1 1k
c_band1   band1      0 5f
v_band2   band2_src  0 {vdd*band2}
r_band2   band2_src  band2 1k
c_band2   band2      0 5f
v_band3   band3_src  0 {vdd*band3}
r_band3   band3_src  band3 1k
c_band3   band3      0 5f
v_band4   band4_src  0 {vdd*band4}
r_band4   band4_src  band4 1k
c_band4   band4      0 5f
v_band5   band5_src  0 {vdd*band5}
r_band5   band5_src  band5 1k
c_band5   band5      0 5f
v_inj     inj_src     0 0
r_inj     inj_src     inj 1k
c_inj     inj         0 5f
v_start   start_src   0 0
r_start   start_src   start 1k
c_start   start       0 5f
vtop      vtop        0 {vtop_v}
* input of every .noise, which reads the output noise only
vdummy    dummy       0 dc 0 ac 1
rdummy    dummy       0 1k
xring     vtop inj start band0 band1 band2 band3 band4 band5
+         ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring

* Each phase is held through a zero-volt sense, whose current is copied
* onto its own 1 ohm output, scaled by gain.
vh_ph0       hs_ph0       0 {ph0_v}
vs_ph0       ph0          hs_ph0 0
f_ph0        0 no_ph0       vs_ph0 {gain}
ro_ph0       no_ph0       0 1
vh_ph1       hs_ph1       0 {ph1_v}
vs_ph1       ph1          hs_ph1 0
f_ph1        0 no_ph1       vs_ph1 {gain}
ro_ph1       no_ph1       0 1
vh_ph2       hs_ph2       0 {ph2_v}
vs_ph2       ph2          hs_ph2 0
f_ph2        0 no_ph2       vs_ph2 {gain}
ro_ph2       no_ph2       0 1
vh_ph3       hs_ph3       0 {ph3_v}
vs_ph3       ph3          hs_ph3 0
f_ph3        0 no_ph3       vs_ph3 {gain}
ro_ph3       no_ph3       0 1
vh_ph4       hs_ph4       0 {ph4_v}
vs_ph4       ph4          hs_ph4 0
f_ph4        0 no_ph4       vs_ph4 {gain}
ro_ph4       no_ph4       0 1
vh_ph5       hs_ph5       0 {ph5_v}
vs_ph5       ph5          hs_ph5 0
f_ph5        0 no_ph5       vs_ph5 {gain}
ro_ph5       no_ph5       0 1
vh_ph6       hs_ph6       0 {ph6_v}
vs_ph6       ph6          hs_ph6 0
f_ph6        0 no_ph6       vs_ph6 {gain}
ro_ph6       no_ph6       0 1
vh_ph7       hs_ph7       0 {ph7_v}
vs_ph7       ph7          hs_ph7 0
f_ph7        0 no_ph7       vs_ph7 {gain}
ro_ph7       no_ph7       0 1

.options rshunt=1e12

* one .noise for each held phase, its spectrum first of the two plots
.control
set wr_singlescale
set wr_vecnames
op
noise v(no_ph0) vdummy dec 3 1000 1e+10
setplot noise1
wrdata noise_ph0.txt onoise_spectrum
noise v(no_ph1) vdummy dec 3 1000 1e+10
setplot noise3
wrdata noise_ph1.txt onoise_spectrum
noise v(no_ph2) vdummy dec 3 1000 1e+10
setplot noise5
wrdata noise_ph2.txt onoise_spectrum
noise v(no_ph3) vdummy dec 3 1000 1e+10
setplot noise7
wrdata noise_ph3.txt onoise_spectrum
noise v(no_ph4) vdummy dec 3 1000 1e+10
setplot noise9
wrdata noise_ph4.txt onoise_spectrum
noise v(no_ph5) vdummy dec 3 1000 1e+10
setplot noise11
wrdata noise_ph5.txt onoise_spectrum
noise v(no_ph6) vdummy dec 3 1000 1e+10
setplot noise13
wrdata noise_ph6.txt onoise_spectrum
noise v(no_ph7) vdummy dec 3 1000 1e+10
setplot noise15
wrdata noise_ph7.txt onoise_spectrum
echo jacamar_done
.endc
.end
