model bench charge-pump and filter noise at the locked control voltage
* =============================================================================
* model_pump_noise.sp      pump with both switches on, filter, output held
* =============================================================================
* tt defaults: the locked control voltage of band 11 at N = 12, on the
* bias (vctrl) and on both held outputs (vhold)
.param vctrl  = 0.34725
.param vhold  = 0.347250
.param gain   = 1e6

vsup      vdd         0 {vdd}
v_ring_en ring_en_src 0 {vdd}
r_ring_en ring_en_src ring_en 1k
c_ring_en ring_en     0 5f
vbc       vctrl_b     0 {vctrl}
xbias     vctrl_b ring_en vtop vrep vdd 0 bias
* input of every .noise, which reads the output noise only
vdummy    dummy       0 dc 0 ac 1
rdummy    dummy       0 1k

* up and dn both on, as during the PFD's reset pulse in LOCKED
v_up       up_src      0 {vdd}
r_up       up_src      up 1k
c_up       up          0 5f
v_upb      upb_src     0 0
r_upb      upb_src     upb 1k
c_upb      upb         0 5f
v_dn       dn_src      0 {vdd}
r_dn       dn_src      dn 1k
c_dn       dn          0 5f
v_dnb      dnb_src     0 0
r_dnb      dnb_src     dnb 1k
c_dnb      dnb         0 5f
v_hi       hi_src      0 {vdd}
r_hi       hi_src      hi 1k
c_hi       hi          0 5f
v_en       en_src      0 {vdd}
r_en       en_src      en 1k
c_en       en          0 5f
v_preset   preset_src  0 0
r_preset   preset_src  preset 1k
c_preset   preset      0 5f
v_lk       lk_src      0 {vdd}
r_lk       lk_src      lk 1k
c_lk       lk          0 5f
xcp       up upb dn dnb en hi cp_out vdd 0 chargepump
vh_cp        hs_cp        0 {vhold}
vs_cp        cp_out       hs_cp 0
f_cp         0 no_cp        vs_cp {gain}
ro_cp        no_cp        0 1
* the filter in LOCKED, its short-circuit current noise
xf        fl_out preset lk vdd 0 filter
vh_fl        hs_fl        0 {vhold}
vs_fl        fl_out       hs_fl 0
f_fl         0 no_fl        vs_fl {gain}
ro_fl        no_fl        0 1

.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
op
noise v(no_cp) vdummy dec 3 1000 1e+10
setplot noise1
wrdata noise_cp.txt onoise_spectrum
noise v(no_fl) vdummy dec 3 1000 1e+10
setplot noise3
wrdata noise_fl.txt onoise_spectrum
echo jacamar_done
.endc
.end
