* =============================================================================
* comparator.sp            StrongARM comparator with input swap and SR latch
* =============================================================================
.subckt comparator inp inn swap clk out vdd vss

* -----------------------------------------------------------------------------
* Input swap
* -----------------------------------------------------------------------------
Nswp    swapb swap  vdd   vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nswn    swapb swap  vss   vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* 2 fins: a few kohm in series with the latch gates
Ns1n    gp    swapb inp   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ns1p    gp    swap  inp   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ns2n    gp    swap  inn   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ns2p    gp    swapb inn   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ns3n    gn    swapb inn   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ns3p    gn    swap  inn   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ns4n    gn    swap  inp   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Ns4p    gn    swapb inp   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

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
Ntail   tail  clk   vss   vss  nmos_lvt  l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ninp    xp    gp    tail  vss  nmos_slvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u
Ninn    xn    gn    tail  vss  nmos_slvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u

* cross-coupled pair
* 2 fins: regenerates into the set and reset inverters
Nlnp    outp  outn  xp    vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlnn    outn  outp  xn    vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlpp    outp  outn  vdd   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlpn    outn  outp  vdd   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* precharge, 1 fin resets every node well inside half a clock
Nrop    outp  clk   vdd   vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nron    outn  clk   vdd   vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrxp    xp    clk   vdd   vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrxn    xn    clk   vdd   vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* SR latch, q high when gp is above gn
* -----------------------------------------------------------------------------
* The latch is driven through inverters so that outp and outn see the same
* load whatever state it holds. Driven directly, the held state loaded one
* side more and the latch kept its last decision against 2.5 mV of input.
Nsetp   set   outp  vdd   vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nsetn   set   outp  vss   vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrstp   rst   outn  vdd   vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nrstn   rst   outn  vss   vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

Nqp1    q_s   rst   vdd   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nqp2    q     qb    q_s   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nqn1    q     rst   vss   vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nqn2    q     qb    vss   vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nbp1    qb_s  set   vdd   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nbp2    qb    q     qb_s  vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nbn1    qb    set   vss   vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nbn2    qb    q     vss   vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* Output sense
* -----------------------------------------------------------------------------
* The sense is restored here, so out is high for inp above inn at either
* swap setting. out follows swap at once, so it must be read only after a
* comparison made with the present swap value.
Nm1n    sel   swap  q     vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nm1p    sel   swapb q     vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nm2n    sel   swapb qb    vss  nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nm2p    sel   swap  qb    vdd  pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nop     out   sel   vdd   vdd  pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Non     out   sel   vss   vss  nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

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
