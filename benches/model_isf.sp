model bench ring ISF from charge kicks on ph0
* =============================================================================
* model_isf.sp             free ring with small charge kicks through one cycle
* =============================================================================
* tt defaults: band 11 at its locked control voltage for N = 12, kicks
* spread over one 4.8 GHz cycle, 3 cycles apart
.param vctrl   = 0.34725
.param band0   = 1
.param band1   = 1
.param band2   = 0
.param band3   = 1
.param band4   = 0
.param band5   = 0
.param first   = 2.4n
.param spacing = 633.68p
.param base    = 4p
.param charge  = 0.5f
.param step    = 2p
.param stop    = 17.8109n

* -----------------------------------------------------------------------------
* Supply, control voltage and logic inputs
* -----------------------------------------------------------------------------
vsup      vdd         0        {vdd}
vctl      vctrl_src   0        {vctrl}
rctl      vctrl_src   vctrl    1k
v_ring_en ring_en_src 0        {vdd}
r_ring_en ring_en_src ring_en  1k
c_ring_en ring_en     0        5f
v_inj     inj_src     0        0
r_inj     inj_src     inj      1k
c_inj     inj         0        5f
v_start   start_src   0        pwl(0 {vdd} 100p {vdd} 120p 0)
r_start   start_src   start    1k
c_start   start       0        5f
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
* Ring, bias and kicks
* -----------------------------------------------------------------------------
xring     vtop inj start band0 band1 band2 band3 band4 band5
+         ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
xbias     vctrl ring_en vtop vrep vdd 0 bias
* 24 triangles of charge on ph0, each 1/24 of a cycle later in the ring's
* phase than the one before
ikick     0 ph0 pwl(0 0
+ {first-base/2} 0 {first} {2*charge/base} {first+base/2} 0
+ {first+1*spacing-base/2} 0 {first+1*spacing} {2*charge/base} {first+1*spacing+base/2} 0
+ {first+2*spacing-base/2} 0 {first+2*spacing} {2*charge/base} {first+2*spacing+base/2} 0
+ {first+3*spacing-base/2} 0 {first+3*spacing} {2*charge/base} {first+3*spacing+base/2} 0
+ {first+4*spacing-base/2} 0 {first+4*spacing} {2*charge/base} {first+4*spacing+base/2} 0
+ {first+5*spacing-base/2} 0 {first+5*spacing} {2*charge/base} {first+5*spacing+base/2} 0
+ {first+6*spacing-base/2} 0 {first+6*spacing} {2*charge/base} {first+6*spacing+base/2} 0
+ {first+7*spacing-base/2} 0 {first+7*spacing} {2*charge/base} {first+7*spacing+base/2} 0
+ {first+8*spacing-base/2} 0 {first+8*spacing} {2*charge/base} {first+8*spacing+base/2} 0
+ {first+9*spacing-base/2} 0 {first+9*spacing} {2*charge/base} {first+9*spacing+base/2} 0
+ {first+10*spacing-base/2} 0 {first+10*spacing} {2*charge/base} {first+10*spacing+base/2} 0
+ {first+11*spacing-base/2} 0 {first+11*spacing} {2*charge/base} {first+11*spacing+base/2} 0
+ {first+12*spacing-base/2} 0 {first+12*spacing} {2*charge/base} {first+12*spacing+base/2} 0
+ {first+13*spacing-base/2} 0 {first+13*spacing} {2*charge/base} {first+13*spacing+base/2} 0
+ {first+14*spacing-base/2} 0 {first+14*spacing} {2*charge/base} {first+14*spacing+base/2} 0
+ {first+15*spacing-base/2} 0 {first+15*spacing} {2*charge/base} {first+15*spacing+base/2} 0
+ {first+16*spacing-base/2} 0 {first+16*spacing} {2*charge/base} {first+16*spacing+base/2} 0
+ {first+17*spacing-base/2} 0 {first+17*spacing} {2*charge/base} {first+17*spacing+base/2} 0
+ {first+18*spacing-base/2} 0 {first+18*spacing} {2*charge/base} {first+18*spacing+base/2} 0
+ {first+19*spacing-base/2} 0 {first+19*spacing} {2*charge/base} {first+19*spacing+base/2} 0
+ {first+20*spacing-base/2} 0 {first+20*spacing} {2*charge/base} {first+20*spacing+base/2} 0
+ {first+21*spacing-base/2} 0 {first+21*spacing} {2*charge/base} {first+21*spacing+base/2} 0
+ {first+22*spacing-base/2} 0 {first+22*spacing} {2*charge/base} {first+22*spacing+base/2} 0
+ {first+23*spacing-base/2} 0 {first+23*spacing} {2*charge/base} {first+23*spacing+base/2} 0)

* -----------------------------------------------------------------------------
* Crossing stages and one output path
* -----------------------------------------------------------------------------
* xtap0 and xout stand for each of the four output paths, and the bench
* holds their nodes in model_path.sp. In the chip the outputs come from the
* odd taps, and tap0 drives the divider's buffer.
xtap0     ph0 ph4 tap0 vdd 0 tapstage
xtap2     ph2 ph6 tap2 vdd 0 tapstage
xtap1     ph1 ph5 tap1 vdd 0 tapstage
xtap3     ph3 ph7 tap3 vdd 0 tapstage
xtap5     ph5 ph1 tap5 vdd 0 tapstage
xtap7     ph7 ph3 tap7 vdd 0 tapstage
xout      tap0 ck vdd 0 outbuf
cck       ck          0        25f
ct2       tap2        0        3f
ct1       tap1        0        3f
ct3       tap3        0        3f
ct5       tap5        0        3f
ct7       tap7        0        3f

.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step}
.end
