* =============================================================================
* ring.sp                  four-stage pseudo-differential ring with band bank
* =============================================================================
.subckt ring vtop inj start band0 band1 band2 band3 band4 band5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss

* -----------------------------------------------------------------------------
* Main inverters
* -----------------------------------------------------------------------------
* 48 fins at l=42n: flicker noise sets the size, the bank still dominates the load
* stage 0
Nmp0 ph0 ph3 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn0 ph0 ph3 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmp4 ph4 ph7 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn4 ph4 ph7 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
* stage 1
Nmp5 ph5 ph0 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn5 ph5 ph0 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmp1 ph1 ph4 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn1 ph1 ph4 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
* stage 2
Nmp2 ph2 ph5 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn2 ph2 ph5 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmp6 ph6 ph1 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn6 ph6 ph1 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
* stage 3
Nmp7 ph7 ph2 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn7 ph7 ph2 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmp3 ph3 ph6 vtop vtop pmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u
Nmn3 ph3 ph6 vss  vss  nmos_lvt l=42n nfin=48 asej=0.03499p adej=0.03499p psej=2.592u pdej=2.592u

* -----------------------------------------------------------------------------
* Cross-coupled latches
* -----------------------------------------------------------------------------
* 20 fins: about 0.4 of the main inverter
Nlp4 ph4 ph0 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln4 ph4 ph0 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nlp0 ph0 ph4 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln0 ph0 ph4 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nlp5 ph5 ph1 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln5 ph5 ph1 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nlp1 ph1 ph5 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln1 ph1 ph5 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nlp6 ph6 ph2 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln6 ph6 ph2 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nlp2 ph2 ph6 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln2 ph2 ph6 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nlp7 ph7 ph3 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln7 ph7 ph3 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nlp3 ph3 ph7 vtop vtop pmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u
Nln3 ph3 ph7 vss  vss  nmos_lvt l=42n nfin=20 asej=0.01458p adej=0.01458p psej=1.08u pdej=1.08u

* -----------------------------------------------------------------------------
* Realign switch and dummies
* -----------------------------------------------------------------------------
* 5 fins with the 46 ps pw = 00 pulse: realignment factor 0.31 at tt and
* 0.39 at ff (N = 12). With the junction loads 3 fins gave only 0.18 at tt.
* 12 fins gave a transfer that could only retard.
Nsw0 ph0 inj ph4 vss nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
Nsw1 ph1 vss ph5 vss nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
Nsw2 ph2 vss ph6 vss nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
Nsw3 ph3 vss ph7 vss nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u

* -----------------------------------------------------------------------------
* Start hold
* -----------------------------------------------------------------------------
* ph0 and ph1 are held low together, a snapshot of the running ring. Holding
* ph0 alone would drive the chain into the latched state with every even
* phase low.
* 16 fins: overpowers the main and latch pull-ups at the highest vtop
* (0.54 V at ff and -40 C). 12 fins let the held ring escape there.
Nst0 ph0 start vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nst1 ph1 start vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nst2 ph2 vss   vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nst3 ph3 vss   vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nst4 ph4 vss   vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nst5 ph5 vss   vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nst6 ph6 vss   vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u
Nst7 ph7 vss   vss vss nmos_lvt l=21n nfin=16 asej=0.01166p adej=0.01166p psej=0.864u pdej=0.864u

* -----------------------------------------------------------------------------
* Band bank
* -----------------------------------------------------------------------------
* binary caps, code 63 slowest
* Bits 0 to 4 are enlarged because the bottom-plate wire and the off
* switch take a larger share of a small capacitor. The whole bank is 1.7 x
* its first size, so the slowest band at ff and -40 C stays under 2.9 GHz
* with the stronger bias. Switch fins follow the nominal cap at about 1 fin
* per 1.4 fF, with the 1-fin minimum on bit 0.
* ph0
Cb00 ph0 bp00 {1.29f*cscale}
Nb00 bp00 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb01 ph0 bp01 {2.4f*cscale}
Nb01 bp01 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb02 ph0 bp02 {4.54f*cscale}
Nb02 bp02 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb03 ph0 bp03 {8.82f*cscale}
Nb03 bp03 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb04 ph0 bp04 {17.3f*cscale}
Nb04 bp04 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb05 ph0 bp05 {34.3f*cscale}
Nb05 bp05 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u
* ph1
Cb10 ph1 bp10 {1.29f*cscale}
Nb10 bp10 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb11 ph1 bp11 {2.4f*cscale}
Nb11 bp11 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb12 ph1 bp12 {4.54f*cscale}
Nb12 bp12 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb13 ph1 bp13 {8.82f*cscale}
Nb13 bp13 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb14 ph1 bp14 {17.3f*cscale}
Nb14 bp14 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb15 ph1 bp15 {34.3f*cscale}
Nb15 bp15 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u
* ph2
Cb20 ph2 bp20 {1.29f*cscale}
Nb20 bp20 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb21 ph2 bp21 {2.4f*cscale}
Nb21 bp21 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb22 ph2 bp22 {4.54f*cscale}
Nb22 bp22 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb23 ph2 bp23 {8.82f*cscale}
Nb23 bp23 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb24 ph2 bp24 {17.3f*cscale}
Nb24 bp24 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb25 ph2 bp25 {34.3f*cscale}
Nb25 bp25 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u
* ph3
Cb30 ph3 bp30 {1.29f*cscale}
Nb30 bp30 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb31 ph3 bp31 {2.4f*cscale}
Nb31 bp31 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb32 ph3 bp32 {4.54f*cscale}
Nb32 bp32 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb33 ph3 bp33 {8.82f*cscale}
Nb33 bp33 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb34 ph3 bp34 {17.3f*cscale}
Nb34 bp34 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb35 ph3 bp35 {34.3f*cscale}
Nb35 bp35 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u
* ph4
Cb40 ph4 bp40 {1.29f*cscale}
Nb40 bp40 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb41 ph4 bp41 {2.4f*cscale}
Nb41 bp41 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb42 ph4 bp42 {4.54f*cscale}
Nb42 bp42 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb43 ph4 bp43 {8.82f*cscale}
Nb43 bp43 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb44 ph4 bp44 {17.3f*cscale}
Nb44 bp44 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb45 ph4 bp45 {34.3f*cscale}
Nb45 bp45 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u
* ph5
Cb50 ph5 bp50 {1.29f*cscale}
Nb50 bp50 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb51 ph5 bp51 {2.4f*cscale}
Nb51 bp51 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb52 ph5 bp52 {4.54f*cscale}
Nb52 bp52 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb53 ph5 bp53 {8.82f*cscale}
Nb53 bp53 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb54 ph5 bp54 {17.3f*cscale}
Nb54 bp54 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb55 ph5 bp55 {34.3f*cscale}
Nb55 bp55 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u
* ph6
Cb60 ph6 bp60 {1.29f*cscale}
Nb60 bp60 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb61 ph6 bp61 {2.4f*cscale}
Nb61 bp61 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb62 ph6 bp62 {4.54f*cscale}
Nb62 bp62 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb63 ph6 bp63 {8.82f*cscale}
Nb63 bp63 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb64 ph6 bp64 {17.3f*cscale}
Nb64 bp64 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb65 ph6 bp65 {34.3f*cscale}
Nb65 bp65 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u
* ph7
Cb70 ph7 bp70 {1.29f*cscale}
Nb70 bp70 band0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Cb71 ph7 bp71 {2.4f*cscale}
Nb71 bp71 band1 vss vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Cb72 ph7 bp72 {4.54f*cscale}
Nb72 bp72 band2 vss vss nmos_lvt l=21n nfin=3 asej=0.002187p adej=0.002187p psej=0.162u pdej=0.162u
Cb73 ph7 bp73 {8.82f*cscale}
Nb73 bp73 band3 vss vss nmos_lvt l=21n nfin=6 asej=0.004374p adej=0.004374p psej=0.324u pdej=0.324u
Cb74 ph7 bp74 {17.3f*cscale}
Nb74 bp74 band4 vss vss nmos_lvt l=21n nfin=12 asej=0.008748p adej=0.008748p psej=0.648u pdej=0.648u
Cb75 ph7 bp75 {34.3f*cscale}
Nb75 bp75 band5 vss vss nmos_lvt l=21n nfin=24 asej=0.0175p adej=0.0175p psej=1.296u pdej=1.296u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_ph0 ph0 vss {0.15f*wire*cscale}
Cw_ph1 ph1 vss {0.15f*wire*cscale}
Cw_ph2 ph2 vss {0.15f*wire*cscale}
Cw_ph3 ph3 vss {0.15f*wire*cscale}
Cw_ph4 ph4 vss {0.15f*wire*cscale}
Cw_ph5 ph5 vss {0.15f*wire*cscale}
Cw_ph6 ph6 vss {0.15f*wire*cscale}
Cw_ph7 ph7 vss {0.15f*wire*cscale}
Cw_bp00 bp00 vss {0.15f*wire*cscale}
Cw_bp01 bp01 vss {0.15f*wire*cscale}
Cw_bp02 bp02 vss {0.15f*wire*cscale}
Cw_bp03 bp03 vss {0.15f*wire*cscale}
Cw_bp04 bp04 vss {0.15f*wire*cscale}
Cw_bp05 bp05 vss {0.15f*wire*cscale}
Cw_bp10 bp10 vss {0.15f*wire*cscale}
Cw_bp11 bp11 vss {0.15f*wire*cscale}
Cw_bp12 bp12 vss {0.15f*wire*cscale}
Cw_bp13 bp13 vss {0.15f*wire*cscale}
Cw_bp14 bp14 vss {0.15f*wire*cscale}
Cw_bp15 bp15 vss {0.15f*wire*cscale}
Cw_bp20 bp20 vss {0.15f*wire*cscale}
Cw_bp21 bp21 vss {0.15f*wire*cscale}
Cw_bp22 bp22 vss {0.15f*wire*cscale}
Cw_bp23 bp23 vss {0.15f*wire*cscale}
Cw_bp24 bp24 vss {0.15f*wire*cscale}
Cw_bp25 bp25 vss {0.15f*wire*cscale}
Cw_bp30 bp30 vss {0.15f*wire*cscale}
Cw_bp31 bp31 vss {0.15f*wire*cscale}
Cw_bp32 bp32 vss {0.15f*wire*cscale}
Cw_bp33 bp33 vss {0.15f*wire*cscale}
Cw_bp34 bp34 vss {0.15f*wire*cscale}
Cw_bp35 bp35 vss {0.15f*wire*cscale}
Cw_bp40 bp40 vss {0.15f*wire*cscale}
Cw_bp41 bp41 vss {0.15f*wire*cscale}
Cw_bp42 bp42 vss {0.15f*wire*cscale}
Cw_bp43 bp43 vss {0.15f*wire*cscale}
Cw_bp44 bp44 vss {0.15f*wire*cscale}
Cw_bp45 bp45 vss {0.15f*wire*cscale}
Cw_bp50 bp50 vss {0.15f*wire*cscale}
Cw_bp51 bp51 vss {0.15f*wire*cscale}
Cw_bp52 bp52 vss {0.15f*wire*cscale}
Cw_bp53 bp53 vss {0.15f*wire*cscale}
Cw_bp54 bp54 vss {0.15f*wire*cscale}
Cw_bp55 bp55 vss {0.15f*wire*cscale}
Cw_bp60 bp60 vss {0.15f*wire*cscale}
Cw_bp61 bp61 vss {0.15f*wire*cscale}
Cw_bp62 bp62 vss {0.15f*wire*cscale}
Cw_bp63 bp63 vss {0.15f*wire*cscale}
Cw_bp64 bp64 vss {0.15f*wire*cscale}
Cw_bp65 bp65 vss {0.15f*wire*cscale}
Cw_bp70 bp70 vss {0.15f*wire*cscale}
Cw_bp71 bp71 vss {0.15f*wire*cscale}
Cw_bp72 bp72 vss {0.15f*wire*cscale}
Cw_bp73 bp73 vss {0.15f*wire*cscale}
Cw_bp74 bp74 vss {0.15f*wire*cscale}
Cw_bp75 bp75 vss {0.15f*wire*cscale}
.ends
