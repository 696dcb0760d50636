model bench charge-pump charge against the PFD's excess width
* =============================================================================
* model_pump_charge.sp     LOCKED pump charge of one PFD pulse pair
* =============================================================================
* tt default: the locked control voltage of band 11 at N = 12
.param vctrl    = 0.34725
.param up_extra = 10p
.param dn_extra = 0
.param t_pulse  = 1n
.param width    = 30p
.param edge     = 15p
* 0.2 ps steps moved the charge share by 0.2 % at tt, at four times the CPU
.param tstep    = 0.5p
.param tstop    = 1.4n

.options method=trap rshunt=1e12

vsup    vdd  0    {vdd}

* -----------------------------------------------------------------------------
* Bias block at the locked control voltage
* -----------------------------------------------------------------------------
vring   ring_s 0  {vdd}
Rring   ring_s ring_en 1k
vvc     vc_s 0    {vctrl}
Rvc     vc_s vctrl 1k
Xbias   vctrl ring_en vtop vrep vdd 0 bias

* -----------------------------------------------------------------------------
* PFD-like drivers
* -----------------------------------------------------------------------------
* Each source feeds a kit inverter that stands in for the PFD flop output
* (up_q, dn_q). The output stage is a copy of the PFD's: two inverters for
* up and dn, a pass gate and one inverter for up_b and dn_b.
vuq     uq_s 0    pulse({vdd} 0 {t_pulse-up_extra} {edge} {edge} {width+up_extra} 1)
Ruq     uq_s uq_in 1k
Nuq_p   up_q  uq_in vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nuq_n   up_q  uq_in 0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nu1_p   up_m  up_q  vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nu1_n   up_m  up_q  0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nu2_p   up    up_m  vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nu2_n   up    up_m  0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nut_n   up_t  vdd   up_q 0   nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nut_p   up_t  0     up_q vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nu3_p   up_b  up_t  vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nu3_n   up_b  up_t  0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

vdq     dq_s 0    pulse({vdd} 0 {t_pulse-dn_extra} {edge} {edge} {width+dn_extra} 1)
Rdq     dq_s dq_in 1k
Ndq_p   dn_q  dq_in vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndq_n   dn_q  dq_in 0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nd1_p   dn_m  dn_q  vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nd1_n   dn_m  dn_q  0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nd2_p   dn    dn_m  vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nd2_n   dn    dn_m  0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ndt_n   dn_t  vdd   dn_q 0   nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Ndt_p   dn_t  0     dn_q vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nd3_p   dn_b  dn_t  vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nd3_n   dn_b  dn_t  0   0   nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

Cw_up_q  up_q  0 {0.15f*wire*cscale}
Cw_up_m  up_m  0 {0.15f*wire*cscale}
Cw_up_t  up_t  0 {0.15f*wire*cscale}
Cw_up    up    0 {0.15f*wire*cscale}
Cw_up_b  up_b  0 {0.15f*wire*cscale}
Cw_dn_q  dn_q  0 {0.15f*wire*cscale}
Cw_dn_m  dn_m  0 {0.15f*wire*cscale}
Cw_dn_t  dn_t  0 {0.15f*wire*cscale}
Cw_dn    dn    0 {0.15f*wire*cscale}
Cw_dn_b  dn_b  0 {0.15f*wire*cscale}

* -----------------------------------------------------------------------------
* LOCKED pump into a held output
* -----------------------------------------------------------------------------
* The pulses start from the operating point, as in lock between edges, and
* end together as the PFD's reset ends them. The output is held at vctrl
* through 1 ohm, which gives the pump current as i(vout).
ven     en_s 0    {vdd}
Ren     en_s en   1k
vhi     hi_s 0    {vdd}
Rhi     hi_s hi   1k
vout    out_s 0   {vctrl}
Rout    out_s out 1

Xcp     up up_b dn dn_b en hi out vdd 0 chargepump

.tran {tstep} {tstop} 0 {tstep}
.end
