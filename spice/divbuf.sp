* =============================================================================
* divbuf.sp                divider clock buffer and its tap dummies
* =============================================================================
.subckt divbuf in out vdd vss

* input stage
* 2 fins each: the tap sees the same small gate whether the buffer drives the
* divider, the PFD or nothing. The divider's own clock input loaded tap0 like
* 0.5 fF at ss and 1 fF at ff, so no fixed dummy capacitor matched it.
Np1   mid  in   vdd  vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nn1   mid  in   vss  vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* output stage
* 4 fins: the same 10 ps edges into the divider's clock as the tapstage gave
Np2   out  mid  vdd  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nn2   out  mid  vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* wire loads
Cw_mid mid vss {0.15f*wire*cscale}
Cw_out out vss {0.15f*wire*cscale}
.ends divbuf
