* =============================================================================
* monitor.sp               gated I/Q XOR with RC average
* =============================================================================
.subckt monitor ck_i ck_q ck_ib ck_qb mon_en avg vdd vss

* -----------------------------------------------------------------------------
* Measuring gate, I xor Q
* -----------------------------------------------------------------------------

* input gating
* mon_en low holds mi_n and mq_n high, so xor_out stays low and nothing past
* the NAND gates switches.
* 6 fins, about 1 fF on each 25 fF clock
Nmip    mi_n    ck_i   vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmiep   mi_n    mon_en vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmin    mi_n    ck_i   mi_stk  vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmien   mi_stk  mon_en vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmqp    mq_n    ck_q   vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmqep   mq_n    mon_en vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmqn    mq_n    ck_q   mq_stk  vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmqen   mq_stk  mon_en vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u

* true phases
Nmipi   mi_p    mi_n   vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmini   mi_p    mi_n   vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmqpi   mq_p    mq_n   vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmqni   mq_p    mq_n   vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u

* AOI22, mx = xnor(i, q), with a separate series pair for each term
* Every pulse starts on an I edge and ends on a Q edge, so the I device sits
* next to mx in the pull-down pairs and the Q device next to mx in the
* pull-up pairs. The device that switches then never finds a half-charged
* node inside its pair. With a shared pull-up node and mirrored stacks the
* delay from a falling I edge to the pulse start fell by 2.7 ps from -30 to
* +30 deg at tt, a gain error that grew with the skew.
* Pulse 1 starts through the inverter on I and ends on the NAND of Q, pulse
* 2 the other way round, so gate asymmetries cancel over the two pulses.
Nmxn1   mx      mi_p   mx_s1   vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nmxn2   mx_s1   mq_n   vss     vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nmxn3   mx      mi_n   mx_s2   vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nmxn4   mx_s2   mq_p   vss     vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nmxp1   mx_u1   mi_p   vdd     vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nmxp2   mx      mq_p   mx_u1   vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nmxp3   mx_u2   mi_n   vdd     vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nmxp4   mx      mq_n   mx_u2   vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* output driver
* The N to P ratio sets the offset of the reading. At zero skew 8 to 5 fins
* read -0.7 to -1.0 deg over the corners, 7 to 5 fins within 0.4 deg. Each
* level droops under the 50 kohm load by the driver's resistance, so the
* driver is kept strong.
Nmop    xor_out mx     vdd     vdd  pmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
Nmon    xor_out mx     vss     vss  nmos_lvt l=21n nfin=7 asej=0.005103p adej=0.005103p psej=0.378u pdej=0.378u

* -----------------------------------------------------------------------------
* RC average, 15 ns
* -----------------------------------------------------------------------------
Rav     xor_out avg {50k*rscale}
Cav     avg     vss {0.3p*cscale}

* -----------------------------------------------------------------------------
* Dummy gate on ck_ib and ck_qb
* -----------------------------------------------------------------------------
Ndip    di_n    ck_ib  vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndiep   di_n    mon_en vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndin    di_n    ck_ib  di_stk  vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndien   di_stk  mon_en vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndqp    dq_n    ck_qb  vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndqep   dq_n    mon_en vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndqn    dq_n    ck_qb  dq_stk  vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndqen   dq_stk  mon_en vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u

Ndipi   di_p    di_n   vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndini   di_p    di_n   vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndqpi   dq_p    dq_n   vdd     vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Ndqni   dq_p    dq_n   vss     vss  nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u

Ndxn1   dx      di_p   dx_s1   vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ndxn2   dx_s1   dq_n   vss     vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ndxn3   dx      di_n   dx_s2   vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ndxn4   dx_s2   dq_p   vss     vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ndxp1   dx_u1   di_p   vdd     vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ndxp2   dx      dq_p   dx_u1   vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ndxp3   dx_u2   di_n   vdd     vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ndxp4   dx      dq_n   dx_u2   vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

Ndop    dummy_out dx     vdd     vdd  pmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
Ndon    dummy_out dx     vss     vss  nmos_lvt l=21n nfin=7 asej=0.005103p adej=0.005103p psej=0.378u pdej=0.378u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_mi_n       mi_n       vss {0.15f*wire*cscale}
Cw_mi_stk     mi_stk     vss {0.15f*wire*cscale}
Cw_mq_n       mq_n       vss {0.15f*wire*cscale}
Cw_mq_stk     mq_stk     vss {0.15f*wire*cscale}
Cw_mi_p       mi_p       vss {0.15f*wire*cscale}
Cw_mq_p       mq_p       vss {0.15f*wire*cscale}
Cw_mx         mx         vss {0.15f*wire*cscale}
Cw_mx_s1      mx_s1      vss {0.15f*wire*cscale}
Cw_mx_s2      mx_s2      vss {0.15f*wire*cscale}
Cw_mx_u1      mx_u1      vss {0.15f*wire*cscale}
Cw_mx_u2      mx_u2      vss {0.15f*wire*cscale}
Cw_xor_out    xor_out    vss {0.15f*wire*cscale}
Cw_avg        avg        vss {0.15f*wire*cscale}
Cw_di_n       di_n       vss {0.15f*wire*cscale}
Cw_di_stk     di_stk     vss {0.15f*wire*cscale}
Cw_dq_n       dq_n       vss {0.15f*wire*cscale}
Cw_dq_stk     dq_stk     vss {0.15f*wire*cscale}
Cw_di_p       di_p       vss {0.15f*wire*cscale}
Cw_dq_p       dq_p       vss {0.15f*wire*cscale}
Cw_dx         dx         vss {0.15f*wire*cscale}
Cw_dx_s1      dx_s1      vss {0.15f*wire*cscale}
Cw_dx_s2      dx_s2      vss {0.15f*wire*cscale}
Cw_dx_u1      dx_u1      vss {0.15f*wire*cscale}
Cw_dx_u2      dx_u2      vss {0.15f*wire*cscale}
Cw_dummy_out  dummy_out  vss {0.15f*wire*cscale}

.ends monitor
