* =============================================================================
* pulsegen.sp              injection pulse and ring-like replica edge
* =============================================================================
.subckt pulsegen ref inj_en pw0 pw1 vtop inj rep repb vdd vss

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* 2 fins: about 0.3 fF on refbuf, drives three 1-fin stages
Npin  refb  ref    vdd  vdd  pmos_lvt l=21n nfin=2
Nnin  refb  ref    vss  vss  nmos_lvt l=21n nfin=2

* width select complements, 1 fin: static
Npw0  pw0b  pw0    vdd  vdd  pmos_lvt l=21n nfin=1
Nnw0  pw0b  pw0    vss  vss  nmos_lvt l=21n nfin=1
Npw1  pw1b  pw1    vdd  vdd  pmos_lvt l=21n nfin=1
Nnw1  pw1b  pw1    vss  vss  nmos_lvt l=21n nfin=1

* -----------------------------------------------------------------------------
* Pulse path
* -----------------------------------------------------------------------------
* This delay places the replica crossing where a pulse does no work on the
* ring, about 15 ps after the pulse centre at tt, because a pulse centred on
* the ring's crossing still retards it (realignment transfer bench).
* 1 fin at l=42n: about 7 ps a stage at the least power
Npa1  al1   refb   vdd  vdd  pmos_lvt l=21n nfin=1
Nna1  al1   refb   vss  vss  nmos_lvt l=21n nfin=1
Npa2  al2   al1    vdd  vdd  pmos_lvt l=42n nfin=1
Nna2  al2   al1    vss  vss  nmos_lvt l=42n nfin=1
* 2 fins: drives the gate and the delay line
Npa5  ra    al2    vdd  vdd  pmos_lvt l=21n nfin=2
Nna5  ra    al2    vss  vss  nmos_lvt l=21n nfin=2

* delay line
* dl2 and dl4 rise on the leading edge through 1-fin l=42n pull-ups, the
* same stage as the replica, so the width steps track between the two paths.
Npd1  dl1   ra     vdd  vdd  pmos_lvt l=21n nfin=1
Nnd1  dl1   ra     vss  vss  nmos_lvt l=21n nfin=1
Npd2  dl2   dl1    vdd  vdd  pmos_lvt l=42n nfin=1
Nnd2  dl2   dl1    vss  vss  nmos_lvt l=42n nfin=1
Npd3  dl3   dl2    vdd  vdd  pmos_lvt l=21n nfin=1
Nnd3  dl3   dl2    vss  vss  nmos_lvt l=21n nfin=1
Npd4  dl4   dl3    vdd  vdd  pmos_lvt l=42n nfin=1
Nnd4  dl4   dl3    vss  vss  nmos_lvt l=42n nfin=1
* 2-fin pull-down: trims the pw = 00 width to 35 ps
Npd5  dlb   dl4    vdd  vdd  pmos_lvt l=21n nfin=1
Nnd5  dlb   dl4    vss  vss  nmos_lvt l=21n nfin=2

* width loads on dl2
* Every load node is pulled to vss while deselected so it never floats.
* 0.045 fF behind a 1-fin gate: 5 ps a node, 2 fins and 0.24 fF: 10 ps
Ntn02 dl2   pw0    c02  vss  nmos_lvt l=21n nfin=1
Ntp02 dl2   pw0b   c02  vdd  pmos_lvt l=21n nfin=1
Nk02  c02   pw0b   vss  vss  nmos_lvt l=21n nfin=1
Cl02  c02   vss    {0.045f*cscale}
Ntn12 dl2   pw1    c12  vss  nmos_lvt l=21n nfin=2
Ntp12 dl2   pw1b   c12  vdd  pmos_lvt l=21n nfin=2
Nk12  c12   pw1b   vss  vss  nmos_lvt l=21n nfin=1
Cl12  c12   vss    {0.24f*cscale}

* width loads on dl4
Ntn04 dl4   pw0    c04  vss  nmos_lvt l=21n nfin=1
Ntp04 dl4   pw0b   c04  vdd  pmos_lvt l=21n nfin=1
Nk04  c04   pw0b   vss  vss  nmos_lvt l=21n nfin=1
Cl04  c04   vss    {0.045f*cscale}
Ntn14 dl4   pw1    c14  vss  nmos_lvt l=21n nfin=2
Ntp14 dl4   pw1b   c14  vdd  pmos_lvt l=21n nfin=2
Nk14  c14   pw1b   vss  vss  nmos_lvt l=21n nfin=1
Cl14  c14   vss    {0.24f*cscale}

* NAND3 of ra, dlb and inj_en
* 3-fin series pull-down: injb falls in about 5 ps
Npg1  injb  ra     vdd  vdd  pmos_lvt l=21n nfin=2
Npg2  injb  dlb    vdd  vdd  pmos_lvt l=21n nfin=2
Npg3  injb  inj_en vdd  vdd  pmos_lvt l=21n nfin=1
Nng1  injb  ra     ng1  vss  nmos_lvt l=21n nfin=3
Nng2  ng1   dlb    ng2  vss  nmos_lvt l=21n nfin=3
Nng3  ng2   inj_en vss  vss  nmos_lvt l=21n nfin=3

* switch driver
* 4 and 3 fins: 6 ps edges into the 12-fin realign switch gate
Npdr  inj   injb   vdd  vdd  pmos_lvt l=21n nfin=4
Nndr  inj   injb   vss  vss  nmos_lvt l=21n nfin=3

* -----------------------------------------------------------------------------
* Replica edge path
* -----------------------------------------------------------------------------
* half delay-line stage
* One copy of the loaded stage gives half the width step, which keeps the
* crossing on the pulse centre at every pw.
Npr1  rp1   refb   vdd  vdd  pmos_lvt l=42n nfin=1
Nnr1  rp1   refb   vss  vss  nmos_lvt l=42n nfin=1
Ntn0r rp1   pw0    c0r  vss  nmos_lvt l=21n nfin=1
Ntp0r rp1   pw0b   c0r  vdd  pmos_lvt l=21n nfin=1
Nk0r  c0r   pw0b   vss  vss  nmos_lvt l=21n nfin=1
Cl0r  c0r   vss    {0.045f*cscale}
Ntn1r rp1   pw1    c1r  vss  nmos_lvt l=21n nfin=2
Ntp1r rp1   pw1b   c1r  vdd  pmos_lvt l=21n nfin=2
Nk1r  c1r   pw1b   vss  vss  nmos_lvt l=21n nfin=1
Cl1r  c1r   vss    {0.24f*cscale}
Npr2  rp2   rp1    vdd  vdd  pmos_lvt l=21n nfin=1
Nnr2  rp2   rp1    vss  vss  nmos_lvt l=21n nfin=1

* complementary split
* The always-on pass gate stands in for the second inverter's delay, so
* grep and grepb switch together.
Nps1  split rp2    vdd  vdd  pmos_lvt l=21n nfin=2
Nns1  split rp2    vss  vss  nmos_lvt l=21n nfin=2
Nps2  grep  split  vdd  vdd  pmos_lvt l=21n nfin=2
Nns2  grep  split  vss  vss  nmos_lvt l=21n nfin=2
Ntgn  split vdd    grepb vss nmos_lvt l=21n nfin=2
Ntgp  split vss    grepb vdd pmos_lvt l=21n nfin=2

* ring-like output stages on vtop
* The stages draw their charge from the ring's own supply, so each edge dips
* vtop and slows the ring. They are kept small: 4-fin pull-up into 3 fF plus
* the crossing stage's input gives the ring's 6 to 7 mV/ps with a quarter of
* the charge of a node-sized load.
Nprep rep   grep   vtop vdd  pmos_lvt l=21n nfin=4
Nnrep rep   grep   vss  vss  nmos_lvt l=21n nfin=1
Npreb repb  grepb  vtop vdd  pmos_lvt l=21n nfin=4
Nnreb repb  grepb  vss  vss  nmos_lvt l=21n nfin=1
Crep  rep   vss    {3f*cscale}
Creb  repb  vss    {3f*cscale}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_refb  refb  vss {0.15f*wire*cscale}
Cw_pw0b  pw0b  vss {0.15f*wire*cscale}
Cw_pw1b  pw1b  vss {0.15f*wire*cscale}
Cw_al1   al1   vss {0.15f*wire*cscale}
Cw_al2   al2   vss {0.15f*wire*cscale}
Cw_ra    ra    vss {0.15f*wire*cscale}
Cw_dl1   dl1   vss {0.15f*wire*cscale}
Cw_dl2   dl2   vss {0.15f*wire*cscale}
Cw_dl3   dl3   vss {0.15f*wire*cscale}
Cw_dl4   dl4   vss {0.15f*wire*cscale}
Cw_dlb   dlb   vss {0.15f*wire*cscale}
Cw_c02   c02   vss {0.15f*wire*cscale}
Cw_c12   c12   vss {0.15f*wire*cscale}
Cw_c04   c04   vss {0.15f*wire*cscale}
Cw_c14   c14   vss {0.15f*wire*cscale}
Cw_ng1   ng1   vss {0.15f*wire*cscale}
Cw_ng2   ng2   vss {0.15f*wire*cscale}
Cw_injb  injb  vss {0.15f*wire*cscale}
Cw_inj   inj   vss {0.15f*wire*cscale}
Cw_rp1   rp1   vss {0.15f*wire*cscale}
Cw_c0r   c0r   vss {0.15f*wire*cscale}
Cw_c1r   c1r   vss {0.15f*wire*cscale}
Cw_rp2   rp2   vss {0.15f*wire*cscale}
Cw_split split vss {0.15f*wire*cscale}
Cw_grep  grep  vss {0.15f*wire*cscale}
Cw_grepb grepb vss {0.15f*wire*cscale}
Cw_rep   rep   vss {0.15f*wire*cscale}
Cw_repb  repb  vss {0.15f*wire*cscale}
.ends pulsegen
