* =============================================================================
* outbuf.sp                tapered clock output buffer into 25 fF
* =============================================================================
.subckt outbuf in out vdd vss

* input stage
* 11 fins: about 0.8 fF on the tapstage, fanout of 5 to the output stage
Np1   mid  in   vdd  vdd  pmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nn1   mid  in   vss  vss  nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u

* output stage
* 55 fins: 21 ps edges into 25 fF, the 6:5 ratio balances the duty cycle
Np2   out  mid  vdd  vdd  pmos_lvt l=21n nfin=30 asej=0.02187p adej=0.02187p psej=1.62u pdej=1.62u
Nn2   out  mid  vss  vss  nmos_lvt l=21n nfin=25 asej=0.01823p adej=0.01823p psej=1.35u pdej=1.35u

* wire loads
Cw_mid mid vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends outbuf
