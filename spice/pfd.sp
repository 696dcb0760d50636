* =============================================================================
* pfd.sp                   tri-state PFD with retime replica and wide flag
* =============================================================================
.subckt pfd ref fb up up_b dn dn_b wide vdd vss

* -----------------------------------------------------------------------------
* Reference replica of the divider retime flop
* -----------------------------------------------------------------------------
* Same devices and loads as the retime flop in the divider, with D tied high,
* so that ref to up has the delay of clk to div_pfd to dn.
Nrep_dp    rep_x     vdd       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_cp    rep_a     ref       rep_x     vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_dn    rep_a     vdd       rep_w     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_rn    rep_w     rstb      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_rp    rep_a     rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrep_pc    rep_b     ref       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_an    rep_b     rep_a     rep_y     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_cn    rep_y     ref       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_bp    rep_qb    rep_b     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_rq    rep_qb    rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrep_kn    rep_qb    ref       rep_z     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_bn    rep_z     rep_b     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrep_op    rep_q     rep_qb    vdd       vdd  pmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nrep_on    rep_q     rep_qb    vss       vss  nmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* div_clk buffer input as seen by div_pfd
Ndum1_p    dum_m     rep_q     vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ndum1_n    dum_m     rep_q     vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ndum2_p    dum_o     dum_m     vdd       vdd  pmos_lvt  l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ndum2_n    dum_o     dum_m     vss       vss  nmos_lvt  l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u

* prescaler clock gates as seen by clk
* Two inverters with their own outputs. Gates with drain, source and bulk on
* one rail leave the model's internal drain node undetermined, which gave
* singular-matrix warnings and a time step too small in the ff loop run.
Ndum_cp    dum_c     ref       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndum_cn    dum_c     ref       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndum_pc    dum_k     ref       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndum_kn    dum_k     ref       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Cw_rep_x     rep_x     vss {0.15f*wire*cscale}
Cw_rep_a     rep_a     vss {0.15f*wire*cscale}
Cw_rep_w     rep_w     vss {0.15f*wire*cscale}
Cw_rep_y     rep_y     vss {0.15f*wire*cscale}
Cw_rep_b     rep_b     vss {0.15f*wire*cscale}
Cw_rep_z     rep_z     vss {0.15f*wire*cscale}
Cw_rep_qb    rep_qb    vss {0.15f*wire*cscale}
Cw_rep_q     rep_q     vss {0.15f*wire*cscale}
Cw_dum_m     dum_m     vss {0.15f*wire*cscale}
Cw_dum_o     dum_o     vss {0.15f*wire*cscale}
Cw_dum_c     dum_c     vss {0.15f*wire*cscale}
Cw_dum_k     dum_k     vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Up and down flops
* -----------------------------------------------------------------------------
* 2 fins a stage, as in the divider flops
Nupf_dp    upf_x     vdd       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_cp    upf_a     rep_q     upf_x     vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_dn    upf_a     vdd       upf_w     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_rn    upf_w     rstb      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_rp    upf_a     rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nupf_pc    upf_b     rep_q     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_an    upf_b     upf_a     upf_y     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_cn    upf_y     rep_q     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_bp    upf_qb    upf_b     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_rq    upf_qb    rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nupf_kn    upf_qb    rep_q     upf_z     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_bn    upf_z     upf_b     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_op    up_q      upf_qb    vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nupf_on    up_q      upf_qb    vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Ndnf_dp    dnf_x     vdd       vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_cp    dnf_a     fb        dnf_x     vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_dn    dnf_a     vdd       dnf_w     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_rn    dnf_w     rstb      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_rp    dnf_a     rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ndnf_pc    dnf_b     fb        vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_an    dnf_b     dnf_a     dnf_y     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_cn    dnf_y     fb        vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_bp    dnf_qb    dnf_b     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_rq    dnf_qb    rstb      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ndnf_kn    dnf_qb    fb        dnf_z     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_bn    dnf_z     dnf_b     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_op    dn_q      dnf_qb    vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndnf_on    dn_q      dnf_qb    vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Cw_upf_x     upf_x     vss {0.15f*wire*cscale}
Cw_upf_a     upf_a     vss {0.15f*wire*cscale}
Cw_upf_w     upf_w     vss {0.15f*wire*cscale}
Cw_upf_y     upf_y     vss {0.15f*wire*cscale}
Cw_upf_b     upf_b     vss {0.15f*wire*cscale}
Cw_upf_z     upf_z     vss {0.15f*wire*cscale}
Cw_upf_qb    upf_qb    vss {0.15f*wire*cscale}
Cw_dnf_x     dnf_x     vss {0.15f*wire*cscale}
Cw_dnf_a     dnf_a     vss {0.15f*wire*cscale}
Cw_dnf_w     dnf_w     vss {0.15f*wire*cscale}
Cw_dnf_y     dnf_y     vss {0.15f*wire*cscale}
Cw_dnf_b     dnf_b     vss {0.15f*wire*cscale}
Cw_dnf_z     dnf_z     vss {0.15f*wire*cscale}
Cw_dnf_qb    dnf_qb    vss {0.15f*wire*cscale}
Cw_up_q      up_q      vss {0.15f*wire*cscale}
Cw_dn_q      dn_q      vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Reset with delay
* -----------------------------------------------------------------------------
* NAND and two inverters give about 20 ps from the later edge to rstb, which
* keeps both pump switches on long enough to close the dead zone. The NAND
* stack is split with the inputs in both orders so that either edge order
* gives the same delay.
* rst_hi 2 fins, rstb 4 fins: rstb drives the reset gates of three flops
Nrst_pa    rst_nb    up_q      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrst_pb    rst_nb    dn_q      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrst_na    rst_nb    up_q      rst_m1    vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrst_nb    rst_m1    dn_q      vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrst_nc    rst_nb    dn_q      rst_m2    vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrst_nd    rst_m2    up_q      vss       vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrd1_p     rst_hi    rst_nb    vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrd1_n     rst_hi    rst_nb    vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrd2_p     rstb      rst_hi    vdd       vdd  pmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nrd2_n     rstb      rst_hi    vss       vss  nmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

Cw_rst_nb    rst_nb    vss {0.15f*wire*cscale}
Cw_rst_m1    rst_m1    vss {0.15f*wire*cscale}
Cw_rst_m2    rst_m2    vss {0.15f*wire*cscale}
Cw_rst_hi    rst_hi    vss {0.15f*wire*cscale}
Cw_rstb      rstb      vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Complementary outputs
* -----------------------------------------------------------------------------
* Two inverters against a pass gate and one inverter, so that up and up_b
* cross near the middle of their edges.
* 2 fins into a 1 fF switch gate, 1 fin pass gate to match one inverter
Nup1_p     up_m      up_q      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nup1_n     up_m      up_q      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nup2_p     up        up_m      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nup2_n     up        up_m      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nup_tn     up_t      vdd       up_q      vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nup_tp     up_t      vss       up_q      vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nup3_p     up_b      up_t      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nup3_n     up_b      up_t      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Ndn1_p     dn_m      dn_q      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndn1_n     dn_m      dn_q      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndn2_p     dn        dn_m      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndn2_n     dn        dn_m      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndn_tn     dn_t      vdd       dn_q      vss  nmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ndn_tp     dn_t      vss       dn_q      vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ndn3_p     dn_b      dn_t      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndn3_n     dn_b      dn_t      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Cw_up_m      up_m      vss {0.15f*wire*cscale}
Cw_up_t      up_t      vss {0.15f*wire*cscale}
Cw_up        up        vss {0.15f*wire*cscale}
Cw_up_b      up_b      vss {0.15f*wire*cscale}
Cw_dn_m      dn_m      vss {0.15f*wire*cscale}
Cw_dn_t      dn_t      vss {0.15f*wire*cscale}
Cw_dn        dn        vss {0.15f*wire*cscale}
Cw_dn_b      dn_b      vss {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* Wide flag
* -----------------------------------------------------------------------------
* The XOR of up_q and dn_q is sampled on rst_hi, so wide is set when the
* early edge led the later one by more than about 10 ps. The XOR is formed
* as (up + dn) and not (up dn) from the reset NAND, whose fall leads the OR
* rise, so equal edges leave no glitch. Note that the flop also takes a D
* rise in the first few ps after its clock edge as high, which is part of
* the threshold. The keeper holds wide between reference edges.
* 2-fin pull-downs on the D path, which sets the threshold with its delay
Nor_pa     or_m      up_q      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nor_pb     or_nb     dn_q      or_m      vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nor_na     or_nb     up_q      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nor_nb     or_nb     dn_q      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nor_p      or_q      or_nb     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nor_n      or_q      or_nb     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nxor_pa    xor_nb    or_q      vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nxor_pb    xor_nb    rst_nb    vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nxor_na    xor_nb    or_q      xor_m     vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nxor_nb    xor_m     rst_nb    vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwd1_p     wide_d    xor_nb    vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwd1_n     wide_d    xor_nb    vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Nwf_dp     wf_x      wide_d    vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_cp     wf_a      rst_hi    wf_x      vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_dn     wf_a      wide_d    wf_w      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_rn     wf_w      vdd       vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_rp     wf_a      vdd       vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nwf_pc     wf_b      rst_hi    vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_an     wf_b      wf_a      wf_y      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_cn     wf_y      rst_hi    vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_bp     wf_qb     wf_b      vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_rq     wf_qb     vdd       vdd       vdd  pmos_lvt  l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nwf_kn     wf_qb     rst_hi    wf_z      vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_bn     wf_z      wf_b      vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_op     wide      wf_qb     vdd       vdd  pmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nwf_on     wide      wf_qb     vss       vss  nmos_lvt  l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
* keeper 1 fin at 63 nm, weak enough for stage 3 to overturn
Nwf_kp     wf_qb     wide      vdd       vdd  pmos_lvt  l=63n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nwf_kq     wf_qb     wide      vss       vss  nmos_lvt  l=63n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

Cw_or_m      or_m      vss {0.15f*wire*cscale}
Cw_or_nb     or_nb     vss {0.15f*wire*cscale}
Cw_or_q      or_q      vss {0.15f*wire*cscale}
Cw_xor_m     xor_m     vss {0.15f*wire*cscale}
Cw_xor_nb    xor_nb    vss {0.15f*wire*cscale}
Cw_wide_d    wide_d    vss {0.15f*wire*cscale}
Cw_wf_x      wf_x      vss {0.15f*wire*cscale}
Cw_wf_a      wf_a      vss {0.15f*wire*cscale}
Cw_wf_w      wf_w      vss {0.15f*wire*cscale}
Cw_wf_y      wf_y      vss {0.15f*wire*cscale}
Cw_wf_b      wf_b      vss {0.15f*wire*cscale}
Cw_wf_z      wf_z      vss {0.15f*wire*cscale}
Cw_wf_qb     wf_qb     vss {0.15f*wire*cscale}
Cw_wide      wide      vss {0.15f*wire*cscale}
.ends pfd
