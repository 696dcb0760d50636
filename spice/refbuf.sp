* =============================================================================
* refbuf.sp                reference clock buffer, two inverters
* =============================================================================
.subckt refbuf ref_in ref_out vdd vss

* input stage
Np1 mid ref_in vdd vdd pmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nn1 mid ref_in vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* output stage
Np2 ref_out mid vdd vdd pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nn2 ref_out mid vss vss nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* wire loads
Cw_mid     mid     vss {0.15f*wire*cscale}
Cw_ref_out ref_out vss {0.15f*wire*cscale}
.ends refbuf
