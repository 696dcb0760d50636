* two-stage test cell for the flattener
.subckt teststage in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nn1 mid in vss vss nmos_lvt l=21n nfin=2
+ asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cw_mid mid vss {0.15f*wire*cscale}
Rout mid out {1k*rscale}
.ends
.subckt badcell a b
L1 a b 1n
.ends
