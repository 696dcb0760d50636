* =============================================================================
* pulsegen.sp              injection pulse and ring-like replica edge
* =============================================================================
.subckt pulsegen ref inj_en pw0 pw1 vrep inj rep repb vdd vss

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* 8 fins: drives the two 4-fin stages that start both paths
Npin  refb  ref    vdd  vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nnin  refb  ref    vss  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* width select complements, 1 fin: static
Npw0  pw0b  pw0    vdd  vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nnw0  pw0b  pw0    vss  vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Npw1  pw1b  pw1    vdd  vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nnw1  pw1b  pw1    vss  vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Pulse path
* -----------------------------------------------------------------------------
* This delay places the replica crossing where a pulse does no work on the
* ring, about 8 ps after the pulse centre at tt, because a pulse centred on
* the ring's crossing still retards it (realignment transfer bench).
* Every delay and replica stage has four times the fins of a minimum
* stage with a fixed load in place of the wire it no longer sees (Fixed stage
* loads), so a doubled wire load moves each stage a quarter as far.
* 4 fins, one at l=42n: about 7 ps a stage
Npa1  al1   refb   vdd  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nna1  al1   refb   vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Npa2  al2   al1    vdd  vdd  pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nna2  al2   al1    vss  vss  nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
* 8 fins: drives the gate and the delay line
Npa5  ra    al2    vdd  vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nna5  ra    al2    vss  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* delay line
* dl2 and dl4 rise on the leading edge through 4-fin l=42n pull-ups, the
* same stage as the replica, so the width steps track between the two paths.
Npd1  dl1   ra     vdd  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnd1  dl1   ra     vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Npd2  dl2   dl1    vdd  vdd  pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnd2  dl2   dl1    vss  vss  nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Npd3  dl3   dl2    vdd  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnd3  dl3   dl2    vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Npd4  dl4   dl3    vdd  vdd  pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnd4  dl4   dl3    vss  vss  nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
* 8-fin pull-down: sets the pw = 00 width, 44 ps at tt
Npd5  dlb   dl4    vdd  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnd5  dlb   dl4    vss  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* width loads on dl2
* Every load node is pulled to vss while deselected so it never floats.
* 0.63 fF behind a 4-fin gate: 6 ps a node, 8 fins and 1.41 fF: 11.5 ps at tt
* (four times the first cut's loads with their wire)
Ntn02 dl2   pw0    c02  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ntp02 dl2   pw0b   c02  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nk02  c02   pw0b   vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Cl02  c02   vss    {0.63f*cscale}
Ntn12 dl2   pw1    c12  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ntp12 dl2   pw1b   c12  vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nk12  c12   pw1b   vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Cl12  c12   vss    {1.41f*cscale}

* width loads on dl4
Ntn04 dl4   pw0    c04  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ntp04 dl4   pw0b   c04  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nk04  c04   pw0b   vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Cl04  c04   vss    {0.63f*cscale}
Ntn14 dl4   pw1    c14  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ntp14 dl4   pw1b   c14  vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nk14  c14   pw1b   vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Cl14  c14   vss    {1.41f*cscale}

* NAND3 of ra, dlb and inj_en
* 3-fin series pull-down: injb falls in about 5 ps
Npg1  injb  ra     vdd  vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npg2  injb  dlb    vdd  vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Npg3  injb  inj_en vdd  vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nng1  injb  ra     ng1  vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nng2  ng1   dlb    ng2  vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Nng3  ng2   inj_en vss  vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u

* switch driver
* 4 and 3 fins: 6 ps edges into the ring's realign switch gate
Npdr  inj   injb   vdd  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nndr  inj   injb   vss  vss  nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u

* -----------------------------------------------------------------------------
* Replica edge path
* -----------------------------------------------------------------------------
* half delay-line stage
* One copy of the loaded stage gives half the width step, which keeps the
* crossing on the pulse centre at every pw.
Npr1  rp1   refb   vdd  vdd  pmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnr1  rp1   refb   vss  vss  nmos_lvt l=42n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ntn0r rp1   pw0    c0r  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ntp0r rp1   pw0b   c0r  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nk0r  c0r   pw0b   vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Cl0r  c0r   vss    {0.63f*cscale}
Ntn1r rp1   pw1    c1r  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ntp1r rp1   pw1b   c1r  vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nk1r  c1r   pw1b   vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Cl1r  c1r   vss    {1.41f*cscale}
Npr2  rp2   rp1    vdd  vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnr2  rp2   rp1    vss  vss  nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* complementary split
* The always-on pass gate stands in for the second inverter's delay, so
* grep and grepb switch together.
Nps1  split rp2    vdd  vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nns1  split rp2    vss  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nps2  grep  split  vdd  vdd  pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Nns2  grep  split  vss  vss  nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ntgn  split vdd    grepb vss nmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u
Ntgp  split vss    grepb vdd pmos_lvt l=21n nfin=8 asej=0.005832p adej=0.005832p psej=0.432u pdej=0.432u

* ring-like output stages on vrep
* vrep is vtop filtered in the bias block, so these stages see the ring's
* supply level without kicking it at each reference edge. The load sets
* where the PFD parks the ring against the pulse's zero-work phase: with
* 3 fF each pulse still advanced the locked ring by 0.011 and 0.012 cycle
* at tt and ss, and 2 fF left -0.005, -0.001 and -0.011 cycle at tt, ss
* and ff, because the delay moves about twice as far at ss as at ff for
* the same load. With the stages at four times their fins the ss loop
* slipped with 2.25 fF and locked with 2.1 fF (design notes 3.13).
Nprep rep   grep   vrep vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnrep rep   grep   vss  vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Npreb repb  grepb  vrep vdd  pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Nnreb repb  grepb  vss  vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Crep  rep   vss    {2.1f*cscale}
Creb  repb  vss    {2.1f*cscale}

* -----------------------------------------------------------------------------
* Fixed stage loads
* -----------------------------------------------------------------------------
* 0.45 fF on each four-fin stage takes the place of the three wire loads
* that four minimum stages would carry, so each stage keeps its first-cut
* delay at wire = 1.
Cf_al1   al1   vss {0.45f*cscale}
Cf_al2   al2   vss {0.45f*cscale}
Cf_ra    ra    vss {0.45f*cscale}
Cf_dl1   dl1   vss {0.45f*cscale}
Cf_dl2   dl2   vss {0.45f*cscale}
Cf_dl3   dl3   vss {0.45f*cscale}
Cf_dl4   dl4   vss {0.45f*cscale}
Cf_dlb   dlb   vss {0.45f*cscale}
Cf_rp1   rp1   vss {0.45f*cscale}
Cf_rp2   rp2   vss {0.45f*cscale}
Cf_split split vss {0.45f*cscale}
Cf_grep  grep  vss {0.45f*cscale}
Cf_grepb grepb vss {0.45f*cscale}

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
