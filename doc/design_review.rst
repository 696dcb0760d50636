===========================
jacamar design review table
===========================

1. Findings
===========

The plan of the multiplier was reviewed before design by readers who had
only the requirements and the plan, and who worked concrete failing cases
through it. Each finding below is stated with its failing case, its
severity, the fix that the design carries, and the test or run that covers
it. A row whose covering test belongs to a part that is not built yet says
so, and that part stands in ``signoff/pending``.

.. list-table:: Findings from the first review of the plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A frequency counter clocked by the 400 MHz reference sees only the
       alias of div_clk, so a ring 2 % fast reads 1 or 2 counts and the
       band search runs to band 0.
     - serious
     - freq_counter counts on div_clk itself with an asynchronous reset, its
       window is opened and closed through a synchroniser, and a timeout
       reports 0 when div_clk is absent.
     - Logic bench cases counter_ratios, div_clk_absent and no_band_fast,
       and the Icarus reset test with div_clk held still.
   * - R2
     - The filter of the first plan crossed over at 15.1 MHz with injection
       on, because its zero at 3 MHz leaves a flat gain of 1.45, and at
       27 MHz with 30 deg with injection off.
     - serious
     - The charge pump and filter switch with the mode. The plan's 22 uA
       with R/8 and 5 uA with 115 kohm became 4.9 uA with R/11 in LOCKED
       and 1.6 uA with 160 kohm in TRACK, C1 0.45 pF and C2 0.025 pF, once
       the ring gain, the realignment factor and the PFD's gain on the phase
       before the pulse were measured on junction-correct netlists (design
       notes 1.5, 1.6, 1.9, 8.12, 10.5 and 10.8). Both are built in
       ``chargepump`` (cp_hi) and ``filter`` (locked).
     - Rows bandwidth, bandwidth_tt, phase_margin and track_phase_margin of
       the model bench at every corner. A pytest of the model's crossover on
       the first-cut values gives 15.1 MHz.
   * - R3
     - A bank spanning 2.3:1 with no allowance for the capacitor spread
       leaves the slowest band above 3.2 GHz at ff.
     - serious
     - A 6-bit bank sized for a 3:1 span with cscale applied, and ring
       current derived from ratios rather than an absolute resistor.
     - Ring bench at every corner, at -40 C and 125 C (rows band_low,
       band_high, band_overlap).
   * - R4
     - The ring swings only to vtop, so VDD-referenced inverters on its taps
       trip near the top of the swing, losing div_clk and skewing duty; the
       same offset on one side of the PFD alone gave a -33 dBc spur.
     - serious
     - A crossing stage (``tapstage``) on every ring tap and in the
       reference's replica path to the PFD.
     - Loop bench (residual correction per edge, row spur). Duty from the
       quadrature bench (``make quadrature``, schematic, not in CI): 49.59
       to 52.42 % at tt and 48.80 to 52.91 % at ss over 16 seeds, ff only
       for seeds 0 to 4 (note 14.5).
   * - R5
     - A 2-fin first stage in the output buffer switching on the ring's slow
       edge gives 2.1 deg sigma between I and Q.
     - serious
     - The buffer's first stage is the crossing stage with 16-fin inputs,
       and its tail, mirror and inverters are sized from each device's
       share of the error (note 14.8).
     - Quadrature bench with 16 seeds, in CI. The first cell read 2.96 deg
       at tt and 4.40 deg at ss, 4.27 deg of it from the crossing stages
       (note 14.1). The resized cell read 1.49 and 2.07 deg at tt and ss
       (clean-clone CI run of commit 34df9be) and 1.01 deg at ff
       (``make quadrature`` on the same netlists).
   * - R6
     - A quadrature bench with no tracking loop leaves mismatch-detuned
       seeds outside the injection lock range.
     - serious
     - The bench parks each seed before injection and then runs at least 12
       injected edges.
     - Quadrature bench (``make quadrature``): each seed is parked by free
       runs and a secant, with a third run where the secant lands far
       (note 14.3); the largest residual correction was 3.11 deg at ss.
       Seed00 at tt in the whole loop read +1.99 deg of rising-edge I to Q
       error against +2.11 deg in the bench (note 15.2).
   * - R7
     - A 16-cycle frequency window cannot see the 1.25 % that injection can
       pull, so TRACK hands over outside the lock range.
     - serious
     - The PFD gives a wide flag, and TRACK hands over after 32 reference
       cycles with it low. Lock uses a 64-cycle window with 1 count of
       tolerance.
     - The wide flag is built in ``pfd`` and printed by the loop bench.
       Logic bench cases track_plus_3pct, track_minus_3pct and
       hold_10us_aligned.
   * - R8
     - The neighbour check compared the chosen band with the one below, and
       the preset sat at the voltage midpoint, so the target fell outside
       the band at ss.
     - serious
     - Compare band c with c+1, place the preset at each band's frequency
       midpoint, and step the band after 0.25 us in TRACK.
     - The loop bench searches with c+1 as its neighbour, and the ring
       bench prints the preset's position in each band. Logic bench cases
       neighbour_takes_c_plus_1 and track_retry.
   * - R9
     - A monitor bench of 16 seeds by 5 skews at 1 ps steps takes hours a
       corner.
     - serious
     - Split the monitor bench into short XOR runs, DC comparator runs and
       one whole transient a corner.
     - Monitor bench at tt, ss and ff in CI (rows monitor and
       monitor_range). The split and whole runs of one seed agreed within
       0.10, 0.08 and 0.05 deg at tt, ss and ff (monitor bench,
       split_whole_deg, schematic). It takes 873 to 1158 CPU-seconds a
       corner against the 5 minutes planned (pending ``monitor_cpu_time``).
   * - R10
     - One corner's benches took 70 minutes in series.
     - minor
     - Aim the circuit faults at short benches, hold the loop bench near 25
       minutes a corner, and print each bench's CPU time.
     - Each bench prints its CPU time in the CI log.

2. Cases from the second review
===============================

A second reading of the plan found five more cases. Each is listed with what
the design does about it and where it stands. Rules that belong to the logic,
which is not built yet, are stated here so that the logic carries them.

.. list-table:: Cases from the second review of the plan
   :header-rows: 1
   :widths: 5 32 35 28

   * - Case
     - Failing case
     - Fix, or rule for the part not yet built
     - Status
   * - 1
     - The bias had only cp_en as a control, which is low in RESET, BIAS and
       SEARCH alike, so a bias enabled by cp_en leaves the ring dead in
       SEARCH and every start ends in FAIL.
     - ``bias`` takes ring_en (low only in RESET) and has no cp_en.
       ``divider`` takes its own rst. The sequencer drives ring_en = 0 in
       RESET and 1 in every other mode. It holds div_rst high in RESET and
       BIAS, releases it at SEARCH entry because the counter needs div_clk
       there, and asserts it for two reference cycles at every TRACK
       entry, releasing it on a reference edge.
     - Ports built and used by the loop bench. Sequencer built, exercised
       by every lock case of the logic bench.
   * - 2
     - After SEARCH the divider's phase is arbitrary, so TRACK can start
       with up to 2.5 ns of error and time out on that alone.
     - The divider releases to a fixed count (its first output edge comes
       on clock edge N at every corner, divider bench). The sequencer
       releases div_rst on a reference edge at TRACK entry, and the timeout
       is lengthened to about 130 cycles. The lock-time row sweeps the
       starting phase as well as the target's position.
     - Divider and sequencer built. The model's lock-time row sweeps 21
       target positions by 12 divider phases at every corner. The TRACK
       timeout is 250 cycles, because the TRACK loop's phase settles on its
       filter zero's tail and 130 cycles failed most of the sweep at ss
       (design notes 10.7).
   * - 3
     - Four stages are even for common mode, so the ring may latch in a
       state that does not oscillate.
     - ``ring`` holds ph0 and ph1 low while start is high, a snapshot of the
       running ring.
     - Not seen: the start-up bench (``benches/ring_startup.py``, vtop from
       0, 8 mismatch seeds at tt, ss and ff) started every seed, with and
       without the hold. The hold stays.
   * - 4
     - Lock on a 64 +- 1 window accepts a ring that slips cycles, so the
       lock flag can stay high on a slipping clock.
     - Lock also requires the PFD's wide flag low through its whole window,
       and loss of lock is flagged when wide stays high or recurs in
       LOCKED. A logic case runs a 1 % offset with vctrl saturated.
     - ``lock_detect`` counts a window as bad when wide is high at any
       point in it or the count is outside 64 +- 1. A bad window drops the
       lock flag, and two bad windows in a row flag loss of lock and return
       to SEARCH. Logic bench case slip_1pct.
   * - 5
     - A pulse-width trim chosen per corner by a bench cannot be chosen by
       the chip, so the bandwidth row could pass on a setting no part uses.
     - One pw value for each N, loaded by the logic and used by every bench
       at every corner (``PULSE_WIDTH`` in the loop bench and the logic,
       pw = 00 for all N). The realignment factor must hold within 0.25 to
       0.4 with it.
     - Measured at every corner by ``benches/inject.py`` and the model bench.
       With the 5-fin switch it is in range at tt and ff and under 0.25 at
       ss (``review_pw_fixed``, design notes 3.8 and 6.6).

3. Review of the first loop
===========================

The landed first loop was read once more with the netlists, the benches and
the design notes at hand. Its five findings and their fixes are listed
below.

.. list-table:: Findings from the review of the first loop
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No device carried junction area or perimeter, and the kit's model
       cards have no junction section, so every junction capacitance was
       zero. With them, band 0 at ss and 125 C reached only 3.9 GHz.
     - serious
     - Every device carries asej, adej, psej and pdej from one per-fin
       estimate (0.000729 um2 and 0.054 um a fin, design notes 11). The
       ring was resized (bank 1.7 times larger, header ratio 15, steered
       fine-range pair) and every block rechecked.
     - Ring bench at every corner and both temperatures (band_low,
       band_high, band_overlap) and the loop rows, on netlists that carry
       junctions.
   * - L2
     - The reset pulse left -5.8 ps of 22 uA at tt and up to -12.3 ps over
       corners, and the 22 uA setting read -5.5 % mismatch at ss. The bench
       fed ideal bias currents.
     - serious
     - Replica trim of up and down, smaller steering switches, a pump unit
       of its own set by vdd - Vsg over a resistor, and a bench biased by
       the real bias block.
     - Charge-pump bench at every corner (own rows cp_mismatch, met, and
       cp_reset_charge, open with its attempts in design notes 1.3 and 1.8).
   * - L3
     - The lock rows passed with the tracking loop dead, because injection
       alone holds the phase against a 10 mV offset.
     - serious
     - Rows lock_residual and lock_wide judge the tracking loop over the
       last 10 edges.
     - Loop bench at every corner (loop.correction_last_cycles,
       loop.wide_last).
   * - L4
     - ref_tap carried no dummy of the output buffer's input, about 1.5 ps
       of static skew at tt, and the pulse bench loaded inj with four times
       the ring's switch.
     - serious
     - A whole outbuf hangs on ref_tap, the pulse bench drives the ring's
       own switch, and the realignment factor and its zero-work point are
       measured at every corner.
     - PFD bench tap-load deck (+0.05 to +0.28 ps left), pulse bench,
       ``benches/inject.py`` and the model bench at every corner.
   * - L5
     - The pending list did not match the run it described, and blamed the
       ff stop on ref_in and the step size. The stop was a start-up fault
       of the deck, and the PFD's gate-load dummies had drain, source and
       bulk on one rail.
     - serious
     - Whole-chip decks ramp the supply over 200 ps, the PFD's dummies are
       inverters with their own outputs, and every pending reason quotes
       the run it cites.
     - The ff loop run at the 3 ps step (design notes 9.5), the PFD bench at
       every corner, and the pending list read against the CI log.

4. Review of the loop, the model and the corners
================================================

The landed loop was read again with its runs, the model and the sign-off
log at hand. Loop runs started from the weak side on copies of the landed
design gave the cases below. M1, M2 and M5 are repaired here. M3, M4 and M6
belong to the noise and mismatch work that follows, and their rows say so
until it is built.

.. list-table:: Findings from the review of the loop, the model and the corners
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every loop run started on the retarding side of the realignment, and
       the model's law rested on two points on the lag side. A start with
       the ring late locked, but the model's step comparison read 55.4 % at
       tt and 132 % at ss, and the late start aimed at -60 deg began at
       -31 deg.
     - serious
     - The model bench measures the transfer at eight points out to
       0.45 cycle each side of the zero, and the model follows that law over
       the whole cycle (design notes 10.10); the jump is read at the next
       reference edge, a point at -0.18 cycle resolves the lag side's turn,
       and the PFD's zero is measured behind the divider and pump (8.11).
       The loop run steps the
       reference 45 deg early on edge 20, so the ring lags, and compares the
       model on both steps. The free ring starts slow at ss and fast at tt
       and ff. Starts are placed from the reference source's ramp. The model
       prints both hold ranges and the worst TRACK handover, which cannot
       land beyond the advance side's hold range (10.11).
     - Loop bench at every corner (step_error_lead_pct,
       step_error_late_pct, aimed and reached errors of both steps,
       late_correction_sign), model bench at every corner (hold ranges,
       handover, pfd_zero_deg), tests/test_model_transfer.py,
       tests/test_model_bench.py and tests/test_loop.py. The comparison
       meets 20 % at tt and ff and stays open at ss (row agreement); the
       PFD's phase before or after the pulse is open (model_pfd_phase).
   * - M2
     - The tracking loop parked the ring where each pulse still advanced it
       by 0.0106 cycle at tt and 0.0121 at ss, and the phase reached its
       static value with a time constant of about 15 reference cycles.
     - serious (margin)
     - The replica outputs carry 2.25 fF instead of 3 fF, which moves the
       PFD's zero earlier, about twice as far at ss as at ff. The largest
       correction over the last 10 edges is 0.0028, 0.0004 and 0.0107 cycle
       at tt, ss and ff. One load cannot centre every corner, so ff still
       parks about 4.5 ps early (design notes 3.10).
     - Loop bench at every corner (correction_last_cycles,
       correction_mean_last, replica_offset_ps, phase_drift_deg,
       spur_dbc).
   * - M3
     - The ring's flicker was weighted after the NMOS and PMOS noise of a
       node were pooled, so terms of opposite ISF sign cancelled, and the
       bias block's noise on vtop was no source of the model.
     - serious (correctness)
     - Not built yet: per-device weighting and the bias noise through the
       ring's supply gain belong to the noise work that follows.
     - Not covered yet.
   * - M4
     - The monitor bench wrote its mismatch into the subcircuit
       definitions, so the four output buffers carried identical draws.
     - serious
     - Not built yet: one mismatch function with one draw per device
       instance belongs to the mismatch work that follows.
     - Not covered yet.
   * - M5
     - doc/phase_noise.png was drawn from a run that no longer exists and
       disagrees with the results table.
     - serious (documentation)
     - make plots draws the plot from the saved parameters of the last
       sign-off run's model bench at ss, the worst corner, with the run
       named in its title (RUN).
     - doc/phase_noise.png from the clean-clone CI run of commit 589b1b6,
       1.14 ps at ss in its legend and in the README's table.
   * - M6
     - The noise model sees the output only at reference edges and reads
       the ring's increment spectrum up to 3.9 dB low near fref/2.
     - moderate
     - Not built yet: the exact sampled increment spectrum and the
       within-period term belong to the noise work that follows.
     - Not covered yet.

5. Review of the loop's gain, the spur and the readout
======================================================

The loop after the CPU work was read again as a PLL design review, hunting
rows that read met on a false basis. G1, G3, G4 and G5 are repaired here.
G2, G6 and G7 concern the loop's margins on the lag side, at ss and with
doubled wire loads, and belong to the work that follows; their rows say so
until it is built.

.. list-table:: Findings from the review of the loop's gain, the spur and the readout
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model read the PFD on the ring's phase after the pulse, while the
       divider captures the phase before it, so its LOCKED gain was low by
       1 / (1 - beta). On the CI run's parameters the crossing was 5.53,
       5.27 and 8.98 MHz at tt, ss and ff, not 3.96, 4.58 and 6.20, so
       bandwidth_tt and bandwidth read met and were not.
     - serious (false pass)
     - The model takes the phase before the pulse, with the PFD's slope
       from two PFD runs and the pump's charge per unit width from two
       pulse pairs at each corner. The LOCKED mirror has 12 fins instead of
       16, with its cascodes and replica in ratio, and C1 is 0.45 pF. The
       loop bench fits the PFD slope and pump charge on its own edges and
       prints that crossing beside the model's (design notes 1.9, 8.12).
     - bandwidth_tt, bandwidth, phase_margin and track_phase_margin at every
       corner; the loop bench's fit_bandwidth_mhz; pytest cases in which the
       two phase references differ by 1 / (1 - beta) and the PFD and pump
       fits find known slopes.
   * - G2
     - The spur at ss read -35.63 dBc against -35 on a nominal die, from a
       source that no run had named.
     - serious (margin)
     - The source is the switched pair's own crossing within the pulse,
       which the clamp displaces: ck_i came from that pair, and its first
       edge after the pulse sat 5.4 ps early at ss, -37.1 dBc on its own
       (design note 3.11). The outputs now come from the odd phases, one
       stage after the switched pair. At ff the residual correction now
       sets the spur, above the -38 dBc aimed at (pending row
       replica_alignment_ff).
     - spur at every corner in CI; the loop bench's output edge pattern
       (``measure.edge_pattern`` and its pytest cases); the runs of design
       note 8.14 and the N = 8, N = 10 and 2 ps runs of 8.15.
   * - G3
     - The DAC string was 0.77 step from settled at ss when the readout
       clocked the comparator, and the monitor rows left that error out.
       CI's whole monitor transient ran the nominal die.
     - serious (false pass on a chip)
     - The readout waits six cycles after every code change and starts on
       code 32 (design note 13.11). The bench counts the string's residual
       at the new wait in the monitor figures, and CI's whole transient at
       ss runs the split run's worst seed.
     - monitor and monitor_range at every corner; the cocotb case
       sar_settling_wait; pytest of the wait against a string time constant.
   * - G4
     - The cocotb bench closed its loops around the plan's first-cut plant,
       whose TRACK loop crosses at 16.9 MHz with 43.5 deg, while the design's
       crosses at 12.3 MHz with 57.6 deg and its slow zero at ss held the
       wide flag high for up to 160 cycles.
     - serious (coverage)
     - ``make plants`` writes each corner's plant from a named sign-off run's
       model bench into ``model/corner_plants.py``, and the lock and TRACK
       cases run on the tt, ss and ff plants as well as the typical one
       (design note 10.14).
     - logic_bench and logic_cases with the corner cases; pytest of the
       plant file read for each corner and refused when garbled or missing.
   * - G5
     - At ss the late step landed at -60 deg against the -45 deg it aimed
       at, because the loop was still 19 deg from its settled phase at the
       step's edge, and the model started the step on the free-ring law.
     - moderate
     - The run stops a period before the step and aims it from its own
       phases, and the model's late step runs on the chip's own ring law
       (design note 8.13). The agreement row is re-read and stays open at ss
       and ff.
     - late_error_deg against late_error_aimed_deg at every corner;
       agreement; pytest of the aim on a known settling ring.
   * - G6
     - The lag side's hold range at ss lies between 45 and 55 deg of
       reference step, 10 deg beyond the bench's own step, and at ss,
       -40 C the bench's own step slips.
     - serious (margin)
     - The model bench prints both hold ranges from the settled phase at
       every corner (design note 8.15). The late side stays under the
       70 deg aimed at, because the law repeats every half cycle and its
       advance lobe spans 50 to 60 deg of it at every corner, a limit of
       the clamp rather than of the pulse's placement (pending row
       review_g6_lag_side).
     - step_hold_late_deg and step_hold_early_deg of the model bench and
       their pytest on a known law; the ss loop runs of design notes 8.14
       and 8.15 at and beyond the printed range, and the loop at both
       crossings.
   * - G7
     - With every wire load doubled the loop slipped at ss and the spur
       failed at every corner, because the replica path's delay is a tuned
       match that 0.15 fF a net moves by about 20 ps at ss.
     - serious
     - Open. A pulse generator whose replica follows the pulse centre
       within 0.2 ps at wire = 2 was built and not adopted (design note
       3.12). The transfer runs of 3.13 show why it could not serve: the
       zero-work phase sits a nearly fixed time before the pulse's end, the
       pulse widens by 7 to 24 ps at wire = 2, and at ss its 95 ps pulse
       only retards. A generator built from band-tracked ring copies kept
       its width and its replica on the pulse's end, and locked at every
       corner with both wire loads, but moved the LOCKED crossing's ss to tt
       ratio from 1.04 to 0.37, so it was not adopted either (3.13). With
       the outputs off the switched pair the lock rows and the spur hold at
       wire = 2 at tt and ff, and ss still slips after its step.
     - The loop runs at wire = 2 of design notes 8.14 and 3.13 and the
       injection-bench runs of 3.13; pending row wireload.

6. Review of the outputs off the switched pair
==============================================

Taking the outputs from the odd phases changes the plan's tap arrangement,
so the change was given one independent reading before it landed, by a
reader who had no part in it and got the requirements, the plan, the change
and the netlists. The reader ran six whole-loop decks of its own at tt and
ss (about 45 CPU-minutes, schematic) and read the start hold, the divider's
reset and retime, the monitor's XOR and the tap loading without finding a
fault there. Its three findings are below, each checked against the loop
runs of design note 8.14.

.. list-table:: Findings from the review of the outputs off the switched pair
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss the 71 ps pulse spans +-35.5 ps about its centre, wider than a
       stage (26 ps at N = 12), so the output crossings next to the
       switched one, ph1 over ph5 at +24.7 ps and ph3 over ph7 at -27.7 ps,
       still fall inside it (N = 10 as well; N = 8 clears by about 3.5 ps).
     - moderate
     - Measured rather than mended: in the ss loop run of design note 8.14
       every edge of ck_i and ck_q stays within 1.3 ps of the ideal clock,
       and their spurs read -46.7 to -56.8 dBc, because those nodes are
       driven through a stage rather than clamped. A narrower pulse at ss
       belongs to the open work on the lag side (pending rows
       review_g6_lag_side and wireload).
     - The spur row on both edges of the four outputs (R2); the loop
       bench's edge pattern of ck_i.
   * - R2
     - The spur row read only the rising edges of ck_i, which after the
       change are the ones far from the pulse; ck_i falling, ck_q and
       their complements near the pulse were read by no row. The same
       blindness held before the change: at ff the falling edges of ck_i
       read -36.7 dBc where the row read -39.0 (the saved loop runs of design
       note 8.12, read again here).
     - serious (a gate blind to the edges the change exposes)
     - The loop bench now reads the spur on both edges of all four outputs
       and the row takes the worst (``measure.worst_spur_dbc``), printing
       each edge train's figure.
     - spur at every corner in CI; pytest cases in which one modulated
       train among quiet ones sets the figure in either order, and a short
       or garbled train fails.
   * - R3
     - The added crossing-stage inputs slow the ring by 1.5 % at tt and
       2.1 % at ss, so presets taken from runs before the change no longer
       start in lock.
     - minor
     - None needed in the product: the loop bench takes its band and
       control voltage from its own search and pilot runs at each corner,
       and the ring bench re-reads the band range in CI (band_high fell
       about 2 %).
     - band_low, band_high and band_overlap in CI; the loop bench's search
       and pilot runs.

The reader also noted, without a failing case, that one I to Q spacing a
reference period carries the period's whole correction (up to 6.5 deg at
the lock_residual limit, 10.9 deg in its unsettled ss run) while the
quadrature rows read means, and that the mean duty without mismatch sits at
51.1 to 51.9 %. Neither comes from this change, and both stay as notes.

Review of the corrected gain, the tap change and the readout wait
=================================================================

The landed loop was read once more as a PLL design review, on the
clean-clone CI run of commit 6cd7e31 and loop runs on copies. H2, H4 and H5
are repaired here. H1 (the realignment law near lock) and H3 (the loop's
own gain fit) belong to the work on the law near lock, which re-sets the
LOCKED gain on this circuit.

.. list-table:: Findings from the review of the corrected gain, the tap change and the readout wait
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H2
     - The ff spur read -35.55 dBc against -35. Over the last ten edges of
       the ff loop run the PFD held -5.30 ps of excess while the filter
       took -4.36 aC an edge, so about +28 aC a reference period reached
       vctrl at zero excess, and the ring parked about 5 deg off the
       pulse's zero-work point. The pump bench's reset deck read +3.0 aC,
       and pending row replica_alignment_ff blamed the replica.
     - serious (margin, misdiagnosed)
     - A deck of the real PFD, divider, pump, filter and bias input, driven
       through the chip's crossing stages and buffers, named the source
       (design notes 1.10): the PMOS switch's gate kicked out on its 20 fF,
       and the up pair drove 8 fins against 3 on the down pair, +13.9,
       +8.5 and +5.7 aC at ff, tt and ss. Two 5-fin NMOS dummies on dn and
       dn_b leave -0.3, -1.0 and -0.2 aC. The loop bench prints the
       in-loop offset charge, and the model takes the pump deck's offset
       into its settled phase.
     - spur at every corner in CI (-45.49 dBc at ff in the loop run of
       design note 3.14); ``make pump-standing`` at each corner; the loop
       bench's loop_offset_charge_ac; pytest cases of the offset fit with
       a start-up dump and another line on the other side of zero excess,
       and of the model's settled phase with an offset.
   * - H4
     - The generator that locked with doubled wire loads (fourth attempt
       of design note 3.13) was on no branch, and main slipped at ss with
       every local net at 0.3 fF.
     - serious
     - The generator was built again with every delay and replica stage
       at four times its fins and a fixed load in place of the wire it no
       longer sees, replica load 2.1 fF (design note 3.14). The bias
       mirror unit went to 8 fins, so that every mismatch seed parks at
       ss with wire = 2 (design note 5.13).
     - lock rows and spur at every corner in CI; the loop runs of design
       note 3.14 at wire = 2 and at both passive crossings, and the
       quadrature bench at ss with wire = 2 (5.13). The ss run at wire = 2
       and the ss, -40 C crossing stand in signoff/pending.
   * - H5
     - When the late step's aim could not be placed, the loop bench
       reported only ngspice's 'RHS "ref_late" invalid'.
     - minor
     - late_aim.py writes its reason beside its result, and the loop
       bench raises that reason as its error.
     - pytest cases: an aim 150 deg behind its settled phase writes its
       reason and no rawfile; the loop run's failure then reads "late step
       not placed" with the aim's words, and a stale reason from an
       earlier run is cleared first.

Review of the datasheet
=======================

The datasheet and README were read against the schematic's bias block and
the monitor bench. No circuit changes here.

.. list-table:: Findings from the review of the datasheet
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Jitter shown met without the bias block's vtop noise, which fails it
       at ss; held band and MON's zero code unstated.
     - serious
     - Rows, caption and pending say so; section 3 states both.
     - pytest case of the jitter rows' note.
