* =============================================================================
* quadrature_cells_nofin.sp     a transistor written without nfin
* =============================================================================
.subckt inverter in out vdd vss
Np1 out in vdd vdd pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nn1 out in vss vss nmos_lvt l=21n asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
.ends inverter
