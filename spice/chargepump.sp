* =============================================================================
* chargepump.sp            cascoded current-steering charge pump with dummy buffer
* =============================================================================
.subckt chargepump up up_b dn dn_b cp_en cp_hi vbp vbn out vdd vss

* -----------------------------------------------------------------------------
* Mode logic
* -----------------------------------------------------------------------------
Nen_p   en_b  cp_en vdd  vdd pmos_lvt l=21n nfin=1
Nen_n   en_b  cp_en vss  vss nmos_lvt l=21n nfin=1
Nhi_pa  hi_b  cp_en vdd  vdd pmos_lvt l=21n nfin=1
Nhi_pb  hi_b  cp_hi vdd  vdd pmos_lvt l=21n nfin=1
Nhi_na  hi_b  cp_en hi_x vss nmos_lvt l=21n nfin=1
Nhi_nb  hi_x  cp_hi vss  vss nmos_lvt l=21n nfin=1
Nhon_p  hi_on hi_b  vdd  vdd pmos_lvt l=21n nfin=1
Nhon_n  hi_on hi_b  vss  vss nmos_lvt l=21n nfin=1

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* The resistor drops set the mirror drains about 0.1 V from their rail, so the
* cascodes stay saturated with out 0.2 V from a rail. The PMOS drop is smaller
* because the PMOS cascode needs more headroom at ss and 125 C.
Nbp_cn  vcn   vbp   vdd  vdd pmos_lvt l=42n nfin=2
Rcn     vcn   kn    {24k*rscale}
Ncd_n   kn    kn    vss  vss nmos_lvt l=42n nfin=2
Ccn     vcn   vss   {0.1p*cscale}

Nbn_cp  vcp   vbn   vss  vss nmos_lvt l=42n nfin=2
Rcp     kp    vcp   {6k*rscale}
Ncd_p   kp    kp    vdd  vdd pmos_lvt l=42n nfin=2
Ccp     vcp   vdd   {0.1p*cscale}

* cascode gate switches
Ngnb_tn gn_base cp_en vcn  vss nmos_lvt l=21n nfin=1
Ngnb_tp gn_base en_b  vcn  vdd pmos_lvt l=21n nfin=1
Ngnb_off gn_base en_b vss  vss nmos_lvt l=21n nfin=1
Ngnh_tn gn_hi hi_on   vcn  vss nmos_lvt l=21n nfin=1
Ngnh_tp gn_hi hi_b    vcn  vdd pmos_lvt l=21n nfin=1
Ngnh_off gn_hi hi_b   vss  vss nmos_lvt l=21n nfin=1

Ngpb_tn gp_base cp_en vcp  vss nmos_lvt l=21n nfin=1
Ngpb_tp gp_base en_b  vcp  vdd pmos_lvt l=21n nfin=1
Ngpb_off gp_base cp_en vdd vdd pmos_lvt l=21n nfin=1
Ngph_tn gp_hi hi_on   vcp  vss nmos_lvt l=21n nfin=1
Ngph_tp gp_hi hi_b    vcp  vdd pmos_lvt l=21n nfin=1
Ngph_off gp_hi hi_on  vdd  vdd pmos_lvt l=21n nfin=1

* -----------------------------------------------------------------------------
* Local references
* -----------------------------------------------------------------------------
* Each output mirror is re-referenced to a cascoded diode whose lower device
* sits at the same low drain voltage as the output devices. The mirror ratio
* then holds with only about 0.1 V across the mirror, which leaves room for the
* cascode and the switch with out 0.2 V from either rail.
Nru_n   gup   vbn     vss  vss nmos_lvt l=42n nfin=2
Nru_m   rxp   gup     vdd  vdd pmos_lvt l=42n nfin=2
Nru_c   gup   vcp     rxp  vdd pmos_lvt l=42n nfin=8

Nrd_p   gdn   vbp     vdd  vdd pmos_lvt l=42n nfin=2
Nrd_m   rxn   gdn     vss  vss nmos_lvt l=42n nfin=2
Nrd_c   gdn   vcn     rxn  vss nmos_lvt l=42n nfin=4

* -----------------------------------------------------------------------------
* Up source
* -----------------------------------------------------------------------------
* 2 units for 5 uA, 7 more for 22.5 uA with cp_hi, cascodes at half density
Nmp_b   xp_b  gup     vdd  vdd pmos_lvt l=42n nfin=4
Nmp_h   xp_h  gup     vdd  vdd pmos_lvt l=42n nfin=14
Ncp_b   su    gp_base xp_b vdd pmos_lvt l=42n nfin=16
Ncp_h   su    gp_hi   xp_h vdd pmos_lvt l=42n nfin=56

* steering, 20 fins for a 15 mV drop at 22.5 uA and ss
Nsu_o   out   up_b    su   vdd pmos_slvt l=21n nfin=20
Nsu_d   dum   up      su   vdd pmos_slvt l=21n nfin=20

* -----------------------------------------------------------------------------
* Down sink
* -----------------------------------------------------------------------------
Nmn_b   xn_b  gdn     vss  vss nmos_lvt l=42n nfin=4
Nmn_h   xn_h  gdn     vss  vss nmos_lvt l=42n nfin=14
Ncn_b   sd    gn_base xn_b vss nmos_lvt l=42n nfin=8
Ncn_h   sd    gn_hi   xn_h vss nmos_lvt l=42n nfin=28

Nsd_o   out   dn      sd   vss nmos_slvt l=21n nfin=20
Nsd_d   dum   dn_b    sd   vss nmos_slvt l=21n nfin=20

* -----------------------------------------------------------------------------
* Dummy buffer
* -----------------------------------------------------------------------------
* Two five-transistor stages in parallel give a rail-to-rail input, so dum
* follows out over the whole control range.
* 15 uA tails, enough to absorb the steered current
Ntn     tn    vbn     vss  vss nmos_lvt l=42n nfin=12
Nin_a   la    out     tn   vss nmos_slvt l=21n nfin=8
Nin_b   dum   dum     tn   vss nmos_slvt l=21n nfin=8
Nld_a   la    la      vdd  vdd pmos_lvt l=42n nfin=8
Nld_b   dum   la      vdd  vdd pmos_lvt l=42n nfin=8

Ntp     tp    vbp     vdd  vdd pmos_lvt l=42n nfin=12
Nip_a   lb    out     tp   vdd pmos_slvt l=21n nfin=12
Nip_b   dum   dum     tp   vdd pmos_slvt l=21n nfin=12
Nlb_a   lb    lb      vss  vss nmos_lvt l=42n nfin=8
Nlb_b   dum   lb      vss  vss nmos_lvt l=42n nfin=8

* holds dum within a few mV over a 50 ps pulse of 22.5 uA
Cdum    dum   vss     {0.2p*cscale}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_en_b    en_b    vss {0.15f*wire*cscale}
Cw_hi_b    hi_b    vss {0.15f*wire*cscale}
Cw_hi_x    hi_x    vss {0.15f*wire*cscale}
Cw_hi_on   hi_on   vss {0.15f*wire*cscale}
Cw_vcn     vcn     vss {0.15f*wire*cscale}
Cw_kn      kn      vss {0.15f*wire*cscale}
Cw_vcp     vcp     vss {0.15f*wire*cscale}
Cw_kp      kp      vss {0.15f*wire*cscale}
Cw_gn_base gn_base vss {0.15f*wire*cscale}
Cw_gn_hi   gn_hi   vss {0.15f*wire*cscale}
Cw_gp_base gp_base vss {0.15f*wire*cscale}
Cw_gp_hi   gp_hi   vss {0.15f*wire*cscale}
Cw_gup     gup     vss {0.15f*wire*cscale}
Cw_rxp     rxp     vss {0.15f*wire*cscale}
Cw_gdn     gdn     vss {0.15f*wire*cscale}
Cw_rxn     rxn     vss {0.15f*wire*cscale}
Cw_xp_b    xp_b    vss {0.15f*wire*cscale}
Cw_xp_h    xp_h    vss {0.15f*wire*cscale}
Cw_su      su      vss {0.15f*wire*cscale}
Cw_xn_b    xn_b    vss {0.15f*wire*cscale}
Cw_xn_h    xn_h    vss {0.15f*wire*cscale}
Cw_sd      sd      vss {0.15f*wire*cscale}
Cw_dum     dum     vss {0.15f*wire*cscale}
Cw_tn      tn      vss {0.15f*wire*cscale}
Cw_la      la      vss {0.15f*wire*cscale}
Cw_tp      tp      vss {0.15f*wire*cscale}
Cw_lb      lb      vss {0.15f*wire*cscale}
Cw_out     out     vss {0.15f*wire*cscale}
.ends
