.. =============================================================================
.. datasheet_source.rst     datasheet text, filled in by doc/datasheet.py
.. =============================================================================

{{banner}}

==============================================
jacamar injection-locked clock multiplier
==============================================

{{provenance}}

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

{{verdict}}

{{characteristics}}

{{faults}}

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

{{wireload}}

8. Crossing runs
================

{{crossings}}

9. Open rows
============

{{pending}}
