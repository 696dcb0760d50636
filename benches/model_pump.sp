model bench charge-pump currents at the locked control voltage
* =============================================================================
* model_pump.sp            up and down currents of both pump settings
* =============================================================================
* tt default: the locked control voltage of band 11 at N = 12
.param vctrl = 0.34725

vsup         vdd            0 {vdd}
v_ring_en    ring_en_src    0 {vdd}
r_ring_en    ring_en_src    ring_en 1k
c_ring_en    ring_en        0 5f

* bias block at the locked control voltage
vbc          vctrl_b        0 {vctrl}
xbias        vctrl_b ring_en vtop vrep vdd 0 bias

* One pump for each case, its output held at vctrl. Current into out
* flows into the + end of the holding source.

* up alone, LOCKED current
v_up_up_hi   up_up_hi_src   0 {vdd}
r_up_up_hi   up_up_hi_src   up_up_hi 1k
c_up_up_hi   up_up_hi       0 5f
v_upb_up_hi  upb_up_hi_src  0 0
r_upb_up_hi  upb_up_hi_src  upb_up_hi 1k
c_upb_up_hi  upb_up_hi      0 5f
v_dn_up_hi   dn_up_hi_src   0 0
r_dn_up_hi   dn_up_hi_src   dn_up_hi 1k
c_dn_up_hi   dn_up_hi       0 5f
v_dnb_up_hi  dnb_up_hi_src  0 {vdd}
r_dnb_up_hi  dnb_up_hi_src  dnb_up_hi 1k
c_dnb_up_hi  dnb_up_hi      0 5f
v_hi_up_hi   hi_up_hi_src   0 {vdd}
r_hi_up_hi   hi_up_hi_src   hi_up_hi 1k
c_hi_up_hi   hi_up_hi       0 5f
v_en_up_hi   en_up_hi_src   0 {vdd}
r_en_up_hi   en_up_hi_src   en_up_hi 1k
c_en_up_hi   en_up_hi       0 5f
xcp_up_hi up_up_hi upb_up_hi dn_up_hi dnb_up_hi en_up_hi hi_up_hi out_up_hi vdd 0 chargepump
vo_up_hi      out_up_hi      0 {vctrl}

* down alone, LOCKED current
v_up_dn_hi   up_dn_hi_src   0 0
r_up_dn_hi   up_dn_hi_src   up_dn_hi 1k
c_up_dn_hi   up_dn_hi       0 5f
v_upb_dn_hi  upb_dn_hi_src  0 {vdd}
r_upb_dn_hi  upb_dn_hi_src  upb_dn_hi 1k
c_upb_dn_hi  upb_dn_hi      0 5f
v_dn_dn_hi   dn_dn_hi_src   0 {vdd}
r_dn_dn_hi   dn_dn_hi_src   dn_dn_hi 1k
c_dn_dn_hi   dn_dn_hi       0 5f
v_dnb_dn_hi  dnb_dn_hi_src  0 0
r_dnb_dn_hi  dnb_dn_hi_src  dnb_dn_hi 1k
c_dnb_dn_hi  dnb_dn_hi      0 5f
v_hi_dn_hi   hi_dn_hi_src   0 {vdd}
r_hi_dn_hi   hi_dn_hi_src   hi_dn_hi 1k
c_hi_dn_hi   hi_dn_hi       0 5f
v_en_dn_hi   en_dn_hi_src   0 {vdd}
r_en_dn_hi   en_dn_hi_src   en_dn_hi 1k
c_en_dn_hi   en_dn_hi       0 5f
xcp_dn_hi up_dn_hi upb_dn_hi dn_dn_hi dnb_dn_hi en_dn_hi hi_dn_hi out_dn_hi vdd 0 chargepump
vo_dn_hi      out_dn_hi      0 {vctrl}

* up alone, TRACK current
v_up_up_lo   up_up_lo_src   0 {vdd}
r_up_up_lo   up_up_lo_src   up_up_lo 1k
c_up_up_lo   up_up_lo       0 5f
v_upb_up_lo  upb_up_lo_src  0 0
r_upb_up_lo  upb_up_lo_src  upb_up_lo 1k
c_upb_up_lo  upb_up_lo      0 5f
v_dn_up_lo   dn_up_lo_src   0 0
r_dn_up_lo   dn_up_lo_src   dn_up_lo 1k
c_dn_up_lo   dn_up_lo       0 5f
v_dnb_up_lo  dnb_up_lo_src  0 {vdd}
r_dnb_up_lo  dnb_up_lo_src  dnb_up_lo 1k
c_dnb_up_lo  dnb_up_lo      0 5f
v_hi_up_lo   hi_up_lo_src   0 0
r_hi_up_lo   hi_up_lo_src   hi_up_lo 1k
c_hi_up_lo   hi_up_lo       0 5f
v_en_up_lo   en_up_lo_src   0 {vdd}
r_en_up_lo   en_up_lo_src   en_up_lo 1k
c_en_up_lo   en_up_lo       0 5f
xcp_up_lo up_up_lo upb_up_lo dn_up_lo dnb_up_lo en_up_lo hi_up_lo out_up_lo vdd 0 chargepump
vo_up_lo      out_up_lo      0 {vctrl}

* down alone, TRACK current
v_up_dn_lo   up_dn_lo_src   0 0
r_up_dn_lo   up_dn_lo_src   up_dn_lo 1k
c_up_dn_lo   up_dn_lo       0 5f
v_upb_dn_lo  upb_dn_lo_src  0 {vdd}
r_upb_dn_lo  upb_dn_lo_src  upb_dn_lo 1k
c_upb_dn_lo  upb_dn_lo      0 5f
v_dn_dn_lo   dn_dn_lo_src   0 {vdd}
r_dn_dn_lo   dn_dn_lo_src   dn_dn_lo 1k
c_dn_dn_lo   dn_dn_lo       0 5f
v_dnb_dn_lo  dnb_dn_lo_src  0 0
r_dnb_dn_lo  dnb_dn_lo_src  dnb_dn_lo 1k
c_dnb_dn_lo  dnb_dn_lo      0 5f
v_hi_dn_lo   hi_dn_lo_src   0 0
r_hi_dn_lo   hi_dn_lo_src   hi_dn_lo 1k
c_hi_dn_lo   hi_dn_lo       0 5f
v_en_dn_lo   en_dn_lo_src   0 {vdd}
r_en_dn_lo   en_dn_lo_src   en_dn_lo 1k
c_en_dn_lo   en_dn_lo       0 5f
xcp_dn_lo up_dn_lo upb_dn_lo dn_dn_lo dnb_dn_lo en_dn_lo hi_dn_lo out_dn_lo vdd 0 chargepump
vo_dn_lo      out_dn_lo      0 {vctrl}

.options rshunt=1e12
.op

.control
run
print i(vo_up_hi)
print i(vo_dn_hi)
print i(vo_up_lo)
print i(vo_dn_lo)
echo jacamar_done
.endc
.end
