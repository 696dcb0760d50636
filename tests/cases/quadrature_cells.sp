* =============================================================================
* quadrature_cells.sp      two small cells for the mismatch netlist cases
* =============================================================================
.subckt inverter in out vdd vss
Np1 out in vdd vdd pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nn1 out in vss vss nmos_lvt l=21n
+ nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cw_out out vss {0.15f*wire*cscale}
.ends inverter

.subckt pair a b vdd vss
Np1 b a vdd vdd pmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
.ends pair
