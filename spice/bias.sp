* =============================================================================
* bias.sp                  ring supply header and charge-pump bias
* =============================================================================
.subckt bias vctrl ring_en vtop vbp vbn vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
Nenp  enb ring_en vdd vdd pmos_lvt l=21n nfin=1
Nenn  enb ring_en vss vss nmos_lvt l=21n nfin=1

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* The reference is one NMOS at full gate drive, so no resistor and no rscale
* enters the ring current. Every other current is a fin ratio of it.
Nref   ref   ring_en vss vss nmos_lvt l=42n nfin=1
Npref  ref   ref     vdd vdd pmos_lvt l=42n nfin=24

* charge-pump bias, 1/12 of the reference
Npcp   vbn   ref     vdd vdd pmos_lvt l=42n nfin=2
Nvbn   vbn   vbn     vss vss nmos_lvt l=42n nfin=2
Nncp   vbp   vbn     vss vss nmos_lvt l=42n nfin=2
Nvbp   vbp   vbp     vdd vdd pmos_lvt l=42n nfin=2

* -----------------------------------------------------------------------------
* Ring mirror
* -----------------------------------------------------------------------------
* fixed leg, 20 x the charge-pump bias
Nfixed vbr   vbn     vss  vss nmos_lvt l=42n nfin=40
* vctrl leg. The slvt device keeps some range at ss, where vctrl tops out
* at 0.465 V. 2 fins give about 8 % of fine range at ss and 125 C.
Nvctrl vbr   vctrl   vleg vss nmos_slvt l=42n nfin=2
Nleg   vleg  ring_en vss  vss nmos_lvt l=21n nfin=4
Ndiode vbr   vbr     vdd  vdd pmos_lvt l=42n nfin=4
* 8 x the diode
Nhead  vtop  vbr     vdd  vdd pmos_lvt l=42n nfin=32
* Decoupling keeps the ripple off vtop. The replica edge's output stages
* draw from vtop at the reference rate, and with 0.1 pF each of their edges
* cost the ring 2 ps, which alone gave a -33.5 dBc spur. 0.5 pF settles in
* about 0.5 ns after a band change.
Cdec   vtop  vss {0.5p*cscale}

* -----------------------------------------------------------------------------
* Off state
* -----------------------------------------------------------------------------
Noffr  ref   ring_en vdd vdd pmos_lvt l=21n nfin=1
Noffb  vbr   ring_en vdd vdd pmos_lvt l=21n nfin=2
Noffp  vbp   ring_en vdd vdd pmos_lvt l=21n nfin=1
Noffn  vbn   enb     vss vss nmos_lvt l=21n nfin=1
* 8 fins: drains the decoupling in a few ns
Nofft  vtop  enb     vss vss nmos_lvt l=21n nfin=8

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_enb  enb  vss {0.15f*wire*cscale}
Cw_ref  ref  vss {0.15f*wire*cscale}
Cw_vbr  vbr  vss {0.15f*wire*cscale}
Cw_vleg vleg vss {0.15f*wire*cscale}
Cw_vtop vtop vss {0.15f*wire*cscale}
Cw_vbp  vbp  vss {0.15f*wire*cscale}
Cw_vbn  vbn  vss {0.15f*wire*cscale}
.ends
