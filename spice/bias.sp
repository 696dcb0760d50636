* =============================================================================
* bias.sp                  ring supply header and charge-pump bias
* =============================================================================
.subckt bias vctrl ring_en vtop vrep vbp vbn vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
Nenp  enb ring_en vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nenn  enb ring_en vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* The reference is one NMOS at full gate drive, so no resistor and no rscale
* enters the ring current. Every other current is a fin ratio of it.
Nref   ref   ring_en vss vss nmos_lvt l=42n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Npref  ref   ref     vdd vdd pmos_lvt l=42n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u

* charge-pump bias, 1/12 of the reference
Npcp   vbn   ref     vdd vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nvbn   vbn   vbn     vss vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nncp   vbp   vbn     vss vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nvbp   vbp   vbp     vdd vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* -----------------------------------------------------------------------------
* Ring mirror
* -----------------------------------------------------------------------------
* fixed leg, 20 x the charge-pump bias
Nfixed vbr   vbn     vss  vss nmos_lvt l=42n nfin=40 asej=0.02916p adej=0.02916p psej=2.16u pdej=2.16u
* vctrl leg. The slvt device keeps some range at ss, where vctrl tops out
* at 0.465 V. 2 fins give about 8 % of fine range at ss and 125 C.
Nvctrl vbr   vctrl   vleg vss nmos_slvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nleg   vleg  ring_en vss  vss nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ndiode vbr   vbr     vdd  vdd pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
* 8 x the diode
Nhead  vtop  vbr     vdd  vdd pmos_lvt l=42n nfin=32 asej=0.02333p adej=0.02333p psej=1.728u pdej=1.728u
* 0.5 pF settles in about 0.5 ns after a band change
Cdec   vtop  vss {0.5p*cscale}

* -----------------------------------------------------------------------------
* Replica supply
* -----------------------------------------------------------------------------
* The replica edge's output stages charge about 2.6 fC at each reference
* edge. Drawn straight from vtop that charge slowed the ring after every
* edge, a -33.8 dBc spur at tt. Through 2 kohm and 1 pF (2 ns) vtop sees
* their mean current, about 1 uA, and vrep sits 2 mV below it.
Rrep   vtop  vrep {2k*rscale}
Crep   vrep  vss  {1p*cscale}

* -----------------------------------------------------------------------------
* Off state
* -----------------------------------------------------------------------------
Noffr  ref   ring_en vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Noffb  vbr   ring_en vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Noffp  vbp   ring_en vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Noffn  vbn   enb     vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
* 8 fins: drains the decoupling in a few ns
Nofft  vtop  enb     vss vss nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_enb  enb  vss {0.15f*wire*cscale}
Cw_ref  ref  vss {0.15f*wire*cscale}
Cw_vbr  vbr  vss {0.15f*wire*cscale}
Cw_vleg vleg vss {0.15f*wire*cscale}
Cw_vtop vtop vss {0.15f*wire*cscale}
Cw_vrep vrep vss {0.15f*wire*cscale}
Cw_vbp  vbp  vss {0.15f*wire*cscale}
Cw_vbn  vbn  vss {0.15f*wire*cscale}
.ends
