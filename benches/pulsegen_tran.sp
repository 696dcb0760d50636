pulsegen bench: reference buffer and pulse generator in nine cases
* =============================================================================
* pulsegen_tran.sp         pulse width and replica crossing against code and vtop
* =============================================================================
.param fref   = 400meg
.param edge   = 30p
.param start  = 0.2n
.param stop   = {start+1/fref+0.45n}
* ring_c stands for a ring phase with its inverter drains and bank
.param ring_c = 20f

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------
* pulse width code (pw1, pw0), held vtop and inj_en of each copy
.param c0_pw1 = 0  c0_pw0 = 0  c0_vtop = 0.45  c0_en = 1
.param c1_pw1 = 0  c1_pw0 = 1  c1_vtop = 0.45  c1_en = 1
.param c2_pw1 = 1  c2_pw0 = 0  c2_vtop = 0.45  c2_en = 1
.param c3_pw1 = 1  c3_pw0 = 1  c3_vtop = 0.45  c3_en = 1
.param c4_pw1 = 0  c4_pw0 = 1  c4_vtop = 0.35  c4_en = 1
.param c5_pw1 = 0  c5_pw0 = 1  c5_vtop = 0.40  c5_en = 1
.param c6_pw1 = 0  c6_pw0 = 1  c6_vtop = 0.50  c6_en = 1
.param c7_pw1 = 0  c7_pw0 = 1  c7_vtop = 0.55  c7_en = 1
.param c8_pw1 = 0  c8_pw0 = 1  c8_vtop = 0.45  c8_en = 0

.options method=trap

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
* Copy 1 runs from vmeter, so i(vmeter) is its refbuf and pulsegen alone.
vsup    vdd      0       {vdd}
vmeter  vddmeter 0       {vdd}
vref    refsrc   0       pulse(0 {vdd} {start} {edge} {edge} {0.5/fref-edge} {1/fref})

* -----------------------------------------------------------------------------
* Copies
* -----------------------------------------------------------------------------
* Controls come through 1 kohm. The ring's 5-fin realign switch sits
* between two nodes held like ring phases. vrep is vtop behind the
* bias block's 2 kohm and 1 pF, and the replica drives a crossing stage
* and the PFD input.

* copy 0
rref0     refsrc    ref_in0  50
xrefbuf0  ref_in0   ref_buf0 vdd 0 refbuf
xpulse0   ref_buf0  en0 pw0_0 pw1_0 vrep0 inj0 rep0 repb0 vdd 0 pulsegen
ven0      en_src0   0       {c0_en*vdd}
ren0      en_src0   en0     1k
vpw0_0    pw0_src0  0       {c0_pw0*vdd}
rpw0_0    pw0_src0  pw0_0   1k
vpw1_0    pw1_src0  0       {c0_pw1*vdd}
rpw1_0    pw1_src0  pw1_0   1k
vtop0     vtop0     0       {c0_vtop}
rrep0     vtop0     vrep0   {2k*rscale}
crep0     vrep0     0       {1p*cscale}
Nsw0      ph0_0     inj0    ph4_0 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_0    ph0_0     0       10k
rph4_0    ph4_0     vtop0   10k
cph0_0    ph0_0     0       {ring_c*cscale}
cph4_0    ph4_0     0       {ring_c*cscale}
xtap0     rep0      repb0   tap0 vdd 0 tapstage
ctap0     tap0      0       {1.5f*cscale}

* copy 1
rref1     refsrc    ref_in1  50
xrefbuf1  ref_in1   ref_buf1 vddmeter 0 refbuf
xpulse1   ref_buf1  en1 pw0_1 pw1_1 vrep1 inj1 rep1 repb1 vddmeter 0 pulsegen
ven1      en_src1   0       {c1_en*vdd}
ren1      en_src1   en1     1k
vpw0_1    pw0_src1  0       {c1_pw0*vdd}
rpw0_1    pw0_src1  pw0_1   1k
vpw1_1    pw1_src1  0       {c1_pw1*vdd}
rpw1_1    pw1_src1  pw1_1   1k
vtop1     vtop1     0       {c1_vtop}
rrep1     vtop1     vrep1   {2k*rscale}
crep1     vrep1     0       {1p*cscale}
Nsw1      ph0_1     inj1    ph4_1 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_1    ph0_1     0       10k
rph4_1    ph4_1     vtop1   10k
cph0_1    ph0_1     0       {ring_c*cscale}
cph4_1    ph4_1     0       {ring_c*cscale}
xtap1     rep1      repb1   tap1 vdd 0 tapstage
ctap1     tap1      0       {1.5f*cscale}

* copy 2
rref2     refsrc    ref_in2  50
xrefbuf2  ref_in2   ref_buf2 vdd 0 refbuf
xpulse2   ref_buf2  en2 pw0_2 pw1_2 vrep2 inj2 rep2 repb2 vdd 0 pulsegen
ven2      en_src2   0       {c2_en*vdd}
ren2      en_src2   en2     1k
vpw0_2    pw0_src2  0       {c2_pw0*vdd}
rpw0_2    pw0_src2  pw0_2   1k
vpw1_2    pw1_src2  0       {c2_pw1*vdd}
rpw1_2    pw1_src2  pw1_2   1k
vtop2     vtop2     0       {c2_vtop}
rrep2     vtop2     vrep2   {2k*rscale}
crep2     vrep2     0       {1p*cscale}
Nsw2      ph0_2     inj2    ph4_2 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_2    ph0_2     0       10k
rph4_2    ph4_2     vtop2   10k
cph0_2    ph0_2     0       {ring_c*cscale}
cph4_2    ph4_2     0       {ring_c*cscale}
xtap2     rep2      repb2   tap2 vdd 0 tapstage
ctap2     tap2      0       {1.5f*cscale}

* copy 3
rref3     refsrc    ref_in3  50
xrefbuf3  ref_in3   ref_buf3 vdd 0 refbuf
xpulse3   ref_buf3  en3 pw0_3 pw1_3 vrep3 inj3 rep3 repb3 vdd 0 pulsegen
ven3      en_src3   0       {c3_en*vdd}
ren3      en_src3   en3     1k
vpw0_3    pw0_src3  0       {c3_pw0*vdd}
rpw0_3    pw0_src3  pw0_3   1k
vpw1_3    pw1_src3  0       {c3_pw1*vdd}
rpw1_3    pw1_src3  pw1_3   1k
vtop3     vtop3     0       {c3_vtop}
rrep3     vtop3     vrep3   {2k*rscale}
crep3     vrep3     0       {1p*cscale}
Nsw3      ph0_3     inj3    ph4_3 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_3    ph0_3     0       10k
rph4_3    ph4_3     vtop3   10k
cph0_3    ph0_3     0       {ring_c*cscale}
cph4_3    ph4_3     0       {ring_c*cscale}
xtap3     rep3      repb3   tap3 vdd 0 tapstage
ctap3     tap3      0       {1.5f*cscale}

* copy 4
rref4     refsrc    ref_in4  50
xrefbuf4  ref_in4   ref_buf4 vdd 0 refbuf
xpulse4   ref_buf4  en4 pw0_4 pw1_4 vrep4 inj4 rep4 repb4 vdd 0 pulsegen
ven4      en_src4   0       {c4_en*vdd}
ren4      en_src4   en4     1k
vpw0_4    pw0_src4  0       {c4_pw0*vdd}
rpw0_4    pw0_src4  pw0_4   1k
vpw1_4    pw1_src4  0       {c4_pw1*vdd}
rpw1_4    pw1_src4  pw1_4   1k
vtop4     vtop4     0       {c4_vtop}
rrep4     vtop4     vrep4   {2k*rscale}
crep4     vrep4     0       {1p*cscale}
Nsw4      ph0_4     inj4    ph4_4 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_4    ph0_4     0       10k
rph4_4    ph4_4     vtop4   10k
cph0_4    ph0_4     0       {ring_c*cscale}
cph4_4    ph4_4     0       {ring_c*cscale}
xtap4     rep4      repb4   tap4 vdd 0 tapstage
ctap4     tap4      0       {1.5f*cscale}

* copy 5
rref5     refsrc    ref_in5  50
xrefbuf5  ref_in5   ref_buf5 vdd 0 refbuf
xpulse5   ref_buf5  en5 pw0_5 pw1_5 vrep5 inj5 rep5 repb5 vdd 0 pulsegen
ven5      en_src5   0       {c5_en*vdd}
ren5      en_src5   en5     1k
vpw0_5    pw0_src5  0       {c5_pw0*vdd}
rpw0_5    pw0_src5  pw0_5   1k
vpw1_5    pw1_src5  0       {c5_pw1*vdd}
rpw1_5    pw1_src5  pw1_5   1k
vtop5     vtop5     0       {c5_vtop}
rrep5     vtop5     vrep5   {2k*rscale}
crep5     vrep5     0       {1p*cscale}
Nsw5      ph0_5     inj5    ph4_5 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_5    ph0_5     0       10k
rph4_5    ph4_5     vtop5   10k
cph0_5    ph0_5     0       {ring_c*cscale}
cph4_5    ph4_5     0       {ring_c*cscale}
xtap5     rep5      repb5   tap5 vdd 0 tapstage
ctap5     tap5      0       {1.5f*cscale}

* copy 6
rref6     refsrc    ref_in6  50
xrefbuf6  ref_in6   ref_buf6 vdd 0 refbuf
xpulse6   ref_buf6  en6 pw0_6 pw1_6 vrep6 inj6 rep6 repb6 vdd 0 pulsegen
ven6      en_src6   0       {c6_en*vdd}
ren6      en_src6   en6     1k
vpw0_6    pw0_src6  0       {c6_pw0*vdd}
rpw0_6    pw0_src6  pw0_6   1k
vpw1_6    pw1_src6  0       {c6_pw1*vdd}
rpw1_6    pw1_src6  pw1_6   1k
vtop6     vtop6     0       {c6_vtop}
rrep6     vtop6     vrep6   {2k*rscale}
crep6     vrep6     0       {1p*cscale}
Nsw6      ph0_6     inj6    ph4_6 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_6    ph0_6     0       10k
rph4_6    ph4_6     vtop6   10k
cph0_6    ph0_6     0       {ring_c*cscale}
cph4_6    ph4_6     0       {ring_c*cscale}
xtap6     rep6      repb6   tap6 vdd 0 tapstage
ctap6     tap6      0       {1.5f*cscale}

* copy 7
rref7     refsrc    ref_in7  50
xrefbuf7  ref_in7   ref_buf7 vdd 0 refbuf
xpulse7   ref_buf7  en7 pw0_7 pw1_7 vrep7 inj7 rep7 repb7 vdd 0 pulsegen
ven7      en_src7   0       {c7_en*vdd}
ren7      en_src7   en7     1k
vpw0_7    pw0_src7  0       {c7_pw0*vdd}
rpw0_7    pw0_src7  pw0_7   1k
vpw1_7    pw1_src7  0       {c7_pw1*vdd}
rpw1_7    pw1_src7  pw1_7   1k
vtop7     vtop7     0       {c7_vtop}
rrep7     vtop7     vrep7   {2k*rscale}
crep7     vrep7     0       {1p*cscale}
Nsw7      ph0_7     inj7    ph4_7 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_7    ph0_7     0       10k
rph4_7    ph4_7     vtop7   10k
cph0_7    ph0_7     0       {ring_c*cscale}
cph4_7    ph4_7     0       {ring_c*cscale}
xtap7     rep7      repb7   tap7 vdd 0 tapstage
ctap7     tap7      0       {1.5f*cscale}

* copy 8
rref8     refsrc    ref_in8  50
xrefbuf8  ref_in8   ref_buf8 vdd 0 refbuf
xpulse8   ref_buf8  en8 pw0_8 pw1_8 vrep8 inj8 rep8 repb8 vdd 0 pulsegen
ven8      en_src8   0       {c8_en*vdd}
ren8      en_src8   en8     1k
vpw0_8    pw0_src8  0       {c8_pw0*vdd}
rpw0_8    pw0_src8  pw0_8   1k
vpw1_8    pw1_src8  0       {c8_pw1*vdd}
rpw1_8    pw1_src8  pw1_8   1k
vtop8     vtop8     0       {c8_vtop}
rrep8     vtop8     vrep8   {2k*rscale}
crep8     vrep8     0       {1p*cscale}
Nsw8      ph0_8     inj8    ph4_8 0 nmos_lvt l=21n nfin=5 asej=0.003645p adej=0.003645p psej=0.27u pdej=0.27u
rph0_8    ph0_8     0       10k
rph4_8    ph4_8     vtop8   10k
cph0_8    ph0_8     0       {ring_c*cscale}
cph4_8    ph4_8     0       {ring_c*cscale}
xtap8     rep8      repb8   tap8 vdd 0 tapstage
ctap8     tap8      0       {1.5f*cscale}

.tran 0.5p {stop} 0 0.5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(ref_buf0) i(vmeter)
+ v(inj0) v(rep0) v(repb0)
+ v(inj1) v(rep1) v(repb1)
+ v(inj2) v(rep2) v(repb2)
+ v(inj3) v(rep3) v(repb3)
+ v(inj4) v(rep4) v(repb4)
+ v(inj5) v(rep5) v(repb5)
+ v(inj6) v(rep6) v(repb6)
+ v(inj7) v(rep7) v(repb7)
+ v(inj8) v(rep8) v(repb8)
echo jacamar_done
.endc
.end
