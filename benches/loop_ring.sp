loop bench free ring at one band and control voltage
* =============================================================================
* loop_ring.sp             ring, bias and crossing stages running free
* =============================================================================
* tt defaults: band 11 near its locked control voltage at N = 12
.param vctrl    = 0.34725
.param band0    = 1
.param band1    = 1
.param band2    = 0
.param band3    = 1
.param band4    = 0
.param band5    = 0
.param vrep_set = 1
.param vrep0    = 0.5031
.param stop     = 3.6n

* -----------------------------------------------------------------------------
* Supply and control voltage
* -----------------------------------------------------------------------------
vsup      vdd         0        {vdd}
vctl      vctrl_src   0        {vctrl}
rctl      vctrl_src   vctrl    1k

* The replica supply charges from vtop through 2 kohm and 1 pF. From the
* held ring's operating point it starts 50 mV low, and the 25 uA it draws
* holds vtop 2 mV low for several ns, the ring 0.8 % slow over the measured
* window at tt. vrep_set = 0 leaves it at the operating point.
.if (vrep_set == 1)
.ic v(vrep)={vrep0}
.endif

* -----------------------------------------------------------------------------
* Logic inputs through 1 kohm into 5 fF of route
* -----------------------------------------------------------------------------
v_ring_en ring_en_src 0        {vdd}
r_ring_en ring_en_src ring_en  1k
c_ring_en ring_en     0        5f
* start holds the ring for 100 ps
v_start   start_src   0        pwl(0 {vdd} 100p {vdd} 120p 0)
r_start   start_src   start    1k
c_start   start       0        5f
v_inj     inj_src     0        0
r_inj     inj_src     inj      1k
c_inj     inj         0        5f
v_band0   band0_src   0        {vdd*band0}
r_band0   band0_src   band0    1k
c_band0   band0       0        5f
v_band1   band1_src   0        {vdd*band1}
r_band1   band1_src   band1    1k
c_band1   band1       0        5f
v_band2   band2_src   0        {vdd*band2}
r_band2   band2_src   band2    1k
c_band2   band2       0        5f
v_band3   band3_src   0        {vdd*band3}
r_band3   band3_src   band3    1k
c_band3   band3       0        5f
v_band4   band4_src   0        {vdd*band4}
r_band4   band4_src   band4    1k
c_band4   band4       0        5f
v_band5   band5_src   0        {vdd*band5}
r_band5   band5_src   band5    1k
c_band5   band5       0        5f

* -----------------------------------------------------------------------------
* Ring, bias and crossing stages
* -----------------------------------------------------------------------------
xring     vtop inj start band0 band1 band2 band3 band4 band5
+         ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
xbias     vctrl ring_en vtop vrep vdd 0 bias
* each tap into 3 fF, its next stage's input
xtap0     ph0 ph4 tap0 vdd 0 tapstage
cload0    tap0        0        3f
xtap2     ph2 ph6 tap2 vdd 0 tapstage
cload2    tap2        0        3f
xtap1     ph1 ph5 tap1 vdd 0 tapstage
cload1    tap1        0        3f
xtap3     ph3 ph7 tap3 vdd 0 tapstage
cload3    tap3        0        3f
xtap5     ph5 ph1 tap5 vdd 0 tapstage
cload5    tap5        0        3f
xtap7     ph7 ph3 tap7 vdd 0 tapstage
cload7    tap7        0        3f

.options method=trap
.tran 4p {stop} 0 4p
.end
