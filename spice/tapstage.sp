* =============================================================================
* tapstage.sp              crossing detector from ring swing to full swing
* =============================================================================
.subckt tapstage inp inn out vdd vss

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The pair is PMOS because the ring phases cross near vtop/2, about 0.2 V,
* where an NMOS pair would have no overdrive.
* 6 fins with the gate at vss: about 75 uA at the crossing at tt, no bias
* port needed. The tail current moves both output edges the same way, so
* its mismatch goes whole into the I to Q error; 2 fins was the third
* largest term of it at ss.
Ntail tail vss  vdd  vdd pmos_lvt l=42n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
* 16 fins: trip-point sigma of 3 mV against 7 mV/ps input edges
Npin  diode inp  tail vdd pmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nnin  swing inn  tail vdd pmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u

* mirror load
* 12 fins for the larger tail: 3.5 mV of sigma each, which sets most of the
* duty spread
Ndiode diode diode vss vss nmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nmirror swing diode vss vss nmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u

* -----------------------------------------------------------------------------
* Output inverters
* -----------------------------------------------------------------------------
* The trip point sits low because swing rises slower than it falls, most of
* all at ss. 7:17 keeps the 1:3 ratio that centres the duty from ss to ff,
* with 4.5 and 2.9 mV of sigma where the 1:3 fins had 12 and 6.9 mV.
Nip1 mid   swing vdd vdd pmos_lvt l=21n nfin=7 asej=0.005103p adej=0.005103p psej=0.378u pdej=0.378u
Nin1 mid   swing vss vss nmos_lvt l=21n nfin=17 asej=0.01239p adej=0.01239p psej=0.918u pdej=0.918u
* 10 and 9 fins: under 4 mV of sigma. The long gates load mid, so the stage
* keeps its 31 and 33 ps of delay at tt and 10 to 11 ps edges into the
* outbuf and divbuf inputs.
Nip2 out   mid   vdd vdd pmos_lvt l=84n nfin=10 asej=0.00729p adej=0.00729p psej=0.54u pdej=0.54u
Nin2 out   mid   vss vss nmos_lvt l=105n nfin=9 asej=0.006561p adej=0.006561p psej=0.486u pdej=0.486u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_tail  tail  vss {0.15f*wire*cscale}
Cw_diode diode vss {0.15f*wire*cscale}
Cw_swing swing vss {0.15f*wire*cscale}
Cw_mid   mid   vss {0.15f*wire*cscale}
Cw_out   out   vss {0.15f*wire*cscale}
.ends
