* =============================================================================
* divider.sp               TSPC divide by 8, 10 or 12 with ph0 retime
* =============================================================================
.subckt divider clk n_sel0 n_sel1 rst div_pfd div_clk vdd vss

* -----------------------------------------------------------------------------
* Reset and mode decode
* -----------------------------------------------------------------------------
* 4 fins: rstb gates three reset devices in each of four flops
Nrst_p     rstb      rst       vdd       vdd  pmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nrst_n     rstb      rst       vss       vss  nmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* s2b low for divide by 5 and 6, static, so 1 fin
Nsel_p0    sel_m     n_sel0    vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nsel_p1    s2b       n_sel1    sel_m     vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nsel_n0    s2b       n_sel0    vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nsel_n1    s2b       n_sel1    vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

Cw_rstb      rstb      vss {0.15f*wire*cscale}
Cw_sel_m     sel_m     vss {0.15f*wire*cscale}
Cw_s2b       s2b       vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Prescaler, divide by 2
* -----------------------------------------------------------------------------
* 2 fins a stage: divides correctly to 9 GHz at ff and 7 GHz at ss
* output 4 fins: pclk drives the clocks of three counter flops
Npre_dp    pre_x     pre_qb    vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_cp    pre_a     clk       pre_x     vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_dn    pre_a     pre_qb    pre_w     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_rn    pre_w     rstb      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_rp    pre_a     rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Npre_pc    pre_b     clk       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_an    pre_b     pre_a     pre_y     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_cn    pre_y     clk       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_bp    pre_qb    pre_b     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_rq    pre_qb    rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Npre_kn    pre_qb    clk       pre_z     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_bn    pre_z     pre_b     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npre_op    pclk      pre_qb    vdd       vdd  pmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Npre_on    pclk      pre_qb    vss       vss  nmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

Cw_pre_x     pre_x     vss {0.15f*wire*cscale}
Cw_pre_a     pre_a     vss {0.15f*wire*cscale}
Cw_pre_w     pre_w     vss {0.15f*wire*cscale}
Cw_pre_y     pre_y     vss {0.15f*wire*cscale}
Cw_pre_b     pre_b     vss {0.15f*wire*cscale}
Cw_pre_z     pre_z     vss {0.15f*wire*cscale}
Cw_pre_qb    pre_qb    vss {0.15f*wire*cscale}
Cw_pclk      pclk      vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Counter, divide by 4, 5 or 6
* -----------------------------------------------------------------------------
* A three-bit shift counter with d0 = not (q2 s2 + q1 s1). Flops c0 and c1
* hold q0 and q1 inverted, so the reset state is 110 and q1 rises on the
* M-th pclk edge after reset for M = 4, 5 and 6 alike.
* 2 fins a stage, 2-fin outputs: a pclk period leaves over 200 ps for the loop
Nc0_dp     c0_x      d0        vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_cp     c0_a      pclk      c0_x      vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_dn     c0_a      d0        c0_w      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_rn     c0_w      rstb      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_rp     c0_a      rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nc0_pc     c0_b      pclk      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_an     c0_b      c0_a      c0_y      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_cn     c0_y      pclk      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_bp     c0_qb     c0_b      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_rq     c0_qb     rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nc0_kn     c0_qb     pclk      c0_z      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_bn     c0_z      c0_b      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_op     q0b       c0_qb     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc0_on     q0b       c0_qb     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Nc1_dp     c1_x      q0b       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_cp     c1_a      pclk      c1_x      vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_dn     c1_a      q0b       c1_w      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_rn     c1_w      rstb      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_rp     c1_a      rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nc1_pc     c1_b      pclk      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_an     c1_b      c1_a      c1_y      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_cn     c1_y      pclk      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_bp     c1_qb     c1_b      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_rq     c1_qb     rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nc1_kn     c1_qb     pclk      c1_z      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_bn     c1_z      c1_b      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_op     q1b       c1_qb     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc1_on     q1b       c1_qb     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Nc2_dp     c2_x      q1        vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_cp     c2_a      pclk      c2_x      vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_dn     c2_a      q1        c2_w      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_rn     c2_w      rstb      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_rp     c2_a      rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nc2_pc     c2_b      pclk      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_an     c2_b      c2_a      c2_y      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_cn     c2_y      pclk      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_bp     c2_qb     c2_b      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_rq     c2_qb     rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nc2_kn     c2_qb     pclk      c2_z      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_bn     c2_z      c2_b      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_op     q2        c2_qb     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nc2_on     q2        c2_qb     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* q1 for c2 and the retime flop, q2b for the feedback
Nq1_p      q1        q1b       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nq1_n      q1        q1b       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nq2_p      q2b       q2        vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nq2_n      q2b       q2        vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* next q0b as an OAI22, 1 fin at half rate
Nfb_pa     fb_m1     q2b       vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nfb_pb     d0        s2b       fb_m1     vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nfb_pc     fb_m2     q1b       vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nfb_pd     d0        n_sel1    fb_m2     vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nfb_na     d0        q2b       fb_m3     vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nfb_nb     d0        s2b       fb_m3     vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nfb_nc     fb_m3     q1b       vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nfb_nd     fb_m3     n_sel1    vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

Cw_c0_x      c0_x      vss {0.15f*wire*cscale}
Cw_c0_a      c0_a      vss {0.15f*wire*cscale}
Cw_c0_w      c0_w      vss {0.15f*wire*cscale}
Cw_c0_y      c0_y      vss {0.15f*wire*cscale}
Cw_c0_b      c0_b      vss {0.15f*wire*cscale}
Cw_c0_z      c0_z      vss {0.15f*wire*cscale}
Cw_c0_qb     c0_qb     vss {0.15f*wire*cscale}
Cw_c1_x      c1_x      vss {0.15f*wire*cscale}
Cw_c1_a      c1_a      vss {0.15f*wire*cscale}
Cw_c1_w      c1_w      vss {0.15f*wire*cscale}
Cw_c1_y      c1_y      vss {0.15f*wire*cscale}
Cw_c1_b      c1_b      vss {0.15f*wire*cscale}
Cw_c1_z      c1_z      vss {0.15f*wire*cscale}
Cw_c1_qb     c1_qb     vss {0.15f*wire*cscale}
Cw_c2_x      c2_x      vss {0.15f*wire*cscale}
Cw_c2_a      c2_a      vss {0.15f*wire*cscale}
Cw_c2_w      c2_w      vss {0.15f*wire*cscale}
Cw_c2_y      c2_y      vss {0.15f*wire*cscale}
Cw_c2_b      c2_b      vss {0.15f*wire*cscale}
Cw_c2_z      c2_z      vss {0.15f*wire*cscale}
Cw_c2_qb     c2_qb     vss {0.15f*wire*cscale}
Cw_q0b       q0b       vss {0.15f*wire*cscale}
Cw_q1b       q1b       vss {0.15f*wire*cscale}
Cw_q2        q2        vss {0.15f*wire*cscale}
Cw_q1        q1        vss {0.15f*wire*cscale}
Cw_q2b       q2b       vss {0.15f*wire*cscale}
Cw_fb_m1     fb_m1     vss {0.15f*wire*cscale}
Cw_fb_m2     fb_m2     vss {0.15f*wire*cscale}
Cw_fb_m3     fb_m3     vss {0.15f*wire*cscale}
Cw_d0        d0        vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Retime on clk
* -----------------------------------------------------------------------------
* The pfd holds an exact copy of this flop and of its loads. Its reset is
* tied off here so that it keeps sampling q1 (high) while rst is held.
* q1 changes after an odd clk edge and is taken on the next one, so the
* prescaler, c1 and the setup time must fit in one clk period (143 ps at
* 7 GHz). The first div_pfd rise then comes on clk edge N after rst falls.
* output 4 fins: drives the pfd fb clock and the div_clk buffer
Nret_dp    ret_x     q1        vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_cp    ret_a     clk       ret_x     vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_dn    ret_a     q1        ret_w     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_rn    ret_w     vdd       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_rp    ret_a     vdd       vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nret_pc    ret_b     clk       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_an    ret_b     ret_a     ret_y     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_cn    ret_y     clk       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_bp    ret_qb    ret_b     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_rq    ret_qb    vdd       vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nret_kn    ret_qb    clk       ret_z     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_bn    ret_z     ret_b     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nret_op    div_pfd   ret_qb    vdd       vdd  pmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nret_on    div_pfd   ret_qb    vss       vss  nmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

Cw_ret_x     ret_x     vss {0.15f*wire*cscale}
Cw_ret_a     ret_a     vss {0.15f*wire*cscale}
Cw_ret_w     ret_w     vss {0.15f*wire*cscale}
Cw_ret_y     ret_y     vss {0.15f*wire*cscale}
Cw_ret_b     ret_b     vss {0.15f*wire*cscale}
Cw_ret_z     ret_z     vss {0.15f*wire*cscale}
Cw_ret_qb    ret_qb    vss {0.15f*wire*cscale}
Cw_div_pfd   div_pfd   vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* div_clk buffer
* -----------------------------------------------------------------------------
* 1 fin input stage to keep the load on div_pfd small, 3 fins into 5 fF
Nbuf_p1    buf_m     div_pfd   vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nbuf_n1    buf_m     div_pfd   vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nbuf_p2    div_clk   buf_m     vdd       vdd  pmos_lvt  l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nbuf_n2    div_clk   buf_m     vss       vss  nmos_lvt  l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u

Cw_buf_m     buf_m     vss {0.15f*wire*cscale}
Cw_div_clk   div_clk   vss {0.15f*wire*cscale}
.ends divider
