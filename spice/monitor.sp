* =============================================================================
* monitor.sp               gated I/Q XOR with RC average
* =============================================================================
.subckt monitor ck_i ck_q ck_ib ck_qb mon_en avg vdd vss

* -----------------------------------------------------------------------------
* Measuring gate, I xor Q
* -----------------------------------------------------------------------------

* input gating
* mon_en low holds i_n and q_n high, so xor_out stays low and nothing past
* the NAND gates switches.
* 2 fins: a light load on each clock
Nmip    i_n  ck_i   vdd     vdd  pmos_lvt l=21n nfin=2
Nmiep   i_n  mon_en vdd     vdd  pmos_lvt l=21n nfin=2
Nmin    i_n  ck_i   i_stk   vss  nmos_lvt l=21n nfin=2
Nmien   i_stk mon_en vss    vss  nmos_lvt l=21n nfin=2
Nmqp    q_n  ck_q   vdd     vdd  pmos_lvt l=21n nfin=2
Nmqep   q_n  mon_en vdd     vdd  pmos_lvt l=21n nfin=2
Nmqn    q_n  ck_q   q_stk   vss  nmos_lvt l=21n nfin=2
Nmqen   q_stk mon_en vss    vss  nmos_lvt l=21n nfin=2

* true phases
Nmipi   i_p  i_n    vdd     vdd  pmos_lvt l=21n nfin=2
Nmini   i_p  i_n    vss     vss  nmos_lvt l=21n nfin=2
Nmqpi   q_p  q_n    vdd     vdd  pmos_lvt l=21n nfin=2
Nmqni   q_p  q_n    vss     vss  nmos_lvt l=21n nfin=2

* AOI22, x = xnor(i, q)
* The stacks are mirrored (i_p over q_n, q_p over i_n) so that I and Q see
* the same position in the pull-down and their edges shape the pulse alike.
Nmxn1   x    i_p    x_s1    vss  nmos_lvt l=21n nfin=3
Nmxn2   x_s1 q_n    vss     vss  nmos_lvt l=21n nfin=3
Nmxn3   x    q_p    x_s2    vss  nmos_lvt l=21n nfin=3
Nmxn4   x_s2 i_n    vss     vss  nmos_lvt l=21n nfin=3
Nmxp1   x_u  i_p    vdd     vdd  pmos_lvt l=21n nfin=3
Nmxp2   x_u  q_n    vdd     vdd  pmos_lvt l=21n nfin=3
Nmxp3   x    i_n    x_u     vdd  pmos_lvt l=21n nfin=3
Nmxp4   x    q_p    x_u     vdd  pmos_lvt l=21n nfin=3

* output driver
* The N to P ratio sets the zero-skew offset of the reading, +0.56 deg at tt
* with 5 to 4 fins. Going from 2 to 2 fins to 3 to 2 moved it by 2.3 deg.
Nmop    xor_out x   vdd     vdd  pmos_lvt l=21n nfin=4
Nmon    xor_out x   vss     vss  nmos_lvt l=21n nfin=5

* -----------------------------------------------------------------------------
* RC average, 15 ns
* -----------------------------------------------------------------------------
Rav     xor_out avg {50k*rscale}
Cav     avg     vss {0.3p*cscale}

* -----------------------------------------------------------------------------
* Dummy gate on ck_ib and ck_qb
* -----------------------------------------------------------------------------
Ndip    ib_n ck_ib  vdd     vdd  pmos_lvt l=21n nfin=2
Ndiep   ib_n mon_en vdd     vdd  pmos_lvt l=21n nfin=2
Ndin    ib_n ck_ib  ib_stk  vss  nmos_lvt l=21n nfin=2
Ndien   ib_stk mon_en vss   vss  nmos_lvt l=21n nfin=2
Ndqp    qb_n ck_qb  vdd     vdd  pmos_lvt l=21n nfin=2
Ndqep   qb_n mon_en vdd     vdd  pmos_lvt l=21n nfin=2
Ndqn    qb_n ck_qb  qb_stk  vss  nmos_lvt l=21n nfin=2
Ndqen   qb_stk mon_en vss   vss  nmos_lvt l=21n nfin=2

Ndipi   ib_p ib_n   vdd     vdd  pmos_lvt l=21n nfin=2
Ndini   ib_p ib_n   vss     vss  nmos_lvt l=21n nfin=2
Ndqpi   qb_p qb_n   vdd     vdd  pmos_lvt l=21n nfin=2
Ndqni   qb_p qb_n   vss     vss  nmos_lvt l=21n nfin=2

Ndxn1   xd   ib_p   xd_s1   vss  nmos_lvt l=21n nfin=3
Ndxn2   xd_s1 qb_n  vss     vss  nmos_lvt l=21n nfin=3
Ndxn3   xd   qb_p   xd_s2   vss  nmos_lvt l=21n nfin=3
Ndxn4   xd_s2 ib_n  vss     vss  nmos_lvt l=21n nfin=3
Ndxp1   xd_u ib_p   vdd     vdd  pmos_lvt l=21n nfin=3
Ndxp2   xd_u qb_n   vdd     vdd  pmos_lvt l=21n nfin=3
Ndxp3   xd   ib_n   xd_u    vdd  pmos_lvt l=21n nfin=3
Ndxp4   xd   qb_p   xd_u    vdd  pmos_lvt l=21n nfin=3

Ndop    dummy_out xd vdd    vdd  pmos_lvt l=21n nfin=4
Ndon    dummy_out xd vss    vss  nmos_lvt l=21n nfin=5

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_i_n       i_n       vss {0.15f*wire*cscale}
Cw_i_stk     i_stk     vss {0.15f*wire*cscale}
Cw_q_n       q_n       vss {0.15f*wire*cscale}
Cw_q_stk     q_stk     vss {0.15f*wire*cscale}
Cw_i_p       i_p       vss {0.15f*wire*cscale}
Cw_q_p       q_p       vss {0.15f*wire*cscale}
Cw_x         x         vss {0.15f*wire*cscale}
Cw_x_s1      x_s1      vss {0.15f*wire*cscale}
Cw_x_s2      x_s2      vss {0.15f*wire*cscale}
Cw_x_u       x_u       vss {0.15f*wire*cscale}
Cw_xor_out   xor_out   vss {0.15f*wire*cscale}
Cw_avg       avg       vss {0.15f*wire*cscale}
Cw_ib_n      ib_n      vss {0.15f*wire*cscale}
Cw_ib_stk    ib_stk    vss {0.15f*wire*cscale}
Cw_qb_n      qb_n      vss {0.15f*wire*cscale}
Cw_qb_stk    qb_stk    vss {0.15f*wire*cscale}
Cw_ib_p      ib_p      vss {0.15f*wire*cscale}
Cw_qb_p      qb_p      vss {0.15f*wire*cscale}
Cw_xd        xd        vss {0.15f*wire*cscale}
Cw_xd_s1     xd_s1     vss {0.15f*wire*cscale}
Cw_xd_s2     xd_s2     vss {0.15f*wire*cscale}
Cw_xd_u      xd_u      vss {0.15f*wire*cscale}
Cw_dummy_out dummy_out vss {0.15f*wire*cscale}

.ends monitor
