* =============================================================================
* bias.sp                  ring supply header and its current mirror
* =============================================================================
.subckt bias vctrl ring_en vtop vrep vdd vss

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

* mirror unit, 1/3 of the reference
* 8 fins: both sit near weak inversion at ss and 125 C (gm/id 14 and
* 19 /V), so their threshold mismatch sets the ring current. At 2 fins
* they alone slowed seed08's free ring by 3.3 and 5.2 %.
Npcp   vbn   ref     vdd vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nvbn   vbn   vbn     vss vss nmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* -----------------------------------------------------------------------------
* Ring mirror
* -----------------------------------------------------------------------------
* fixed leg, 4.5 x the mirror unit
Nfixed vbr   vbn     vss   vss nmos_lvt l=42n nfin=36 asej=0.02624p adej=0.02624p psej=1.944u pdej=1.944u

* vctrl pair
* The pair steers a tail of 2 x the mirror unit between the diode and
* a dummy diode, so the fine range is set by a fin ratio and not by the
* drive of one device on vctrl: 10 to 13 % of a band's frequency at 125 C,
* 16 to 19 % at -40 C. A single slvt leg on vctrl gave 5.5 % at ss and
* 125 C against 15 % at ff and -40 C. The pair balances at vmid, which
* matches the filter's preset tap (vdd/2), so the preset lands mid-band.
Ntail  vtail vbn     vss   vss nmos_lvt l=42n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nvcp   vbr   vctrl   vtail vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nvcm   vdump vmid    vtail vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ndump  vdump vdump   vdd   vdd pmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Rmtop  vdd   vmid    {150k*rscale}
Rmbot  vmid  vss     {150k*rscale}
* Split to both rails, so vmid follows a supply ramp at vdd/2 at once. One
* 0.5 pF cap to vss would leave vmid rising with a 37 ns time constant after
* a cold start, with the tail steered to the ring until it settles.
Cmtop  vdd   vmid    {0.25p*cscale}
Cmbot  vmid  vss     {0.25p*cscale}

* 12 fins keep vbr near 0.27 V at ss, so the fixed leg and the pair stay
* saturated. With 4 fins vbr sat at 0.15 V and the vctrl leg starved.
Ndiode vbr   vbr     vdd   vdd pmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
* 15 x the diode
Nhead  vtop  vbr     vdd   vdd pmos_lvt l=42n nfin=180 asej=0.1312p adej=0.1312p psej=9.72u pdej=9.72u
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
Noffn  vbn   enb     vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
* 8 fins: drains the decoupling in a few ns
Nofft  vtop  enb     vss vss nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_enb   enb   vss {0.15f*wire*cscale}
Cw_ref   ref   vss {0.15f*wire*cscale}
Cw_vbr   vbr   vss {0.15f*wire*cscale}
Cw_vtail vtail vss {0.15f*wire*cscale}
Cw_vdump vdump vss {0.15f*wire*cscale}
Cw_vmid  vmid  vss {0.15f*wire*cscale}
Cw_vtop  vtop  vss {0.15f*wire*cscale}
Cw_vrep  vrep  vss {0.15f*wire*cscale}
Cw_vbn   vbn   vss {0.15f*wire*cscale}
.ends
