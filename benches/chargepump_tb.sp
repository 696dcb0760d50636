* =============================================================================
* chargepump_tb.sp         charge pump with bench bias, drivers and held output
* =============================================================================
.param up_on=0 dn_on=0 up_pulse=0 dn_pulse=0 en_on=1 hi_on=1 vout=0.35
.param t_up=1n t_dn=1n width=20p

vsup    vdd  0    {vdd}

* -----------------------------------------------------------------------------
* Bias diodes
* -----------------------------------------------------------------------------
ibn     vdd  vbn  2.5u
Nref_n  vbn  vbn  0    0   nmos_lvt l=42n nfin=2
ibp     vbp  0    2.5u
Nref_p  vbp  vbp  vdd  vdd pmos_lvt l=42n nfin=2

* -----------------------------------------------------------------------------
* Steering drivers
* -----------------------------------------------------------------------------
* A static level plus an optional pulse, buffered by two kit inverters so
* that up and up_b arrive with real edges and skew.
vsu     su_s 0    pulse({up_on*vdd} {(up_on+up_pulse)*vdd} {t_up} 12p 12p {width} 1)
Rsu     su_s su   1
Nsu1p   up_b su   vdd  vdd pmos_lvt l=21n nfin=4
Nsu1n   up_b su   0    0   nmos_lvt l=21n nfin=4
Nsu2p   up   up_b vdd  vdd pmos_lvt l=21n nfin=4
Nsu2n   up   up_b 0    0   nmos_lvt l=21n nfin=4
vsd     sd_s 0    pulse({dn_on*vdd} {(dn_on+dn_pulse)*vdd} {t_dn} 12p 12p {width} 1)
Rsd     sd_s sd   1
Nsd1p   dn_b sd   vdd  vdd pmos_lvt l=21n nfin=4
Nsd1n   dn_b sd   0    0   nmos_lvt l=21n nfin=4
Nsd2p   dn   dn_b vdd  vdd pmos_lvt l=21n nfin=4
Nsd2n   dn   dn_b 0    0   nmos_lvt l=21n nfin=4

* -----------------------------------------------------------------------------
* Mode inputs and output
* -----------------------------------------------------------------------------
ven     en_s 0    {en_on*vdd}
Ren     en_s en   1k
vhi     hi_s 0    {hi_on*vdd}
Rhi     hi_s hi   1k
vout    out_s 0   {vout}
Rout    out_s out 1

Xcp     up up_b dn dn_b en hi vbp vbn out vdd 0 chargepump
