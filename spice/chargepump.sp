* =============================================================================
* chargepump.sp            cascoded current-steering charge pump with replica
* =============================================================================
.subckt chargepump up up_b dn dn_b cp_en cp_hi out vdd vss

* -----------------------------------------------------------------------------
* Mode logic
* -----------------------------------------------------------------------------
* hi_on = cp_en and cp_hi selects LOCKED, lo_on = cp_en and not cp_hi TRACK
Nen_p   en_b  cp_en vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nen_n   en_b  cp_en vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_pa  hi_b  cp_en vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_pb  hi_b  cp_hi vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_na  hi_b  cp_en hi_x vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhi_nb  hi_x  cp_hi vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhon_p  hi_on hi_b  vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nhon_n  hi_on hi_b  vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nlo_pa  lo_x  en_b  vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nlo_pb  lo_on cp_hi lo_x vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nlo_na  lo_on en_b  vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nlo_nb  lo_on cp_hi vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nlon_p  lo_b  lo_on vdd  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nlon_n  lo_b  lo_on vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Unit current
* -----------------------------------------------------------------------------
* The unit is set by vdd - Vsg across a resistor, so Icp x R of the filter
* holds within 8 % over tt, ss and ff, where the bias block's NMOS reference
* spread 2.1 to 1. Supply and temperature still move it by -17 % at ss and
* -40 C and +25 % at ff and 125 C. The diode is at the same density as the
* mirrors (lvt, l = 42n, about 0.4 uA a fin), so lbp drives them directly.
* Four units flow in the diode, so every 2-fin PMOS on lbp carries one unit
* (about 0.8 uA at tt).
* The bias nodes carry 5 fF each. A unit of 0.8 uA took 30 to 40 ns to charge
* the 0.1 pF that they had, and the pump came up 70 ns after the supply, its
* replica loop railed on the way; with 5 fF it settles within 8 ns at tt.
Nrf_d   lbp   lbp   vdd  vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Rref    lbp   vss   {148k*rscale}
Cref    lbp   vdd   {5f*cscale}

* NMOS copy of the unit
Nrf_m   lbn   lbp   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrf_n   lbn   lbn   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Crfn    lbn   vss   {5f*cscale}

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* The resistor drops set the mirror drains about 0.1 V from their rail, so the
* cascodes stay saturated with out 0.2 V from a rail. The PMOS drop is smaller
* because the PMOS cascode needs more headroom at ss and 125 C. The unit and
* the resistors both follow rscale, so the drops hold over corners.
Nbp_cn  vcn   lbp   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Rcn     vcn   kn    {72k*rscale}
Ncd_n   kn    kn    vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ccn     vcn   vss   {5f*cscale}

Nbn_cp  vcp   lbn   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Rcp     kp    vcp   {18k*rscale}
Ncd_p   kp    kp    vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ccp     vcp   vdd   {5f*cscale}

* cascode gate switches
Ngnl_tn gn_lo lo_on vcn  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnl_tp gn_lo lo_b  vcn  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnl_off gn_lo lo_b vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnh_tn gn_hi hi_on vcn  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnh_tp gn_hi hi_b  vcn  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngnh_off gn_hi hi_b vss  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

Ngpl_tn gp_lo lo_on vcp  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngpl_tp gp_lo lo_b  vcp  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngpl_off gp_lo lo_on vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngph_tn gp_hi hi_on vcp  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngph_tp gp_hi hi_b  vcp  vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ngph_off gp_hi hi_on vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Local references
* -----------------------------------------------------------------------------
* Each output mirror is re-referenced to a cascoded diode whose lower device
* sits at the same low drain voltage as the output devices. Both diodes carry
* one bias unit on 2 fins, so every ratio below is fins / 2.
Nru_n   gup   lbn   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nru_m   rxp   gup   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nru_c   gup   vcp   rxp  vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

Nrd_p   gdn   lbp   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrd_m   rxn   gdn   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrd_c   gdn   vcn   rxn  vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* -----------------------------------------------------------------------------
* Mode ratios
* -----------------------------------------------------------------------------
* TRACK  ratio 2 (4 fins):  1.6 uA at tt
* LOCKED ratio 6 (12 fins): 4.9 uA at tt
* The LOCKED ratio sets the LOCKED crossing of the tracking loop. The PFD sees
* the ring's phase before the realignment pulse, where the loop gain is
* 1 / (1 - beta) times that on the phase after it, so 12 fins replace the 16
* that were sized on the phase after the pulse.
* Each ratio sits on one up and one down device, which must change together.
Nmp_l   xp_l  gup   vdd  vdd pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nmn_l   xn_l  gdn   vss  vss nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nmp_h   xp_h  gup   vdd  vdd pmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nmn_h   xn_h  gdn   vss  vss nmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u

* cascodes at a quarter (PMOS) and half (NMOS) of the mirror density
Ncp_l   su    gp_lo xp_l vdd pmos_lvt l=42n nfin=16 asej=0.011664p adej=0.011664p psej=0.864u pdej=0.864u
Ncp_h   su    gp_hi xp_h vdd pmos_lvt l=42n nfin=48 asej=0.034992p adej=0.034992p psej=2.592u pdej=2.592u
Ncn_l   sd    gn_lo xn_l vss nmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ncn_h   sd    gn_hi xn_h vss nmos_lvt l=42n nfin=24 asej=0.017496p adej=0.017496p psej=1.296u pdej=1.296u

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* Each switch is weak only at the end of the range where its side has 0.5 V
* of headroom, and more fins add charge on su and sd. The NMOS pair has 3 fins
* against 8 on the PMOS pair, which cut the TRACK reset charge from 20 aC to
* 10 aC at tt with LOCKED unchanged at 12 aC.
Nsu_o   out   up_b  su   vdd pmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nsu_d   dum   up    su   vdd pmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nsd_o   out   dn    sd   vss nmos_slvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nsd_d   dum   dn_b  sd   vss nmos_slvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u

* gate-kick dummies, drain and source tied
* The 8-fin PMOS switch's gate falls on out as the 3-fin NMOS switch's
* rises, and out, on 20 fF of C2, dipped 1.8 mV at ff through the pulse, so
* su and sd gave out (su + sd) x 1.8 mV (+13.9 aC at ff, +8.5 at tt). 5 fins
* on dn make up the difference, and the same on dn_b for dum, so that each
* of up, up_b, dn and dn_b drives 8 fins.
Ncd_o   out   dn    out  vss nmos_slvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
Ncd_d   dum   dn_b  dum  vss nmos_slvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u

* -----------------------------------------------------------------------------
* Replica
* -----------------------------------------------------------------------------
* A quarter-size copy of both halves, mode branches and off-state leakage
* included, with its switches held on. Its node rep is held at out by
* trimming both references, so up and down match at every output voltage.
* The PMOS pair trims gdn at low out, the NMOS pair gup at high out, and rep
* carries the one dominant pole of the loop.
Nmp_rl  xp_rl gup   vdd  vdd pmos_lvt l=42n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nmp_rh  xp_rh gup   vdd  vdd pmos_lvt l=42n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Ncp_rl  sr    gp_lo xp_rl vdd pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ncp_rh  sr    gp_hi xp_rh vdd pmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nsr_p   rep   vss   sr   vdd pmos_slvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nsr_n   rep   vdd   sdr  vss nmos_slvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ncn_rl  sdr   gn_lo xn_rl vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ncn_rh  sdr   gn_hi xn_rh vss nmos_lvt l=42n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Nmn_rl  xn_rl gdn   vss  vss nmos_lvt l=42n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nmn_rh  xn_rh gdn   vss  vss nmos_lvt l=42n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Crep    rep   vss   {50f*cscale}

* rep floats with the pump disabled, when every cascode is off, and the
* operating point then failed at ss and -40 C, so it is tied to dum there.
Nrep_t  rep   en_b  dum  vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* PMOS pair into gdn, one bias unit of tail
Ntr_p   trp   lbp   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nqp_o   gdn   out   trp  vdd pmos_slvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nqp_r   kqp   rep   trp  vdd pmos_slvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nkp_d   kqp   kqp   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nkp_m   gdn   kqp   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* NMOS pair into gup, one bias unit of tail
Ntr_n   trn   lbn   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nqn_o   gup   out   trn  vss nmos_slvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nqn_r   kqn   rep   trn  vss nmos_slvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nkn_d   kqn   kqn   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nkn_m   gup   kqn   vdd  vdd pmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* -----------------------------------------------------------------------------
* Dummy buffer
* -----------------------------------------------------------------------------
* Two five-transistor stages in parallel give a rail-to-rail input, so dum
* follows out over the whole control range. Each pulse moves su and sd, about
* 5 fF together, by out - dum, so the offset sets part of the reset charge. Wide
* slvt loads put la near vdd - 0.2 V and lb near 0.2 V, where each stage
* takes over, and with l = 84n they bring the offset from 6 mV to 2 mV at tt.
* 7 uA tails at tt, above the 4.9 uA LOCKED current, so either stage can
* absorb the steered current
Ntn     tn    lbn     vss  vss nmos_lvt l=84n nfin=36 asej=0.026244p adej=0.026244p psej=1.944u pdej=1.944u
Nin_a   la    out     tn   vss nmos_slvt l=84n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nin_b   dum   dum     tn   vss nmos_slvt l=84n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nld_a   la    la      vdd  vdd pmos_slvt l=84n nfin=32 asej=0.023328p adej=0.023328p psej=1.728u pdej=1.728u
Nld_b   dum   la      vdd  vdd pmos_slvt l=84n nfin=32 asej=0.023328p adej=0.023328p psej=1.728u pdej=1.728u

Ntp     tp    lbp     vdd  vdd pmos_lvt l=84n nfin=36 asej=0.026244p adej=0.026244p psej=1.944u pdej=1.944u
Nip_a   lb    out     tp   vdd pmos_slvt l=84n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nip_b   dum   dum     tp   vdd pmos_slvt l=84n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nlb_a   lb    lb      vss  vss nmos_slvt l=84n nfin=32 asej=0.023328p adej=0.023328p psej=1.728u pdej=1.728u
Nlb_b   dum   lb      vss  vss nmos_slvt l=84n nfin=32 asej=0.023328p adej=0.023328p psej=1.728u pdej=1.728u

* holds dum through a pulse, when both currents leave it; 50 fF lets the
* 7 uA tails bring dum to out within a few ns of power-up (0.2 pF took 20 ns)
Cdum    dum   vss     {50f*cscale}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_en_b  en_b  vss {0.15f*wire*cscale}
Cw_hi_b  hi_b  vss {0.15f*wire*cscale}
Cw_hi_x  hi_x  vss {0.15f*wire*cscale}
Cw_hi_on hi_on vss {0.15f*wire*cscale}
Cw_lo_x  lo_x  vss {0.15f*wire*cscale}
Cw_lo_on lo_on vss {0.15f*wire*cscale}
Cw_lo_b  lo_b  vss {0.15f*wire*cscale}
Cw_lbp   lbp   vss {0.15f*wire*cscale}
Cw_lbn   lbn   vss {0.15f*wire*cscale}
Cw_vcn   vcn   vss {0.15f*wire*cscale}
Cw_kn    kn    vss {0.15f*wire*cscale}
Cw_vcp   vcp   vss {0.15f*wire*cscale}
Cw_kp    kp    vss {0.15f*wire*cscale}
Cw_gn_lo gn_lo vss {0.15f*wire*cscale}
Cw_gn_hi gn_hi vss {0.15f*wire*cscale}
Cw_gp_lo gp_lo vss {0.15f*wire*cscale}
Cw_gp_hi gp_hi vss {0.15f*wire*cscale}
Cw_gup   gup   vss {0.15f*wire*cscale}
Cw_rxp   rxp   vss {0.15f*wire*cscale}
Cw_gdn   gdn   vss {0.15f*wire*cscale}
Cw_rxn   rxn   vss {0.15f*wire*cscale}
Cw_xp_l  xp_l  vss {0.15f*wire*cscale}
Cw_xn_l  xn_l  vss {0.15f*wire*cscale}
Cw_xp_h  xp_h  vss {0.15f*wire*cscale}
Cw_xn_h  xn_h  vss {0.15f*wire*cscale}
Cw_su    su    vss {0.15f*wire*cscale}
Cw_sd    sd    vss {0.15f*wire*cscale}
Cw_dum   dum   vss {0.15f*wire*cscale}
Cw_xp_rl xp_rl vss {0.15f*wire*cscale}
Cw_xp_rh xp_rh vss {0.15f*wire*cscale}
Cw_sr    sr    vss {0.15f*wire*cscale}
Cw_rep   rep   vss {0.15f*wire*cscale}
Cw_sdr   sdr   vss {0.15f*wire*cscale}
Cw_xn_rl xn_rl vss {0.15f*wire*cscale}
Cw_xn_rh xn_rh vss {0.15f*wire*cscale}
Cw_trp   trp   vss {0.15f*wire*cscale}
Cw_kqp   kqp   vss {0.15f*wire*cscale}
Cw_trn   trn   vss {0.15f*wire*cscale}
Cw_kqn   kqn   vss {0.15f*wire*cscale}
Cw_tn    tn    vss {0.15f*wire*cscale}
Cw_la    la    vss {0.15f*wire*cscale}
Cw_tp    tp    vss {0.15f*wire*cscale}
Cw_lb    lb    vss {0.15f*wire*cscale}
Cw_out   out   vss {0.15f*wire*cscale}
.ends
