* =============================================================================
* outbuf.sp                tapered clock output buffer into 25 fF
* =============================================================================
.subckt outbuf in out vdd vss

* input stage
* 11 fins: about 0.8 fF on the tapstage, fanout of 5 to the output stage
Np1   mid  in   vdd  vdd  pmos_lvt l=21n nfin=6
Nn1   mid  in   vss  vss  nmos_lvt l=21n nfin=5

* output stage
* 55 fins: 21 ps edges into 25 fF, the 6:5 ratio balances the duty cycle
Np2   out  mid  vdd  vdd  pmos_lvt l=21n nfin=30
Nn2   out  mid  vss  vss  nmos_lvt l=21n nfin=25

* wire loads
Cw_mid mid vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends outbuf
