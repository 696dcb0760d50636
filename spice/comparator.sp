* =============================================================================
* comparator.sp            StrongARM comparator with input swap and SR latch
* =============================================================================
.subckt comparator inp inn swap clk out vdd vss

* -----------------------------------------------------------------------------
* Input swap
* -----------------------------------------------------------------------------
Nswp    swapb swap  vdd   vdd  pmos_lvt l=21n nfin=1
Nswn    swapb swap  vss   vss  nmos_lvt l=21n nfin=1

* 2 fins: a few kohm in series with the latch gates
Ns1n    gp    swapb inp   vss  nmos_lvt l=21n nfin=2
Ns1p    gp    swap  inp   vdd  pmos_lvt l=21n nfin=2
Ns2n    gp    swap  inn   vss  nmos_lvt l=21n nfin=2
Ns2p    gp    swapb inn   vdd  pmos_lvt l=21n nfin=2
Ns3n    gn    swapb inn   vss  nmos_lvt l=21n nfin=2
Ns3p    gn    swap  inn   vdd  pmos_lvt l=21n nfin=2
Ns4n    gn    swap  inp   vss  nmos_lvt l=21n nfin=2
Ns4p    gn    swapb inp   vdd  pmos_lvt l=21n nfin=2

* kickback hold
* Equal capacitors behind the switches take the kickback of the input pair
* alike on both sides. Without them, inp on 0.3 pF against inn on 5 fF gave
* 2 mV of offset at mid scale that stayed with the inputs through swap.
Chp     gp    vss   {10f*cscale}
Chn     gn    vss   {10f*cscale}

* -----------------------------------------------------------------------------
* StrongARM latch
* -----------------------------------------------------------------------------
* The input pair is slvt so that it still conducts at a common mode of
* 0.32 vdd. Its offset is removed by the swapped second reading.
* 4 fins: 6 mV threshold sigma per device, about 20 ps decisions at mid scale
Ntail   tail  clk   vss   vss  nmos_lvt  l=21n nfin=4
Ninp    xp    gp    tail  vss  nmos_slvt l=21n nfin=4
Ninn    xn    gn    tail  vss  nmos_slvt l=21n nfin=4

* cross-coupled pair
* 2 fins: regenerates into the set and reset inverters
Nlnp    outp  outn  xp    vss  nmos_lvt l=21n nfin=2
Nlnn    outn  outp  xn    vss  nmos_lvt l=21n nfin=2
Nlpp    outp  outn  vdd   vdd  pmos_lvt l=21n nfin=2
Nlpn    outn  outp  vdd   vdd  pmos_lvt l=21n nfin=2

* precharge, 1 fin resets every node well inside half a clock
Nrop    outp  clk   vdd   vdd  pmos_lvt l=21n nfin=1
Nron    outn  clk   vdd   vdd  pmos_lvt l=21n nfin=1
Nrxp    xp    clk   vdd   vdd  pmos_lvt l=21n nfin=1
Nrxn    xn    clk   vdd   vdd  pmos_lvt l=21n nfin=1

* -----------------------------------------------------------------------------
* SR latch, q high when gp is above gn
* -----------------------------------------------------------------------------
* The latch is driven through inverters so that outp and outn see the same
* load whatever state it holds. Driven directly, the held state loaded one
* side more and the latch kept its last decision against 2.5 mV of input.
Nsetp   set   outp  vdd   vdd  pmos_lvt l=21n nfin=1
Nsetn   set   outp  vss   vss  nmos_lvt l=21n nfin=1
Nrstp   rst   outn  vdd   vdd  pmos_lvt l=21n nfin=1
Nrstn   rst   outn  vss   vss  nmos_lvt l=21n nfin=1

Nqp1    q_s   rst   vdd   vdd  pmos_lvt l=21n nfin=2
Nqp2    q     qb    q_s   vdd  pmos_lvt l=21n nfin=2
Nqn1    q     rst   vss   vss  nmos_lvt l=21n nfin=1
Nqn2    q     qb    vss   vss  nmos_lvt l=21n nfin=1
Nbp1    qb_s  set   vdd   vdd  pmos_lvt l=21n nfin=2
Nbp2    qb    q     qb_s  vdd  pmos_lvt l=21n nfin=2
Nbn1    qb    set   vss   vss  nmos_lvt l=21n nfin=1
Nbn2    qb    q     vss   vss  nmos_lvt l=21n nfin=1

* -----------------------------------------------------------------------------
* Output sense
* -----------------------------------------------------------------------------
* The sense is restored here, so out is high for inp above inn at either
* swap setting. out follows swap at once, so it must be read only after a
* comparison made with the present swap value.
Nm1n    sel   swap  q     vss  nmos_lvt l=21n nfin=1
Nm1p    sel   swapb q     vdd  pmos_lvt l=21n nfin=1
Nm2n    sel   swapb qb    vss  nmos_lvt l=21n nfin=1
Nm2p    sel   swap  qb    vdd  pmos_lvt l=21n nfin=1
Nop     out   sel   vdd   vdd  pmos_lvt l=21n nfin=2
Non     out   sel   vss   vss  nmos_lvt l=21n nfin=2

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_swapb swapb vss {0.15f*wire*cscale}
Cw_gp    gp    vss {0.15f*wire*cscale}
Cw_gn    gn    vss {0.15f*wire*cscale}
Cw_tail  tail  vss {0.15f*wire*cscale}
Cw_xp    xp    vss {0.15f*wire*cscale}
Cw_xn    xn    vss {0.15f*wire*cscale}
Cw_outp  outp  vss {0.15f*wire*cscale}
Cw_outn  outn  vss {0.15f*wire*cscale}
Cw_set   set   vss {0.15f*wire*cscale}
Cw_rst   rst   vss {0.15f*wire*cscale}
Cw_q     q     vss {0.15f*wire*cscale}
Cw_q_s   q_s   vss {0.15f*wire*cscale}
Cw_qb    qb    vss {0.15f*wire*cscale}
Cw_qb_s  qb_s  vss {0.15f*wire*cscale}
Cw_sel   sel   vss {0.15f*wire*cscale}
Cw_out   out   vss {0.15f*wire*cscale}

.ends comparator
