* =============================================================================
* refbuf.sp                reference clock buffer, two inverters
* =============================================================================
.subckt refbuf ref_in ref_out vdd vss

* input stage
Np1 mid ref_in vdd vdd pmos_lvt l=21n nfin=3
Nn1 mid ref_in vss vss nmos_lvt l=21n nfin=2

* output stage
Np2 ref_out mid vdd vdd pmos_lvt l=21n nfin=6
Nn2 ref_out mid vss vss nmos_lvt l=21n nfin=4

* wire loads
Cw_mid     mid     vss {0.15f*wire*cscale}
Cw_ref_out ref_out vss {0.15f*wire*cscale}
.ends refbuf
