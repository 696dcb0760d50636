* =============================================================================
* filter.sp                second-order loop filter with preset and lock switch
* =============================================================================
.subckt filter vctrl preset locked vdd vss
.param preset_ratio = 0.5

* -----------------------------------------------------------------------------
* Loop filter
* -----------------------------------------------------------------------------
* The TRACK zero sits near 1.9 MHz, well under the 10 to 13 MHz crossing of
* the 1.6 uA pump, and C2 is small enough to keep its pole above 40 MHz.
Rz      vctrl  zero   {160k*rscale}
* C1 places the TRACK zero with Rz and sets the LOCKED crossing with the
* pump's LOCKED ratio. With the 12-fin ratio 0.50 pF left the crossing at
* 3.64 MHz at tt, 1 % inside its window, because the PFD's slope there is
* 0.87, and 0.45 pF lifts it by about a tenth.
C1      zero   vss    {0.45p*cscale}
C2      vctrl  vss    {0.025p*cscale}

* R/10 in parallel gives R/11 when locked, 8-fin slvt switch about 1 kohm at ss
Rlk     lk     zero   {16k*rscale}
Nlk_n   vctrl  locked   lk  vss nmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nlk_p   vctrl  locked_b lk  vdd pmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* -----------------------------------------------------------------------------
* Control inverters
* -----------------------------------------------------------------------------
Nli_p   locked_b locked vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nli_n   locked_b locked vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Npi_p   preset_b preset vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Npi_n   preset_b preset vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Preset tap
* -----------------------------------------------------------------------------
* The string stays on in every mode and draws vdd / 300 kohm (2.3 uA at tt).
Rtop    vdd    tap    {300k*(1-preset_ratio)*rscale}
Rbot    tap    vss    {300k*preset_ratio*rscale}
Ctap    tap    vss    {0.05p*cscale}

* -----------------------------------------------------------------------------
* Preset buffer
* -----------------------------------------------------------------------------
* The tap is 75 kohm, so a follower drives both capacitors. It senses vctrl
* behind its own switch, which keeps the switch resistance inside the loop.
* about 10 uA reference, 60 uA tail, off when preset is low
Nbs     bref   preset_b vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Rbs     bref   bdio   {40k*rscale}
Nbd     bdio   bdio   vss  vss nmos_lvt l=42n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nbt     btail  bdio   vss  vss nmos_lvt l=42n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Nb_in   bla    tap    btail vss nmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nb_fb   bout   vctrl  btail vss nmos_slvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nb_la   bla    bla    vdd  vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nb_lb   bout   bla    vdd  vdd pmos_lvt l=42n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* buffer output switches
Npv_n   bout   preset   vctrl vss nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Npv_p   bout   preset_b vctrl vdd pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Npz_n   bout   preset   zero  vss nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Npz_p   bout   preset_b zero  vdd pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* park the idle output on the tap
* Without it the idle output drifts to vdd and the open switches leak about
* 70 nA into vctrl at ss and 125 C.
Nbh_n   bout   preset_b tap   vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nbh_p   bout   preset   tap   vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_zero     zero     vss {0.15f*wire*cscale}
Cw_lk       lk       vss {0.15f*wire*cscale}
Cw_locked_b locked_b vss {0.15f*wire*cscale}
Cw_preset_b preset_b vss {0.15f*wire*cscale}
Cw_tap      tap      vss {0.15f*wire*cscale}
Cw_bref     bref     vss {0.15f*wire*cscale}
Cw_bdio     bdio     vss {0.15f*wire*cscale}
Cw_btail    btail    vss {0.15f*wire*cscale}
Cw_bla      bla      vss {0.15f*wire*cscale}
Cw_bout     bout     vss {0.15f*wire*cscale}
Cw_vctrl    vctrl    vss {0.15f*wire*cscale}
.ends
