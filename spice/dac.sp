* =============================================================================
* dac.sp                   6-bit resistor string with split pass tree
* =============================================================================
.subckt dac code0 code1 code2 code3 code4 code5 dac_out vdd vss

* -----------------------------------------------------------------------------
* Code inverters
* -----------------------------------------------------------------------------
* 1 fin: each bit drives at most 32 pass gates on a DC path
Nip0  code0b code0 vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nin0  code0b code0 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nip1  code1b code1 vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nin1  code1b code1 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nip2  code2b code2 vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nin2  code2b code2 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nip3  code3b code3 vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nin3  code3b code3 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nip4  code4b code4 vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nin4  code4b code4 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nip5  code5b code5 vdd vdd pmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u
Nin5  code5b code5 vss vss nmos_lvt l=21n nfin=1 asej=0.000729p adej=0.000729p psej=0.054u pdej=0.054u

* -----------------------------------------------------------------------------
* String, 64 taps of 1.25 kohm
* -----------------------------------------------------------------------------
* The end resistors are 57.39 units each, so the 64 unit steps span 0.36 vdd
* around vdd/2 with tap k at vdd/2 + (k - 31.5) x 0.005625 vdd. The string
* draws 3.15 uA at 0.7 V.
Rbot   t0   vss {71.74k*rscale}
Ru0   t0   t1   {1.25k*rscale}
Ru1   t1   t2   {1.25k*rscale}
Ru2   t2   t3   {1.25k*rscale}
Ru3   t3   t4   {1.25k*rscale}
Ru4   t4   t5   {1.25k*rscale}
Ru5   t5   t6   {1.25k*rscale}
Ru6   t6   t7   {1.25k*rscale}
Ru7   t7   t8   {1.25k*rscale}
Ru8   t8   t9   {1.25k*rscale}
Ru9   t9   t10  {1.25k*rscale}
Ru10  t10  t11  {1.25k*rscale}
Ru11  t11  t12  {1.25k*rscale}
Ru12  t12  t13  {1.25k*rscale}
Ru13  t13  t14  {1.25k*rscale}
Ru14  t14  t15  {1.25k*rscale}
Ru15  t15  t16  {1.25k*rscale}
Ru16  t16  t17  {1.25k*rscale}
Ru17  t17  t18  {1.25k*rscale}
Ru18  t18  t19  {1.25k*rscale}
Ru19  t19  t20  {1.25k*rscale}
Ru20  t20  t21  {1.25k*rscale}
Ru21  t21  t22  {1.25k*rscale}
Ru22  t22  t23  {1.25k*rscale}
Ru23  t23  t24  {1.25k*rscale}
Ru24  t24  t25  {1.25k*rscale}
Ru25  t25  t26  {1.25k*rscale}
Ru26  t26  t27  {1.25k*rscale}
Ru27  t27  t28  {1.25k*rscale}
Ru28  t28  t29  {1.25k*rscale}
Ru29  t29  t30  {1.25k*rscale}
Ru30  t30  t31  {1.25k*rscale}
Ru31  t31  t32  {1.25k*rscale}
Ru32  t32  t33  {1.25k*rscale}
Ru33  t33  t34  {1.25k*rscale}
Ru34  t34  t35  {1.25k*rscale}
Ru35  t35  t36  {1.25k*rscale}
Ru36  t36  t37  {1.25k*rscale}
Ru37  t37  t38  {1.25k*rscale}
Ru38  t38  t39  {1.25k*rscale}
Ru39  t39  t40  {1.25k*rscale}
Ru40  t40  t41  {1.25k*rscale}
Ru41  t41  t42  {1.25k*rscale}
Ru42  t42  t43  {1.25k*rscale}
Ru43  t43  t44  {1.25k*rscale}
Ru44  t44  t45  {1.25k*rscale}
Ru45  t45  t46  {1.25k*rscale}
Ru46  t46  t47  {1.25k*rscale}
Ru47  t47  t48  {1.25k*rscale}
Ru48  t48  t49  {1.25k*rscale}
Ru49  t49  t50  {1.25k*rscale}
Ru50  t50  t51  {1.25k*rscale}
Ru51  t51  t52  {1.25k*rscale}
Ru52  t52  t53  {1.25k*rscale}
Ru53  t53  t54  {1.25k*rscale}
Ru54  t54  t55  {1.25k*rscale}
Ru55  t55  t56  {1.25k*rscale}
Ru56  t56  t57  {1.25k*rscale}
Ru57  t57  t58  {1.25k*rscale}
Ru58  t58  t59  {1.25k*rscale}
Ru59  t59  t60  {1.25k*rscale}
Ru60  t60  t61  {1.25k*rscale}
Ru61  t61  t62  {1.25k*rscale}
Ru62  t62  t63  {1.25k*rscale}
Rtop   t63  vdd {71.74k*rscale}

* -----------------------------------------------------------------------------
* Pass tree
* -----------------------------------------------------------------------------
* Taps 0 to 31 (0.32 to 0.50 vdd) pass through NMOS and taps 32 to 63 (0.50
* to 0.68 vdd) through PMOS, so every switch keeps at least 0.3 V of gate
* drive with half the devices of a transmission-gate tree. code5 picks the half.
* 2 fins: a mid-scale step settles to half an LSB in 2 ns into 1 fF

* lower half
Nlo0e0  lo1_0   code0b t0      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o0  lo1_0   code0  t1      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e1  lo1_1   code0b t2      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o1  lo1_1   code0  t3      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e2  lo1_2   code0b t4      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o2  lo1_2   code0  t5      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e3  lo1_3   code0b t6      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o3  lo1_3   code0  t7      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e4  lo1_4   code0b t8      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o4  lo1_4   code0  t9      vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e5  lo1_5   code0b t10     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o5  lo1_5   code0  t11     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e6  lo1_6   code0b t12     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o6  lo1_6   code0  t13     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e7  lo1_7   code0b t14     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o7  lo1_7   code0  t15     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e8  lo1_8   code0b t16     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o8  lo1_8   code0  t17     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e9  lo1_9   code0b t18     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o9  lo1_9   code0  t19     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e10 lo1_10  code0b t20     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o10 lo1_10  code0  t21     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e11 lo1_11  code0b t22     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o11 lo1_11  code0  t23     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e12 lo1_12  code0b t24     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o12 lo1_12  code0  t25     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e13 lo1_13  code0b t26     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o13 lo1_13  code0  t27     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e14 lo1_14  code0b t28     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o14 lo1_14  code0  t29     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0e15 lo1_15  code0b t30     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo0o15 lo1_15  code0  t31     vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e0  lo2_0   code1b lo1_0   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o0  lo2_0   code1  lo1_1   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e1  lo2_1   code1b lo1_2   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o1  lo2_1   code1  lo1_3   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e2  lo2_2   code1b lo1_4   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o2  lo2_2   code1  lo1_5   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e3  lo2_3   code1b lo1_6   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o3  lo2_3   code1  lo1_7   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e4  lo2_4   code1b lo1_8   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o4  lo2_4   code1  lo1_9   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e5  lo2_5   code1b lo1_10  vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o5  lo2_5   code1  lo1_11  vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e6  lo2_6   code1b lo1_12  vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o6  lo2_6   code1  lo1_13  vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1e7  lo2_7   code1b lo1_14  vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo1o7  lo2_7   code1  lo1_15  vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2e0  lo3_0   code2b lo2_0   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2o0  lo3_0   code2  lo2_1   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2e1  lo3_1   code2b lo2_2   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2o1  lo3_1   code2  lo2_3   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2e2  lo3_2   code2b lo2_4   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2o2  lo3_2   code2  lo2_5   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2e3  lo3_3   code2b lo2_6   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo2o3  lo3_3   code2  lo2_7   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo3e0  lo4_0   code3b lo3_0   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo3o0  lo4_0   code3  lo3_1   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo3e1  lo4_1   code3b lo3_2   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo3o1  lo4_1   code3  lo3_3   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo4e0  lo5_0   code4b lo4_0   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nlo4o0  lo5_0   code4  lo4_1   vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* upper half
Nhi0e0  hi1_0   code0  t32     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o0  hi1_0   code0b t33     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e1  hi1_1   code0  t34     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o1  hi1_1   code0b t35     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e2  hi1_2   code0  t36     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o2  hi1_2   code0b t37     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e3  hi1_3   code0  t38     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o3  hi1_3   code0b t39     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e4  hi1_4   code0  t40     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o4  hi1_4   code0b t41     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e5  hi1_5   code0  t42     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o5  hi1_5   code0b t43     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e6  hi1_6   code0  t44     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o6  hi1_6   code0b t45     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e7  hi1_7   code0  t46     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o7  hi1_7   code0b t47     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e8  hi1_8   code0  t48     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o8  hi1_8   code0b t49     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e9  hi1_9   code0  t50     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o9  hi1_9   code0b t51     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e10 hi1_10  code0  t52     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o10 hi1_10  code0b t53     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e11 hi1_11  code0  t54     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o11 hi1_11  code0b t55     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e12 hi1_12  code0  t56     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o12 hi1_12  code0b t57     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e13 hi1_13  code0  t58     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o13 hi1_13  code0b t59     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e14 hi1_14  code0  t60     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o14 hi1_14  code0b t61     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0e15 hi1_15  code0  t62     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi0o15 hi1_15  code0b t63     vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e0  hi2_0   code1  hi1_0   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o0  hi2_0   code1b hi1_1   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e1  hi2_1   code1  hi1_2   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o1  hi2_1   code1b hi1_3   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e2  hi2_2   code1  hi1_4   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o2  hi2_2   code1b hi1_5   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e3  hi2_3   code1  hi1_6   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o3  hi2_3   code1b hi1_7   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e4  hi2_4   code1  hi1_8   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o4  hi2_4   code1b hi1_9   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e5  hi2_5   code1  hi1_10  vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o5  hi2_5   code1b hi1_11  vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e6  hi2_6   code1  hi1_12  vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o6  hi2_6   code1b hi1_13  vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1e7  hi2_7   code1  hi1_14  vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi1o7  hi2_7   code1b hi1_15  vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2e0  hi3_0   code2  hi2_0   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2o0  hi3_0   code2b hi2_1   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2e1  hi3_1   code2  hi2_2   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2o1  hi3_1   code2b hi2_3   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2e2  hi3_2   code2  hi2_4   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2o2  hi3_2   code2b hi2_5   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2e3  hi3_3   code2  hi2_6   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi2o3  hi3_3   code2b hi2_7   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi3e0  hi4_0   code3  hi3_0   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi3o0  hi4_0   code3b hi3_1   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi3e1  hi4_1   code3  hi3_2   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi3o1  hi4_1   code3b hi3_3   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi4e0  hi5_0   code4  hi4_0   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nhi4o0  hi5_0   code4b hi4_1   vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* half select
Nrootn dac_out code5b lo5_0 vss nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u
Nrootp dac_out code5b hi5_0 vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_code0b   code0b   vss {0.15f*wire*cscale}
Cw_code1b   code1b   vss {0.15f*wire*cscale}
Cw_code2b   code2b   vss {0.15f*wire*cscale}
Cw_code3b   code3b   vss {0.15f*wire*cscale}
Cw_code4b   code4b   vss {0.15f*wire*cscale}
Cw_code5b   code5b   vss {0.15f*wire*cscale}
Cw_t0       t0       vss {0.15f*wire*cscale}
Cw_t1       t1       vss {0.15f*wire*cscale}
Cw_t2       t2       vss {0.15f*wire*cscale}
Cw_t3       t3       vss {0.15f*wire*cscale}
Cw_t4       t4       vss {0.15f*wire*cscale}
Cw_t5       t5       vss {0.15f*wire*cscale}
Cw_t6       t6       vss {0.15f*wire*cscale}
Cw_t7       t7       vss {0.15f*wire*cscale}
Cw_t8       t8       vss {0.15f*wire*cscale}
Cw_t9       t9       vss {0.15f*wire*cscale}
Cw_t10      t10      vss {0.15f*wire*cscale}
Cw_t11      t11      vss {0.15f*wire*cscale}
Cw_t12      t12      vss {0.15f*wire*cscale}
Cw_t13      t13      vss {0.15f*wire*cscale}
Cw_t14      t14      vss {0.15f*wire*cscale}
Cw_t15      t15      vss {0.15f*wire*cscale}
Cw_t16      t16      vss {0.15f*wire*cscale}
Cw_t17      t17      vss {0.15f*wire*cscale}
Cw_t18      t18      vss {0.15f*wire*cscale}
Cw_t19      t19      vss {0.15f*wire*cscale}
Cw_t20      t20      vss {0.15f*wire*cscale}
Cw_t21      t21      vss {0.15f*wire*cscale}
Cw_t22      t22      vss {0.15f*wire*cscale}
Cw_t23      t23      vss {0.15f*wire*cscale}
Cw_t24      t24      vss {0.15f*wire*cscale}
Cw_t25      t25      vss {0.15f*wire*cscale}
Cw_t26      t26      vss {0.15f*wire*cscale}
Cw_t27      t27      vss {0.15f*wire*cscale}
Cw_t28      t28      vss {0.15f*wire*cscale}
Cw_t29      t29      vss {0.15f*wire*cscale}
Cw_t30      t30      vss {0.15f*wire*cscale}
Cw_t31      t31      vss {0.15f*wire*cscale}
Cw_t32      t32      vss {0.15f*wire*cscale}
Cw_t33      t33      vss {0.15f*wire*cscale}
Cw_t34      t34      vss {0.15f*wire*cscale}
Cw_t35      t35      vss {0.15f*wire*cscale}
Cw_t36      t36      vss {0.15f*wire*cscale}
Cw_t37      t37      vss {0.15f*wire*cscale}
Cw_t38      t38      vss {0.15f*wire*cscale}
Cw_t39      t39      vss {0.15f*wire*cscale}
Cw_t40      t40      vss {0.15f*wire*cscale}
Cw_t41      t41      vss {0.15f*wire*cscale}
Cw_t42      t42      vss {0.15f*wire*cscale}
Cw_t43      t43      vss {0.15f*wire*cscale}
Cw_t44      t44      vss {0.15f*wire*cscale}
Cw_t45      t45      vss {0.15f*wire*cscale}
Cw_t46      t46      vss {0.15f*wire*cscale}
Cw_t47      t47      vss {0.15f*wire*cscale}
Cw_t48      t48      vss {0.15f*wire*cscale}
Cw_t49      t49      vss {0.15f*wire*cscale}
Cw_t50      t50      vss {0.15f*wire*cscale}
Cw_t51      t51      vss {0.15f*wire*cscale}
Cw_t52      t52      vss {0.15f*wire*cscale}
Cw_t53      t53      vss {0.15f*wire*cscale}
Cw_t54      t54      vss {0.15f*wire*cscale}
Cw_t55      t55      vss {0.15f*wire*cscale}
Cw_t56      t56      vss {0.15f*wire*cscale}
Cw_t57      t57      vss {0.15f*wire*cscale}
Cw_t58      t58      vss {0.15f*wire*cscale}
Cw_t59      t59      vss {0.15f*wire*cscale}
Cw_t60      t60      vss {0.15f*wire*cscale}
Cw_t61      t61      vss {0.15f*wire*cscale}
Cw_t62      t62      vss {0.15f*wire*cscale}
Cw_t63      t63      vss {0.15f*wire*cscale}
Cw_lo1_0    lo1_0    vss {0.15f*wire*cscale}
Cw_lo1_1    lo1_1    vss {0.15f*wire*cscale}
Cw_lo1_2    lo1_2    vss {0.15f*wire*cscale}
Cw_lo1_3    lo1_3    vss {0.15f*wire*cscale}
Cw_lo1_4    lo1_4    vss {0.15f*wire*cscale}
Cw_lo1_5    lo1_5    vss {0.15f*wire*cscale}
Cw_lo1_6    lo1_6    vss {0.15f*wire*cscale}
Cw_lo1_7    lo1_7    vss {0.15f*wire*cscale}
Cw_lo1_8    lo1_8    vss {0.15f*wire*cscale}
Cw_lo1_9    lo1_9    vss {0.15f*wire*cscale}
Cw_lo1_10   lo1_10   vss {0.15f*wire*cscale}
Cw_lo1_11   lo1_11   vss {0.15f*wire*cscale}
Cw_lo1_12   lo1_12   vss {0.15f*wire*cscale}
Cw_lo1_13   lo1_13   vss {0.15f*wire*cscale}
Cw_lo1_14   lo1_14   vss {0.15f*wire*cscale}
Cw_lo1_15   lo1_15   vss {0.15f*wire*cscale}
Cw_lo2_0    lo2_0    vss {0.15f*wire*cscale}
Cw_lo2_1    lo2_1    vss {0.15f*wire*cscale}
Cw_lo2_2    lo2_2    vss {0.15f*wire*cscale}
Cw_lo2_3    lo2_3    vss {0.15f*wire*cscale}
Cw_lo2_4    lo2_4    vss {0.15f*wire*cscale}
Cw_lo2_5    lo2_5    vss {0.15f*wire*cscale}
Cw_lo2_6    lo2_6    vss {0.15f*wire*cscale}
Cw_lo2_7    lo2_7    vss {0.15f*wire*cscale}
Cw_lo3_0    lo3_0    vss {0.15f*wire*cscale}
Cw_lo3_1    lo3_1    vss {0.15f*wire*cscale}
Cw_lo3_2    lo3_2    vss {0.15f*wire*cscale}
Cw_lo3_3    lo3_3    vss {0.15f*wire*cscale}
Cw_lo4_0    lo4_0    vss {0.15f*wire*cscale}
Cw_lo4_1    lo4_1    vss {0.15f*wire*cscale}
Cw_lo5_0    lo5_0    vss {0.15f*wire*cscale}
Cw_hi1_0    hi1_0    vss {0.15f*wire*cscale}
Cw_hi1_1    hi1_1    vss {0.15f*wire*cscale}
Cw_hi1_2    hi1_2    vss {0.15f*wire*cscale}
Cw_hi1_3    hi1_3    vss {0.15f*wire*cscale}
Cw_hi1_4    hi1_4    vss {0.15f*wire*cscale}
Cw_hi1_5    hi1_5    vss {0.15f*wire*cscale}
Cw_hi1_6    hi1_6    vss {0.15f*wire*cscale}
Cw_hi1_7    hi1_7    vss {0.15f*wire*cscale}
Cw_hi1_8    hi1_8    vss {0.15f*wire*cscale}
Cw_hi1_9    hi1_9    vss {0.15f*wire*cscale}
Cw_hi1_10   hi1_10   vss {0.15f*wire*cscale}
Cw_hi1_11   hi1_11   vss {0.15f*wire*cscale}
Cw_hi1_12   hi1_12   vss {0.15f*wire*cscale}
Cw_hi1_13   hi1_13   vss {0.15f*wire*cscale}
Cw_hi1_14   hi1_14   vss {0.15f*wire*cscale}
Cw_hi1_15   hi1_15   vss {0.15f*wire*cscale}
Cw_hi2_0    hi2_0    vss {0.15f*wire*cscale}
Cw_hi2_1    hi2_1    vss {0.15f*wire*cscale}
Cw_hi2_2    hi2_2    vss {0.15f*wire*cscale}
Cw_hi2_3    hi2_3    vss {0.15f*wire*cscale}
Cw_hi2_4    hi2_4    vss {0.15f*wire*cscale}
Cw_hi2_5    hi2_5    vss {0.15f*wire*cscale}
Cw_hi2_6    hi2_6    vss {0.15f*wire*cscale}
Cw_hi2_7    hi2_7    vss {0.15f*wire*cscale}
Cw_hi3_0    hi3_0    vss {0.15f*wire*cscale}
Cw_hi3_1    hi3_1    vss {0.15f*wire*cscale}
Cw_hi3_2    hi3_2    vss {0.15f*wire*cscale}
Cw_hi3_3    hi3_3    vss {0.15f*wire*cscale}
Cw_hi4_0    hi4_0    vss {0.15f*wire*cscale}
Cw_hi4_1    hi4_1    vss {0.15f*wire*cscale}
Cw_hi5_0    hi5_0    vss {0.15f*wire*cscale}
Cw_dac_out  dac_out  vss {0.15f*wire*cscale}

.ends dac
