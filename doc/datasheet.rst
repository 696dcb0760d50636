.. =============================================================================
.. datasheet.rst            written by doc/datasheet.py, do not edit
.. =============================================================================

==============================================
jacamar injection-locked clock multiplier
==============================================

This datasheet was written by ``doc/datasheet.py`` from ``doc/datasheet_source.rst`` and the clean-clone CI run of commit e50ee2c.

1. Description
==============

jacamar multiplies a 400 MHz reference by N = 8, 10 or 12 and delivers four
quadrature clocks at 3.2, 4.0 or 4.8 GHz to the clock and strobe path of a
DRAM interface PHY. It is designed on the ASAP7 predictive FinFET kit for
0.7 V +-5 % and -40 to 125 C. No analog block is drawn, so every figure
below comes from the schematic (junction areas on every device and a wire
load on every local net), from the loop model fitted to the schematic's
own benches, or from the logic's OpenROAD flow.

A four-stage pseudo-differential inverter ring is realigned once per
reference period by a short pulse that shorts the ring pair ph0 and ph4.
A tri-state PFD and charge pump compare the reference, through a replica of
the ring's crossing stage, with the divided ring, and steer the ring's
bias current so that its free-running frequency is parked on N x fref. The
realignment then does almost no work, which keeps the reference spur and
the quadrature error low without trim. Coarse range comes from a 6-bit
capacitor band bank chosen at start-up by counting divided cycles against
the reference. The outputs are taken from the odd phases, one stage after
the switched pair, through crossing stages and tapered buffers. An XOR of
ck_i and ck_q, averaged by an RC and read by a successive-approximation
loop around a StrongARM comparator and a 6-bit resistor string, measures
the quadrature error on chip. The same cycle counter that selects the band
reads the output frequency, so production test needs no fast probe.

The signal flow is shown below.

::

    ref_in -> refbuf -> pulsegen --inj--------------------------> ring stage 0 switch (ph0 to ph4)
                           '--rep on vrep -> tapstage -> ref_tap -> divbuf -> pfd.ref
    ring ph0/ph4 -> tapstage -> tap0 -> divbuf -> divider (/N, retimed on ph0)
                                            -> div_pfd -> pfd.fb, div_clk -> logic
    ring ph1 ph3 ph5 ph7 -> tapstage x4 -> outbuf x4 -> ck_i ck_q ck_ib ck_qb (25 fF each)
                                              '-> monitor (XOR, RC) -> avg -> comparator <- dac
    pfd -> chargepump -> filter -> vctrl -> bias -> vtop -> ring
    logic: band[5:0] n_sel pw ring_en start div_rst inj_en cp_en cp_hi locked preset mon_en swap cmp_clk code[5:0]

2. Pins
=======

The pins of the macro, analog part and control logic together, are listed
below.

=================  =========  ==================================================
Pin                Direction  Function
=================  =========  ==================================================
ref_in             in         400 MHz reference, through refbuf
ck_i, ck_ib        out        in-phase clock and its complement, 25 fF each
ck_q, ck_qb        out        quadrature clock and its complement, 25 fF each
rst_n              in         asynchronous reset of the logic, active low
reg_addr[3:0]      in         register address, reference domain
reg_wdata[7:0]     in         register write data
reg_write          in         register write strobe, one reference cycle
reg_rdata[7:0]     out        register read data
vdd, vss           supply     0.665 to 0.735 V
=================  =========  ==================================================

The analog part and the logic meet on the internal nets below. They appear
as ports of ``spice/jacamar.sp`` and of ``rtl/jacamar_ctrl.sv``.

=================  ===============  ==============================================
Net                From             Function
=================  ===============  ==============================================
div_clk            divider          ring divided by N, the counter's clock
wide               pfd              up or dn outlasts the reset pulse by about 10 ps
cmp_out            comparator       monitor decision
band[5:0]          logic            capacitor band of the ring
n_sel[1:0]         logic            divide ratio: 00 for 8, 01 for 10, 10 for 12
pw[1:0]            logic            realign pulse width code, 00 at every N
ring_en, start     logic            ring supply enable and start hold
div_rst            logic            divider reset, released at TRACK entry
inj_en             logic            realign pulses on
cp_en, cp_hi       logic            pump on, and its LOCKED current and filter
locked, preset     logic            filter's LOCKED resistor, and vctrl held at the preset
mon_en, swap       logic            monitor on, and comparator inputs swapped
cmp_clk, code[5:0] logic            comparator clock and string code
=================  ===============  ==============================================

3. Operating modes
==================

After reset the sequencer runs the modes of the table below in order, and
the chip locks at N = 12 with no register write. Times are in reference
cycles of 2.5 ns.

======  ================  =========  =========================  ====================================================
Mode    Ring              Injection  Pump and filter            Leaves when
======  ================  =========  =========================  ====================================================
RESET   off               off        off, vctrl preset          reset released
BIAS    on, band 32       off        off, vctrl preset          32 cycles, the first 4 with the start hold
SEARCH  free-running      off        off, vctrl preset          6 binary steps and the neighbour check done
TRACK   PLL               off        TRACK current, 160 kohm    wide low for 32 cycles, or a band step after 250
LOCKED  injection locked  on         LOCKED current, R/11       two 64-cycle windows outside 64 +- 1 (to SEARCH)
FAIL    free-running      off        off                        reset or a register write
======  ================  =========  =========================  ====================================================

SEARCH holds vctrl at the preset through a transistor switch. Each step
sets the band, waits 4 cycles and counts div_clk over a window of 32
cycles for bits 5 to 3 and 64 cycles for bits 2 to 0. A count above the
window length keeps the bit that adds capacitance. The neighbour check
counts band c+1 over 64 cycles and keeps the count nearer 64. In TRACK,
if the count keeps its sign for two windows or the timeout passes, the
band steps once toward the count's sign and TRACK restarts. A second
failure, a count outside 64 +- 4 after SEARCH, or an absent div_clk enters
FAIL, which sets cal_fail. In LOCKED the lock flag rises after one
64-cycle window within 64 +- 1. Writing a new N returns to SEARCH.

The band is chosen once, at calibration, and held; in LOCKED only the
steered pair's fine range moves the ring. Lock therefore holds only while
temperature and supply stay near those of the calibration: a drift across
the specified range can take N x fref outside the held band's fine range,
which sets the loss flag and restarts the search, with the clock off
frequency until TRACK and LOCKED are reached again.

A monitor conversion starts on a write of CTRL with bit 6 set. It runs
two 6-bit successive-approximation conversions, the second with the
comparator's inputs swapped, waits six reference cycles after every code
change, and returns the sum of both codes in MON. Each pass keeps the
highest string tap below the XOR's average, so code 62, not the middle of
0 to 126, reads zero skew: the skew in degrees is (MON - 62) x 0.506,
positive with ck_q late. This is the reading that the monitor bench takes,
and the monitor row holds it to the direct measurement, the mean of the
rising-edge and falling-edge skews of ck_q against ck_i at vdd/2.

4. Registers
============

The registers sit on a simple bus in the reference domain and are listed
below.

=======  ======  =====================================================================
Address  Name    Contents
=======  ======  =====================================================================
0x0      CTRL    bit 0 enable, bits 2:1 n_sel (11 leaves N unchanged), bits 4:3 pw (read),
                 bit 5 band override enable, bit 6 monitor start (write) or busy (read)
0x1      BAND    band override value on write, chosen band on read (bits 5:0)
0x2      STATUS  bit 0 lock, bit 1 loss of lock (sticky, write 1 to clear),
                 bit 2 cal_fail, bits 5:3 mode (0 RESET to 5 FAIL)
0x3      COUNT   last 64-cycle count of div_clk, the frequency monitor (64 at lock)
0x4      MON     monitor result, 7 bits: the skew is (MON - 62) x 0.506 deg,
                 positive with ck_q late
=======  ======  =====================================================================

5. Electrical characteristics
=============================

The clean-clone CI run of commit e50ee2c ended SIGNOFF OPEN. Each row below gives the worst figure at each corner, over both temperature ends where the row is judged at both, with its source and the run's own status. Rows marked open stand in section 9.

+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| Row                | Parameter                                                                                                                                                                | Limit      | Unit       | Source              | tt      | ss      | ff      | Status                                                                                                                                                                             |
+====================+==========================================================================================================================================================================+============+============+=====================+=========+=========+=========+====================================================================================================================================================================================+
| cp_mismatch        | Up against down current of the pump, worst over 0.2 V to vdd - 0.2 V and both modes                                                                                      | -5 to 5    | %          | schematic           | 0.096   | 0.319   | 0.047   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| cp_reset_charge    | Net charge of the reset pulse in ps of the selected current, worst over the output range                                                                                 | -1 to 1    | ps         | schematic           | 5.705   | 6.671   | 6.651   | missed on the schematic                                                                                                                                                            |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| cp_startup         | Time from the supply ramp until the pump's replica and dummy nodes follow out within 5 mV (the whole-chip decks enable the pump on the first reference edge after 18 ns) | <= 20      | ns         | schematic           | 12.48   | 17.25   | 8.088   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock_tt            | Lock at N = 12, typical corner, phase drift over the last 10 reference cycles                                                                                            | <= 3.6     | deg        | schematic           | 1.695   | -       | -       | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock               | Lock at N = 12, every corner, phase drift over the last 10 reference cycles                                                                                              | <= 3.6     | deg        | schematic           | 1.695   | 1.62    | 1.204   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock_count         | Output cycles per reference cycle over the last 10 reference cycles                                                                                                      | = 12       | cycles     | schematic           | 12      | 12      | 12      | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock_correction    | Sign of the first injection corrections against the starting phase error (+1 reduces it)                                                                                 | >= 1       | sign       | schematic           | 1       | 1       | 1       | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock_step          | Phase error at the first reference edge of the loop run                                                                                                                  | >= 30      | deg        | schematic           | 57.74   | 64.15   | 63.34   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock_residual      | Largest injection correction over the last 10 reference edges, which the tracking loop must keep small                                                                   | <= 0.018   | cycle      | schematic           | 0.00165 | 0.00439 | 0.00533 | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock_wide          | Reference cycles with the PFD's wide flag high among the last 10                                                                                                         | <= 0       | cycles     | schematic           | 0       | 0       | 0       | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| spur               | Reference spur at 400 MHz offset, N = 12                                                                                                                                 | <= -35     | dBc        | schematic           | -60.97  | -45.95  | -45.49  | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| power              | Supply power at 4.8 GHz, monitor idle                                                                                                                                    | <= 7       | mW         | schematic           | 1.365   | -       | -       | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| power_stretch      | Supply power at 4.8 GHz, monitor idle (stretch)                                                                                                                          | <= 5       | mW         | schematic           | 1.365   | -       | -       | stretch, met on the schematic (stretch)                                                                                                                                            |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| agreement          | Model against transistors on the reference phase step, largest difference over 20 edges                                                                                  | <= 20      | %          | model and schematic | 13.01   | 16.96   | 26.04   | missed on the schematic                                                                                                                                                            |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| band_low           | Lowest frequency reached by the bands                                                                                                                                    | <= 3.2     | GHz        | schematic           | 1.741   | 1.088   | 2.795   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| band_high          | Highest frequency reached by the bands                                                                                                                                   | >= 4.8     | GHz        | schematic           | 7.04    | 5.518   | 8.676   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| band_overlap       | Smallest overlap of adjacent bands, share of the band range                                                                                                              | >= 10      | %          | schematic           | 60.78   | 49.48   | 70.76   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| quadrature         | Quadrature error, worst of the mismatch seeds, no trim                                                                                                                   | <= 4       | deg        | schematic, 16 seeds | 1.125   | 1.828   | 0.859   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| duty_low           | Lowest duty cycle of the four outputs, worst of the mismatch seeds                                                                                                       | >= 47      | %          | schematic, 16 seeds | 50.49   | 50.13   | 50.52   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| duty_high          | Highest duty cycle of the four outputs, worst of the mismatch seeds                                                                                                      | <= 53      | %          | schematic, 16 seeds | 52.57   | 52.81   | 52.3    | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| jitter             | Integrated jitter 10 kHz to 200 MHz at 4.8 GHz, estimate from simulated device noise                                                                                     | <= 4       | ps         | model               | 0.7644  | 1.189   | 0.687   | met on the schematic; the figures leave out the bias block's noise on vtop, and with it counted the jitter row fails at ss (signoff/pending, jitter_bias_noise)                    |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| jitter_stretch     | Integrated jitter 10 kHz to 200 MHz at 4.8 GHz (stretch)                                                                                                                 | <= 3       | ps         | model               | 0.7644  | 1.189   | 0.687   | stretch, met on the schematic (stretch); the figures leave out the bias block's noise on vtop, and with it counted the jitter row fails at ss (signoff/pending, jitter_bias_noise) |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| lock_time          | Reset to lock flag, band search included, worst over the target's position across one band step                                                                          | <= 2       | us         | model               | 1.593   | 1.735   | 1.485   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| phase_margin       | Tracking-loop phase margin, injection on (LOCKED)                                                                                                                        | >= 55      | deg        | model               | 86.53   | 79.1    | 81.54   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| track_phase_margin | Phase margin with injection off (TRACK), sampling delay included                                                                                                         | >= 45      | deg        | model               | 56.63   | 58.31   | 56.11   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| bandwidth_tt       | Tracking-loop open-loop unity-gain frequency, injection on, typical corner                                                                                               | 3.6 to 4.4 | MHz        | model               | 4.351   | -       | -       | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| bandwidth          | Tracking-loop open-loop unity-gain frequency, injection on, over corners                                                                                                 | 2 to 8     | MHz        | model               | 4.351   | 4.318   | 6.383   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| monitor            | Monitor reading against the direct skew measurement, after offset cancellation, worst case                                                                               | <= 2.5     | deg        | schematic, 16 seeds | 1.543   | 2.28    | 1.269   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| monitor_range      | Smallest of the largest positive and negative skews read                                                                                                                 | >= 20      | deg        | schematic, 16 seeds | 24.99   | 22.5    | 24.99   | met on the schematic                                                                                                                                                               |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| logic_bench        | Failed cases of the self-checking bench around the model                                                                                                                 | <= 0       | cases      | RTL in Icarus       | 0       | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| logic_cases        | Cases run by the self-checking bench, the failed calibration among them                                                                                                  | >= 4       | cases      | RTL in Icarus       | 34      | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| reset_test         | Unknown output bits after reset in Icarus                                                                                                                                | <= 0       | bits       | RTL in Icarus       | 0       | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| setup_slack        | Worst setup slack, slow and fast corners, 5 % derate                                                                                                                     | >= 0       | ps         | OpenROAD flow       | 443.2   | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| hold_slack         | Worst hold slack, slow and fast corners, 5 % derate                                                                                                                      | >= 0       | ps         | OpenROAD flow       | 24.22   | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| route              | Violations left by the detailed router                                                                                                                                   | <= 0       | violations | OpenROAD flow       | 0       | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| flow_derate        | On-chip variation derate applied in the flow's timing                                                                                                                    | >= 5       | %          | OpenROAD flow       | 5       | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| flow_period        | Reference clock period constrained in the flow                                                                                                                           | <= 2.5     | ns         | OpenROAD flow       | 2.5     | -       | -       | met                                                                                                                                                                                |
+--------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------+------------+---------------------+---------+---------+---------+------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+

The planted faults of the same run are listed below. 4 of 4 were caught.

+--------------+--------+----------------------------------------------------------------------------------------------------------------+
| Fault        | Status | Sign-off's reading                                                                                             |
+==============+========+================================================================================================================+
| search_sign  | pass   | caught by spec:logic_bench: 12 cases (at most 0) at tt                                                         |
+--------------+--------+----------------------------------------------------------------------------------------------------------------+
| cp_ratio     | pass   | caught by spec:bandwidth_tt: 7.492 MHz (at least 3.6, at most 4.4) at tt                                       |
+--------------+--------+----------------------------------------------------------------------------------------------------------------+
| ring_latch   | pass   | caught by spec:band_high: 3.73052 GHz (at least 4.8) at ss temp=125; 6 values from 3.7305 to 7.1495, 3 outside |
+--------------+--------+----------------------------------------------------------------------------------------------------------------+
| flow_density | pass   | caught by spec:route: 2 violations (at most 0) at tt                                                           |
+--------------+--------+----------------------------------------------------------------------------------------------------------------+

6. Plots
========

The band tuning curves at tt and 25 C are shown below. Each plot's title
names the run that drew it.

.. image:: tuning_tt.png

The lock transient of the tt loop run, vctrl and the phase before each
realign pulse, is shown below.

.. image:: lock_tt.png

The model's phase noise by source at ss, the worst corner for jitter, is
shown below. It is an estimate from simulated sensitivities
and device noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. It leaves out the bias block's noise on
vtop, which reaches the ring's header current unfiltered through the
15 x mirror; with that noise counted the jitter row fails at ss
(signoff/pending, jitter_bias_noise).

.. image:: phase_noise.png

The routed control logic from the OpenROAD flow is shown below.

.. image:: logic_layout.png

7. Wire-load margins
====================

Every row was run again with each local net's wire load doubled (make wireload after the clean-clone CI run of commit 3cd548b, before the generator of design notes 3.14, the bias unit of 5.13 and the pump dummies of 1.10). The margins at both loads are listed below, positive inside the limit; a missing figure is a run that gave none.

==================  ===========  ===============  =======  =======  ========  ========  =========
row                 corner       limit            wire 1   wire 2   margin 1  margin 2  move
==================  ===========  ===============  =======  =======  ========  ========  =========
cp_mismatch         tt           -5 to 5 %        0.096    0.096    +4.904    +4.904    +0
cp_mismatch         ss           -5 to 5 %        0.319    0.319    +4.681    +4.681    +0
cp_mismatch         ff           -5 to 5 %        0.047    0.047    +4.953    +4.953    +0
cp_reset_charge     tt           -1 to 1 ps       6.152    5.562    -5.152    -4.562    +0.59
cp_reset_charge     ss           -1 to 1 ps       7.164    5.716    -6.164    -4.716    +1.448
cp_reset_charge     ff           -1 to 1 ps       7.486    6.753    -6.486    -5.753    +0.733
cp_startup          tt           <= 20 ns         12.48    12.41    +7.518    +7.588    +0.07
cp_startup          ss           <= 20 ns         17.24    17.26    +2.758    +2.738    -0.02
cp_startup          ff           <= 20 ns         8.088    8.078    +11.91    +11.92    +0.01
lock_tt             tt           <= 3.6 deg       1.872    1.26     +1.728    +2.34     +0.612
lock                tt           <= 3.6 deg       1.872    1.26     +1.728    +2.34     +0.612
lock                ss           <= 3.6 deg       1.534    98.1     +2.066    -94.5     -96.57
lock                ff           <= 3.6 deg       0.629    0.825    +2.971    +2.775    -0.196
lock_count          tt           = 12 cycles      12       12       +0        +0        +0
lock_count          ss           = 12 cycles      12       12       +0        +0        +0
lock_count          ff           = 12 cycles      12       12       +0        +0        +0
lock_correction     tt           >= 1 sign        1        1        +0        +0        +0
lock_correction     ss           >= 1 sign        1        1        +0        +0        +0
lock_correction     ff           >= 1 sign        1        1        +0        +0        +0
lock_step           tt           >= 30 deg        52.91    70.12    +22.91    +40.12    +17.21
lock_step           ss           >= 30 deg        59.18    41.59    +29.18    +11.59    -17.59
lock_step           ff           >= 30 deg        47.9     53.63    +17.9     +23.63    +5.73
lock_residual       tt           <= 0.018 cycle   0.00463  0.01149  +0.01337  +0.00651  -0.00686
lock_residual       ss           <= 0.018 cycle   0.00184  0.02736  +0.01616  -0.00936  -0.02552
lock_residual       ff           <= 0.018 cycle   0.01447  0.01385  +0.00353  +0.00415  +0.00062
lock_wide           tt           <= 0 cycles      0        0        +0        +0        +0
lock_wide           ss           <= 0 cycles      0        4        +0        -4        -4
lock_wide           ff           <= 0 cycles      0        0        +0        +0        +0
spur                tt           <= -35 dBc       -46.74   -38.31   +11.74    +3.31     -8.43
spur                ss           <= -35 dBc       -46.38   -31.86   +11.38    -3.14     -14.52
spur                ff           <= -35 dBc       -35.55   -37.11   +0.55     +2.11     +1.56
power               tt           <= 7 mW          1.355    1.365    +5.645    +5.635    -0.01
power_stretch       -            <= 5 mW          missing  missing  -         -         -
agreement           tt           <= 20 %          13.83    missing  +6.17     -         -
agreement           ss           <= 20 %          56.56    missing  -36.56    -         -
agreement           ff           <= 20 %          27.56    missing  -7.56     -         -
band_low            tt temp=-40  <= 3.2 GHz       1.741    1.739    +1.459    +1.461    +0.00283
band_low            tt temp=125  <= 3.2 GHz       1.575    1.572    +1.625    +1.628    +0.00266
band_low            ss temp=-40  <= 3.2 GHz       1.088    1.086    +2.112    +2.114    +0.00198
band_low            ss temp=125  <= 3.2 GHz       0.9981   0.9963   +2.202    +2.204    +0.001803
band_low            ff temp=-40  <= 3.2 GHz       2.795    2.791    +0.4049   +0.4093   +0.00442
band_low            ff temp=125  <= 3.2 GHz       2.484    2.48     +0.7159   +0.7197   +0.00385
band_high           tt temp=-40  >= 4.8 GHz       8.595    8.225    +3.795    +3.425    -0.3693
band_high           tt temp=125  >= 4.8 GHz       7.039    6.751    +2.239    +1.951    -0.2877
band_high           ss temp=-40  >= 4.8 GHz       6.643    6.271    +1.843    +1.471    -0.3718
band_high           ss temp=125  >= 4.8 GHz       5.517    5.223    +0.717    +0.4227   -0.2943
band_high           ff temp=-40  >= 4.8 GHz       10.67    10.35    +5.875    +5.551    -0.3232
band_high           ff temp=125  >= 4.8 GHz       8.674    8.422    +3.874    +3.622    -0.2513
band_overlap        tt temp=-40  >= 10 %          70.02    71.92    +60.02    +61.92    +1.901
band_overlap        tt temp=125  >= 10 %          60.81    62.8     +50.81    +52.8     +1.988
band_overlap        ss temp=-40  >= 10 %          62.16    64.46    +52.16    +54.46    +2.304
band_overlap        ss temp=125  >= 10 %          49.53    52.14    +39.53    +42.14    +2.606
band_overlap        ff temp=-40  >= 10 %          77.1     78.92    +67.1     +68.92    +1.824
band_overlap        ff temp=125  >= 10 %          70.75    72.5     +60.75    +62.5     +1.747
quadrature          tt           <= 4 deg         1.205    missing  +2.795    -         -
quadrature          ss           <= 4 deg         1.845    missing  +2.155    -         -
quadrature          ff           <= 4 deg         0.834    missing  +3.166    -         -
duty_low            tt           >= 47 %          50.42    missing  +3.422    -         -
duty_low            ss           >= 47 %          50.07    missing  +3.072    -         -
duty_low            ff           >= 47 %          50.29    missing  +3.291    -         -
duty_high           tt           <= 53 %          52.5     missing  +0.496    -         -
duty_high           ss           <= 53 %          52.78    missing  +0.219    -         -
duty_high           ff           <= 53 %          52.33    missing  +0.67     -         -
jitter              tt           <= 4 ps          0.7905   missing  +3.21     -         -
jitter              ss           <= 4 ps          1.246    missing  +2.754    -         -
jitter              ff           <= 4 ps          0.701    missing  +3.299    -         -
jitter_stretch      -            <= 3 ps          missing  missing  -         -         -
lock_time           tt           <= 2 us          1.593    missing  +0.407    -         -
lock_time           ss           <= 2 us          1.735    missing  +0.265    -         -
lock_time           ff           <= 2 us          1.485    missing  +0.515    -         -
phase_margin        tt           >= 55 deg        86.03    missing  +31.03    -         -
phase_margin        ss           >= 55 deg        76.68    missing  +21.68    -         -
phase_margin        ff           >= 55 deg        81.42    missing  +26.42    -         -
track_phase_margin  tt           >= 45 deg        56.63    missing  +11.63    -         -
track_phase_margin  ss           >= 45 deg        58.31    missing  +13.31    -         -
track_phase_margin  ff           >= 45 deg        56.11    missing  +11.11    -         -
bandwidth_tt        tt           3.6 to 4.4 MHz   4.339    missing  +0.061    -         -
bandwidth           tt           2 to 8 MHz       4.339    missing  +2.339    -         -
bandwidth           ss           2 to 8 MHz       4.519    missing  +2.519    -         -
bandwidth           ff           2 to 8 MHz       6.256    missing  +1.744    -         -
monitor             tt           <= 2.5 deg       1.543    1.531    +0.957    +0.969    +0.012
monitor             ss           <= 2.5 deg       2.28     2.783    +0.22     -0.283    -0.503
monitor             ff           <= 2.5 deg       1.269    1.269    +1.231    +1.231    +0
monitor_range       tt           >= 20 deg        24.99    22.49    +4.99     +2.49     -2.5
monitor_range       ss           >= 20 deg        22.5     10       +2.5      -10       -12.5
monitor_range       ff           >= 20 deg        24.99    24.99    +4.99     +4.99     +0
logic_bench         tt           <= 0 cases       0        0        +0        +0        +0
logic_cases         tt           >= 4 cases       34       34       +30       +30       +0
reset_test          tt           <= 0 bits        0        0        +0        +0        +0
setup_slack         tt           >= 0 ps          443.2    443.2    +443.2    +443.2    +0
hold_slack          tt           >= 0 ps          24.22    24.22    +24.22    +24.22    +0
route               tt           <= 0 violations  0        0        +0        +0        +0
flow_derate         tt           >= 5 %           5        5        +0        +0        +0
flow_period         tt           <= 2.5 ns        2.5      2.5      +0        +0        +0
==================  ===========  ===============  =======  =======  ========  ========  =========

8. Crossing runs
================

The block benches were run where process, temperature, supply and passives cross (make crossings on commit ea3b57d, before the same changes). RC is the resistor and capacitor scale of the run. The judged rows are listed below.

====================================  ==========================  ===============  ==========================  =====  =======  ===========
block                                 crossing                    row              figure                      value  limit    status
====================================  ==========================  ===============  ==========================  =====  =======  ===========
ring and crossing stage               ss, 125 C, 0.665 V, RC 0.8  band_low         ring.fmin_ghz               1.377  <= 3.2   met
ring and crossing stage               ss, 125 C, 0.665 V, RC 0.8  band_high        ring.fmax_ghz               5.632  >= 4.8   met
ring and crossing stage               ss, 125 C, 0.665 V, RC 0.8  band_overlap     ring.overlap_pct            60.86  >= 10    met
ring and crossing stage               ff, -40 C, 0.735 V, RC 1.2  band_low         ring.fmin_ghz               2.053  <= 3.2   met
ring and crossing stage               ff, -40 C, 0.735 V, RC 1.2  band_high        ring.fmax_ghz               10.55  >= 4.8   met
ring and crossing stage               ff, -40 C, 0.735 V, RC 1.2  band_overlap     ring.overlap_pct            70.18  >= 10    met
ring start-up                         ss, 125 C, 0.665 V, RC 0.8  -                3 figures                   -      -        ran, no row
ring start-up                         ff, -40 C, 0.735 V, RC 1.2  -                3 figures                   -      -        ran, no row
charge pump                           ss, 125 C, 0.665 V, RC 0.8  cp_mismatch      chargepump.mismatch_pct     0.469  -5 to 5  met
charge pump                           ss, 125 C, 0.665 V, RC 0.8  cp_reset_charge  chargepump.reset_charge_ps  5.897  -1 to 1  missed
charge pump                           ss, 125 C, 0.665 V, RC 0.8  cp_startup       chargepump.startup_ns       8.628  <= 20    met
charge pump                           ff, -40 C, 0.735 V, RC 1.2  cp_mismatch      chargepump.mismatch_pct     0.036  -5 to 5  met
charge pump                           ff, -40 C, 0.735 V, RC 1.2  cp_reset_charge  chargepump.reset_charge_ps  7.968  -1 to 1  missed
charge pump                           ff, -40 C, 0.735 V, RC 1.2  cp_startup       chargepump.startup_ns       16.84  <= 20    met
PFD                                   ss, -40 C, 0.665 V, RC 1.2  -                12 figures                  -      -        ran, no row
PFD                                   ff, 125 C, 0.665 V, RC 0.8  -                12 figures                  -      -        ran, no row
PFD                                   ss, 125 C, 0.665 V, RC 0.8  -                12 figures                  -      -        ran, no row
PFD                                   ff, -40 C, 0.735 V, RC 1.2  -                12 figures                  -      -        ran, no row
divider                               ss, -40 C, 0.665 V, RC 1.2  -                4 figures                   -      -        ran, no row
divider                               ff, 125 C, 0.665 V, RC 0.8  -                4 figures                   -      -        ran, no row
divider                               ss, 125 C, 0.665 V, RC 0.8  -                4 figures                   -      -        ran, no row
divider                               ff, -40 C, 0.735 V, RC 1.2  -                4 figures                   -      -        ran, no row
reference buffer and pulse generator  ss, -40 C, 0.665 V, RC 1.2  -                17 figures                  -      -        ran, no row
reference buffer and pulse generator  ff, 125 C, 0.665 V, RC 0.8  -                17 figures                  -      -        ran, no row
reference buffer and pulse generator  ss, 125 C, 0.665 V, RC 0.8  -                17 figures                  -      -        ran, no row
reference buffer and pulse generator  ff, -40 C, 0.735 V, RC 1.2  -                17 figures                  -      -        ran, no row
output buffer                         ss, -40 C, 0.665 V, RC 1.2  -                6 figures                   -      -        ran, no row
output buffer                         ff, 125 C, 0.665 V, RC 0.8  -                6 figures                   -      -        ran, no row
output buffer                         ss, 125 C, 0.665 V, RC 0.8  -                6 figures                   -      -        ran, no row
output buffer                         ff, -40 C, 0.735 V, RC 1.2  -                6 figures                   -      -        ran, no row
quadrature monitor                    ss, -40 C, 0.665 V, RC 1.2  monitor          monitor.error_deg           1.776  <= 2.5   met
quadrature monitor                    ss, -40 C, 0.665 V, RC 1.2  monitor_range    monitor.skew_span_deg       24.99  >= 20    met
quadrature monitor                    ff, 125 C, 0.665 V, RC 0.8  monitor          monitor.error_deg           2.287  <= 2.5   met
quadrature monitor                    ff, 125 C, 0.665 V, RC 0.8  monitor_range    monitor.skew_span_deg       22.49  >= 20    met
quadrature monitor                    ss, 125 C, 0.665 V, RC 0.8  monitor          monitor.error_deg           2.283  <= 2.5   met
quadrature monitor                    ss, 125 C, 0.665 V, RC 0.8  monitor_range    monitor.skew_span_deg       19.99  >= 20    missed
quadrature monitor                    ff, -40 C, 0.735 V, RC 1.2  monitor          monitor.error_deg           1.269  <= 2.5   met
quadrature monitor                    ff, -40 C, 0.735 V, RC 1.2  monitor_range    monitor.skew_span_deg       24.99  >= 20    met
====================================  ==========================  ===============  ==========================  =====  =======  ===========

9. Open rows
============

Every row, part and fault that is not met or not built is listed below, with its figure and reason, exactly as signoff/pending holds it.

+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| Item                         | Figure and reason                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                   |
+==============================+=====================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================+
| jacamar:spec:agreement       | model against transistors on the reference phase steps, worse of the lead and the late step: 13.01, 16.96 and 26.04 % at tt, ss and ff against 20 % (lead 13.01, 16.96 and 26.04 %, late 12.23, 9.49 and 8.16 %; clean-clone CI run of commit a2cd23b, the same as the loop runs of doc/design_notes.rst 3.14 on commit d90de2d, schematic); attempt 1 in doc/design_notes.rst 8.9, attempt 2 in 8.10 and 10.10, attempt 3 in 8.11, and a re-reading on the model with the PFD on the phase before the pulse, the late step aimed from the run and the late step on the chip's own ring law in 8.12 and 8.13; the model's three-point law near lock (design review H1) is the next step; ff stays open                                                                                                                                                                                                                                                              |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| jacamar:spec:cp_reset_charge | reset-pulse charge 5.71, 6.67 and 6.65 ps at tt, ss and ff (worst of TRACK and LOCKED, the TRACK one at every corner; clean-clone CI run of commit a2cd23b, charge-pump bench on the pump dummies of doc/design_notes.rst 1.10, schematic) against +-1 ps, and 5.897 and 7.968 ps at the crossings ss, 125 C, RC 0.8 and ff, -40 C, RC 1.2 before the dummies (make crossings on commit ea3b57d); attempts in doc/design_notes.rst 1.3 and 1.8 (switch sizes 3 to 20 fins, replica trim, buffer loads, cancelling dummies, halved cascodes), the 12-fin LOCKED pump in 1.9 and the gate-kick dummies in 1.10                                                                                                                                                                                                                                                                                                                                                        |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| wireload                     | make wireload has not run on the generator of doc/design_notes.rst 3.14 (the whole wire = 2 table belongs to the noise, mismatch and wire-load work). Loop runs at wire = 2 on commit d90de2d (3.14, outside CI) lock at tt and ff (spur -48.87 and -41.64 dBc), while at ss the model part stops on its PFD zero run, whose balance lies 24.2 deg from the three-point law's zero (design review H1), so the reference step goes unaimed from a ring still 31 deg from its settled phase and the ring slips (drift 155.7 deg, spur -40.15 dBc), while the same step on edge 35 of 65 cycles lands 62.7 deg behind the settled phase and holds (drift 0.70 deg, spur -42.72 dBc); the quadrature bench at ss with wire = 2 parks every seed with the bias unit of 5.13 but reads duty_high 53.012 % (seed05, 53.010 % before that change) against 53 %; the monitor at ss read 2.783 deg with a range of 10 deg at wire = 2 on commit 3cd548b and has not run again |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| crossing_runs                | the quadrature bench has not run at the crossings, and make crossings (commit ea3b57d, before the generator of doc/design_notes.rst 3.14, the bias unit of 5.13 and the pump dummies of 1.10) missed cp_reset_charge (5.897 and 7.968 ps at ss, 125 C, RC 0.8 and ff, -40 C, RC 1.2) and monitor_range (19.99 deg at ss, 125 C, RC 0.8), both open rows (doc/design_notes.rst 12); the loop bench at the passive crossings ss, RC 0.8 and ff, RC 1.2 locks on commit d90de2d (spur -50.65 and -54.07 dBc, 3.14)                                                                                                                                                                                                                                                                                                                                                                                                                                                     |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| jitter_bias_noise            | the jitter row (at most 4 ps rms, model) fails at ss once the bias block's noise on vtop is counted, and the 3 ps stretch aim at tt and ss; the model's 0.7644, 1.189 and 0.687 ps at tt, ss and ff (clean-clone CI run of commit a2cd23b), which the datasheet and README give, count only the ring's own devices, the reference, the pump and the filter; the bias block mirrors its 12-fin diode into the ring's 180-fin header (15 x) and nothing filters vbr, so the noise of the diode side (reference, vmid divider, steered pair, fixed leg) reaches the ring's current unfiltered; that the row fails comes from a .noise estimate of the bias block added to the model's noise, not from a bench or run of this project; no bench weights that noise until the model source of review_m3_ring_noise is built                                                                                                                                              |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| review_m3_ring_noise         | the model weights the ring's flicker after pooling each node's NMOS and PMOS noise, and the bias block's noise on vtop is no source of the model (design review M3); not built                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                      |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| review_m4_mismatch           | the monitor bench writes its mismatch into the subcircuit definitions, so the four output buffers carry identical draws (design review M4); not built                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                               |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| review_m6_sampling           | the noise model reads the ring's increment spectrum up to 3.9 dB low near fref/2 and leaves out the noise between pulses (design review M6); not built                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                              |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| review_pw_fixed              | realignment factor with pw = 00 and the 5-fin switch, N = 12: 0.285 tt, 0.146 ss, 0.313 ff (model bench in the clean-clone CI run of commit a2cd23b, jump read at the next reference edge); ss stays under 0.25; attempts: pulse codes 00 to 11, a 3-fin slvt switch, 3, 4, 5 and 6-fin switches (doc/design_notes.rst 3.8 and 6.6), a rebuilt pulse generator (3.12), a pulse built from band-tracked ring copies, which read 0.187, 0.256 and 0.180 but moved the LOCKED crossing out of its rows (3.13), and the generator at four times its fins (3.14)                                                                                                                                                                                                                                                                                                                                                                                                         |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| loop_gain_witness            | the LOCKED crossing with the PFD slope and pump charge fitted on the loop run reads 3.54, 3.66 and 5.44 MHz at tt, ss and ff, 18.8, 15.8 and 14.6 % below the loop bench's model (4.36, 4.35 and 6.37 MHz), against the 10 % aimed at (clean-clone CI run of commit a2cd23b and the loop runs of doc/design_notes.rst 3.14); the fit starts at the pump's start-up edges and runs one line across both signs of excess (design review H3), which the work on the law near lock mends                                                                                                                                                                                                                                                                                                                                                                                                                                                                                |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| late_step_aim_ss             | the aimed step lands at -46.4, -49.1 and -51.0 deg at tt, ss and ff against -45 (clean-clone CI run of commit a2cd23b), because the run's phase at the step's edge still moves and the settled phase is estimated from the model's response (doc/design_notes.rst 8.13 and 8.14)                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                    |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| review_g2_mismatch_seeds     | the ss loop with quadrature seed09 (make quadrature-loop, outside CI) slipped after its step, which reached -78.6 deg from the replica crossing where the nominal die's reached -75.8 and held (drift 26.9 deg, spur -27.8 dBc), while seed00 held (spur -44.84 dBc); design review G2, doc/design_notes.rst 8.15; not run again on the generator of 3.14                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                           |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| review_g6_lag_side           | the late-side hold range from the settled phase reads 56.96, 55.74 and 64.16 deg at tt, ss and ff (model bench in the clean-clone CI run of commit a2cd23b) against the 70 deg aimed at, because the realignment law repeats every half cycle and its advance lobe spans 44 to 52 deg of it (doc/design_notes.rst 8.15); the loop bench at ss, -40 C, 0.665 V on commit d90de2d parks at -36.7 deg with +0.015 cycle of correction and slips after its unaimed step (drift 115.4 deg, spur -27.49 dBc, 3.14), as it did on the generator before (+0.0116 cycle, drift 116.9 deg), while ff, 125 C, 0.665 V locks (drift 0.56 deg, spur -46.09 dBc, 3.14); design review G6                                                                                                                                                                                                                                                                                          |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| pump_offset_readings         | the pump's offset charge at zero PFD excess reads -1.0, -0.2 and -0.3 aC at tt, ss and ff in the pump standing-charge deck (1 ps steps), -3.49, -3.84 and -6.12 aC as the loop bench's own intercept (4 ps steps) and +5.25, +3.63 and +9.16 aC in the model's pump deck, which the model takes into its settled phase; at ff they differ by 15 aC, about 3 deg of the model's settled phase (doc/design_notes.rst 1.10 and 3.14, runs of 22 Dec on commit d90de2d)                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                 |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| monitor_cpu_time             | the monitor bench took 235, 986 and 245 CPU-seconds at tt, ss and ff in the clean-clone CI run of commit a2cd23b, against about 8 minutes; the one whole transient at ss, at the readout's 15 ns waits on the worst seed, takes about 680 s of it (doc/design_notes.rst 13.8, 13.10 and 13.11)                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                      |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
| monitor_range_rc08           | monitor_range reads 19.99 deg against 20 deg at ss, 125 C, 0.665 V and RC 0.8 (make crossings on commit ea3b57d, monitor bench at that crossing, schematic, outside CI); attempts: a 10:14-fin XOR driver, 100 kohm with 0.15 pF (doc/design_notes.rst 13.9)                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                        |
+------------------------------+---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+
