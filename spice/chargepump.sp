* =============================================================================
* chargepump.sp            cascoded current-steering charge pump with dummy buffer
* =============================================================================
.subckt chargepump up up_b dn dn_b cp_en cp_hi vbp vbn out vdd vss

* -----------------------------------------------------------------------------
* Mode logic
* -----------------------------------------------------------------------------
Nen_p   en_b  cp_en vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nen_n   en_b  cp_en vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_pa  hi_b  cp_en vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_pb  hi_b  cp_hi vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_na  hi_b  cp_en hi_x vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_nb  hi_x  cp_hi vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhon_p  hi_on hi_b  vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhon_n  hi_on hi_b  vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* The resistor drops set the mirror drains about 0.1 V from their rail, so the
* cascodes stay saturated with out 0.2 V from a rail. The PMOS drop is smaller
* because the PMOS cascode needs more headroom at ss and 125 C.
Nbp_cn  vcn   vbp   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Rcn     vcn   kn    {24k*rscale}
Ncd_n   kn    kn    vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ccn     vcn   vss   {0.1p*cscale}

Nbn_cp  vcp   vbn   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Rcp     kp    vcp   {6k*rscale}
Ncd_p   kp    kp    vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ccp     vcp   vdd   {0.1p*cscale}

* cascode gate switches
Ngnb_tn gn_base cp_en vcn  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnb_tp gn_base en_b  vcn  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnb_off gn_base en_b vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnh_tn gn_hi hi_on   vcn  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnh_tp gn_hi hi_b    vcn  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnh_off gn_hi hi_b   vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

Ngpb_tn gp_base cp_en vcp  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngpb_tp gp_base en_b  vcp  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngpb_off gp_base cp_en vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngph_tn gp_hi hi_on   vcp  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngph_tp gp_hi hi_b    vcp  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngph_off gp_hi hi_on  vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Local references
* -----------------------------------------------------------------------------
* Each output mirror is re-referenced to a cascoded diode whose lower device
* sits at the same low drain voltage as the output devices. The mirror ratio
* then holds with only about 0.1 V across the mirror, which leaves room for the
* cascode and the switch with out 0.2 V from either rail.
Nru_n   gup   vbn     vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nru_m   rxp   gup     vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nru_c   gup   vcp     rxp  vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

Nrd_p   gdn   vbp     vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrd_m   rxn   gdn     vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrd_c   gdn   vcn     rxn  vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* -----------------------------------------------------------------------------
* Up source
* -----------------------------------------------------------------------------
* 2 units for 5 uA, 7 more for 22.5 uA with cp_hi, cascodes at half density
Nmp_b   xp_b  gup     vdd  vdd pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nmp_h   xp_h  gup     vdd  vdd pmos_lvt l=42n nfin=14 asej=0.01021p adej=0.01021p psej=0.756u pdej=0.756u
Ncp_b   su    gp_base xp_b vdd pmos_lvt l=42n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Ncp_h   su    gp_hi   xp_h vdd pmos_lvt l=42n nfin=56 asej=0.04082p adej=0.04082p psej=3.024u pdej=3.024u

* steering, 20 fins for a 15 mV drop at 22.5 uA and ss
Nsu_o   out   up_b    su   vdd pmos_slvt l=21n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nsu_d   dum   up      su   vdd pmos_slvt l=21n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u

* -----------------------------------------------------------------------------
* Down sink
* -----------------------------------------------------------------------------
Nmn_b   xn_b  gdn     vss  vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nmn_h   xn_h  gdn     vss  vss nmos_lvt l=42n nfin=14 asej=0.01021p adej=0.01021p psej=0.756u pdej=0.756u
Ncn_b   sd    gn_base xn_b vss nmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ncn_h   sd    gn_hi   xn_h vss nmos_lvt l=42n nfin=28 asej=0.02041p adej=0.02041p psej=1.512u pdej=1.512u

Nsd_o   out   dn      sd   vss nmos_slvt l=21n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nsd_d   dum   dn_b    sd   vss nmos_slvt l=21n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u

* -----------------------------------------------------------------------------
* Dummy buffer
* -----------------------------------------------------------------------------
* Two five-transistor stages in parallel give a rail-to-rail input, so dum
* follows out over the whole control range.
* 15 uA tails, enough to absorb the steered current
Ntn     tn    vbn     vss  vss nmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nin_a   la    out     tn   vss nmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nin_b   dum   dum     tn   vss nmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nld_a   la    la      vdd  vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nld_b   dum   la      vdd  vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

Ntp     tp    vbp     vdd  vdd pmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nip_a   lb    out     tp   vdd pmos_slvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nip_b   dum   dum     tp   vdd pmos_slvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nlb_a   lb    lb      vss  vss nmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nlb_b   dum   lb      vss  vss nmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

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
