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
Nmip    i_n  ck_i   vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmiep   i_n  mon_en vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmin    i_n  ck_i   i_stk   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmien   i_stk mon_en vss    vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmqp    q_n  ck_q   vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmqep   q_n  mon_en vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmqn    q_n  ck_q   q_stk   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmqen   q_stk mon_en vss    vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* true phases
Nmipi   i_p  i_n    vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmini   i_p  i_n    vss     vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmqpi   q_p  q_n    vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nmqni   q_p  q_n    vss     vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* AOI22, x = xnor(i, q)
* The stacks are mirrored (i_p over q_n, q_p over i_n) so that I and Q see
* the same position in the pull-down and their edges shape the pulse alike.
Nmxn1   x    i_p    x_s1    vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nmxn2   x_s1 q_n    vss     vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nmxn3   x    q_p    x_s2    vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nmxn4   x_s2 i_n    vss     vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nmxp1   x_u  i_p    vdd     vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nmxp2   x_u  q_n    vdd     vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nmxp3   x    i_n    x_u     vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nmxp4   x    q_p    x_u     vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u

* output driver
* The N to P ratio sets the zero-skew offset of the reading, +0.56 deg at tt
* with 5 to 4 fins. Going from 2 to 2 fins to 3 to 2 moved it by 2.3 deg.
Nmop    xor_out x   vdd     vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nmon    xor_out x   vss     vss  nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u

* -----------------------------------------------------------------------------
* RC average, 15 ns
* -----------------------------------------------------------------------------
Rav     xor_out avg {50k*rscale}
Cav     avg     vss {0.3p*cscale}

* -----------------------------------------------------------------------------
* Dummy gate on ck_ib and ck_qb
* -----------------------------------------------------------------------------
Ndip    ib_n ck_ib  vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndiep   ib_n mon_en vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndin    ib_n ck_ib  ib_stk  vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndien   ib_stk mon_en vss   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndqp    qb_n ck_qb  vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndqep   qb_n mon_en vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndqn    qb_n ck_qb  qb_stk  vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndqen   qb_stk mon_en vss   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Ndipi   ib_p ib_n   vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndini   ib_p ib_n   vss     vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndqpi   qb_p qb_n   vdd     vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndqni   qb_p qb_n   vss     vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Ndxn1   xd   ib_p   xd_s1   vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndxn2   xd_s1 qb_n  vss     vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndxn3   xd   qb_p   xd_s2   vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndxn4   xd_s2 ib_n  vss     vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndxp1   xd_u ib_p   vdd     vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndxp2   xd_u qb_n   vdd     vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndxp3   xd   ib_n   xd_u    vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndxp4   xd   qb_p   xd_u    vdd  pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u

Ndop    dummy_out xd vdd    vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ndon    dummy_out xd vss    vss  nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u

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
