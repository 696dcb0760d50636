* =============================================================================
* tapstage.sp              crossing detector from ring swing to full swing
* =============================================================================
.subckt tapstage inp inn out vdd vss

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The pair is PMOS because the ring phases cross near vtop/2, about 0.2 V,
* where an NMOS pair would have no overdrive.
* 2 fins with the gate at vss: about 50 uA of tail at tt, no bias port needed
Ntail tail vss  vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
* 16 fins: trip-point sigma of 3 mV against 7 mV/ps input edges
Npin  diode inp  tail vdd pmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nnin  swing inn  tail vdd pmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u

* mirror load
Ndiode diode diode vss vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nmirror swing diode vss vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* -----------------------------------------------------------------------------
* Output inverters
* -----------------------------------------------------------------------------
* The trip point sits low because swing rises slower than it falls, most of
* all at ss. A 1:2 ratio gave 47 to 48.4 % duty at ss and 125 C with the
* ring's junction loads, 1:3 gives 50 to 51.4 % from ss to ff.
Nip1 mid   swing vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nin1 mid   swing vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
* 4 fins: 10 ps edges into the outbuf input and the divider clock (2.5 fF)
Nip2 out   mid   vdd vdd pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nin2 out   mid   vss vss nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_tail  tail  vss {0.15f*wire*cscale}
Cw_diode diode vss {0.15f*wire*cscale}
Cw_swing swing vss {0.15f*wire*cscale}
Cw_mid   mid   vss {0.15f*wire*cscale}
Cw_out   out   vss {0.15f*wire*cscale}
.ends
