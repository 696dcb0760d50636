loop bench whole multiplier with its logic inputs in LOCKED
* =============================================================================
* loop_top.sp              whole multiplier from power-up, pilots and loop
* =============================================================================
* tt defaults: the N = 12 loop run from band 11, pump enabled on the sixth
* reference edge, the reference 45 deg early from its 21st edge
.param n_sel0        = 0
.param n_sel1        = 1
.param pw0           = 0
.param pw1           = 0
.param band0         = 1
.param band1         = 1
.param band2         = 0
.param band3         = 1
.param band4         = 0
.param band5         = 0
.param vctrl0        = 0.34918
.param vtop0         = 0.5048
.param vrep0         = 0.5028
.param ref_first     = 3.05608n
.param ref_steps     = 20
.param ref_late      = 53.03004n
.param rst_release   = 1n
.param cp_on         = 15.2561n
.param step          = 4p
.param stop          = 104.680n
.param ramp          = 200p
.param start_release = 300p
.param tref          = 2.5n

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
* The supply ramps up as the chip powers up. Stepped on at t = 0 with every
* node at 0 V, the ff run stopped on its first time steps.
vsup        vdd          0        pwl(0 0 {ramp} {vdd})

* 400 MHz, 30 ps edges through 50 ohm
* The first source gives ref_steps edges from ref_first, the second the
* rest from ref_late, so the reference phase steps with real edges.
vref        ref_src      ref_mid  pulse(0 {vdd} {ref_first} 30p 30p {tref/2-30p} {tref} {ref_steps})
vref_late   ref_mid      0        pulse(0 {vdd} {ref_late} 30p 30p {tref/2-30p} {tref})
rref        ref_src      ref_in   50
* Pad and route. With much less the 50 ohm node is stiffer than the time
* step, and trap stopped on it at ff and -40 C.
cref        ref_in       0        200f

* -----------------------------------------------------------------------------
* Logic inputs in LOCKED, through 1 kohm into 5 fF of route
* -----------------------------------------------------------------------------
* Without the route capacitance a logic node is faster than the time step
* and trap can lose convergence on it. High inputs rise with the supply.
v_ring_en   ring_en_src  0        pwl(0 0 {ramp} {vdd})
r_ring_en   ring_en_src  ring_en  1k
c_ring_en   ring_en      0        5f
v_n_sel0    n_sel0_src   0        pwl(0 0 {ramp} {vdd*n_sel0})
r_n_sel0    n_sel0_src   n_sel0   1k
c_n_sel0    n_sel0       0        5f
v_n_sel1    n_sel1_src   0        pwl(0 0 {ramp} {vdd*n_sel1})
r_n_sel1    n_sel1_src   n_sel1   1k
c_n_sel1    n_sel1       0        5f
v_pw0       pw0_src      0        pwl(0 0 {ramp} {vdd*pw0})
r_pw0       pw0_src      pw0      1k
c_pw0       pw0          0        5f
v_pw1       pw1_src      0        pwl(0 0 {ramp} {vdd*pw1})
r_pw1       pw1_src      pw1      1k
c_pw1       pw1          0        5f
v_inj_en    inj_en_src   0        pwl(0 0 {ramp} {vdd})
r_inj_en    inj_en_src   inj_en   1k
c_inj_en    inj_en       0        5f
v_cp_hi     cp_hi_src    0        pwl(0 0 {ramp} {vdd})
r_cp_hi     cp_hi_src    cp_hi    1k
c_cp_hi     cp_hi        0        5f
v_locked    locked_src   0        pwl(0 0 {ramp} {vdd})
r_locked    locked_src   locked   1k
c_locked    locked       0        5f
v_preset    preset_src   0        0
r_preset    preset_src   preset   1k
c_preset    preset       0        5f
v_mon_en    mon_en_src   0        0
r_mon_en    mon_en_src   mon_en   1k
c_mon_en    mon_en       0        5f
v_swap      swap_src     0        0
r_swap      swap_src     swap     1k
c_swap      swap         0        5f
v_cmp_clk   cmp_clk_src  0        0
r_cmp_clk   cmp_clk_src  cmp_clk  1k
c_cmp_clk   cmp_clk      0        5f
v_band0     band0_src    0        pwl(0 0 {ramp} {vdd*band0})
r_band0     band0_src    band0    1k
c_band0     band0        0        5f
v_band1     band1_src    0        pwl(0 0 {ramp} {vdd*band1})
r_band1     band1_src    band1    1k
c_band1     band1        0        5f
v_band2     band2_src    0        pwl(0 0 {ramp} {vdd*band2})
r_band2     band2_src    band2    1k
c_band2     band2        0        5f
v_band3     band3_src    0        pwl(0 0 {ramp} {vdd*band3})
r_band3     band3_src    band3    1k
c_band3     band3        0        5f
v_band4     band4_src    0        pwl(0 0 {ramp} {vdd*band4})
r_band4     band4_src    band4    1k
c_band4     band4        0        5f
v_band5     band5_src    0        pwl(0 0 {ramp} {vdd*band5})
r_band5     band5_src    band5    1k
c_band5     band5        0        5f
v_code0     code0_src    0        0
r_code0     code0_src    code0    1k
c_code0     code0        0        5f
v_code1     code1_src    0        0
r_code1     code1_src    code1    1k
c_code1     code1        0        5f
v_code2     code2_src    0        0
r_code2     code2_src    code2    1k
c_code2     code2        0        5f
v_code3     code3_src    0        0
r_code3     code3_src    code3    1k
c_code3     code3        0        5f
v_code4     code4_src    0        0
r_code4     code4_src    code4    1k
c_code4     code4        0        5f
v_code5     code5_src    0        0
r_code5     code5_src    code5    1k
c_code5     code5        0        5f

* start hold, divider reset and pump enable
v_start     start_src    0        pwl(0 {vdd} {start_release} {vdd} {start_release+20p} 0)
r_start     start_src    start    1k
c_start     start        0        5f
v_div_rst   div_rst_src  0        pwl(0 {vdd} {rst_release} {vdd} {rst_release+20p} 0)
r_div_rst   div_rst_src  div_rst  1k
c_div_rst   div_rst      0        5f
* cp_on = 0 keeps the pump disabled, as in the pilot runs
.if (cp_on > 0)
v_cp_en     cp_en_src    0        pwl(0 0 {cp_on} 0 {cp_on+20p} {vdd})
.else
v_cp_en     cp_en_src    0        0
.endif
r_cp_en     cp_en_src    cp_en    1k
c_cp_en     cp_en        0        5f

* -----------------------------------------------------------------------------
* Loads and the multiplier
* -----------------------------------------------------------------------------
* outputs into the PHY's 25 fF
cl_ck_i     ck_i         0        25f
cl_ck_q     ck_q         0        25f
cl_ck_ib    ck_ib        0        25f
cl_ck_qb    ck_qb        0        25f
cl_div_clk  div_clk      0        5f
cl_wide     wide         0        1f
cl_cmp_out  cmp_out      0        1f

xdut        ref_in ck_i ck_q ck_ib ck_qb div_clk wide cmp_out
+           ring_en start div_rst band0 band1 band2 band3 band4 band5
+           n_sel0 n_sel1 pw0 pw1 inj_en cp_en cp_hi locked preset
+           mon_en swap cmp_clk code0 code1 code2 code3 code4 code5
+           vdd 0 jacamar

* The run starts with uic from vctrl and the filter's zero node. vtop and
* vrep start where the running ring holds them. From 0 V they took 8 ns to
* settle through Crep, and the ring ran 1 % slow over the first reference
* edges, which the step comparison read as part of the loop's response.
.ic v(xdut.vctrl)={vctrl0} v(xdut.xfilter.zero)={vctrl0}
+   v(xdut.vtop)={vtop0} v(xdut.vrep)={vrep0}

.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step} uic
.end
