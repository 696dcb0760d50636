======================
jacamar design notes
======================

Each note records a failure met during design, its cause and its fix. Figures
come from the schematic benches named in each note.

1. Charge pump and filter
=========================

1.1 Mirror output resistance
----------------------------

Plain mirrors gave 8 to 10 % up and down mismatch at the ends of the output
range, because the current changed by about 14 % between 0.15 V and 0.55 V of
drain voltage. Cascodes alone then ran out of headroom at ss and 125 C. The
output mirrors are now fed from local cascoded diodes whose lower devices sit
at the same 0.1 V drain voltage as the output devices
(``benches/chargepump_bench.py`` at tt, ss and ff).

1.2 Up and down mismatch
------------------------

With the bias block feeding the pump, the 22 uA setting read -4.9 % at tt at
out = 0.5 V. A -2.8 % systematic part came from the two local references,
whose unit mirrors sit at different drain voltages, and the rest from the
PMOS cascode at the top of the range. A quarter-size replica of both halves
now has its node held at out by two complementary pairs that trim the up and
down references, so both currents match at every output voltage. A replica
of the TRACK branch alone left +3.1 % at ss and 125 C in TRACK, from the
leakage of the idle LOCKED branch. The replica now carries both mode
branches. The worst mismatch is -0.88 % at ff and 125 C
(``benches/chargepump_bench.py`` at tt, ss, ff, ss -40 C and ff 125 C).

1.3 Charge from the reset pulse
-------------------------------

Each pulse moves the switch sources su and sd, about 5 fF together, by the
dummy buffer's offset out - dum. They also dip where the complementary
gates cross. The old pump left -12.9 ps of 5 uA and -6.9 ps of 22 uA at tt.
Switches cut from 20 to 8 fins, the replica trim, and slvt buffer loads at
l = 84n (offset from 6 mV to 2 mV) give -1.2 to -2.2 ps of 22 uA and -1.7
to +2.3 ps of 5 uA at tt. The worst are -3.4 ps and +4.5 ps at ff and 125 C.
A buffer with ideal tracking still leaves about -1.5 ps of 22 uA. It is
open against 1 ps. The variants tried are 4- and 16-fin switches, 12-fin
PMOS or NMOS switches, half-size cancelling dummies, halved cascodes, and
longer buffer devices (charge-pump bench, schematic).

1.4 Preset buffer leakage
-------------------------

A tap string of 3 uA has 75 kohm of source resistance and cannot settle C1
quickly, so the preset is driven by a follower that is on only in preset.
With preset low its output floated to 0.64 V and the open output switches
leaked 70 nA into vctrl at ss and 125 C (7 to 11 mV in 100 ns at 0.2 V). LVT
output switches and a small gate that parks the idle output on the tap took
the drift to 0.06 mV.

1.5 Pump current over corners
-----------------------------

The pump unit came from the bias block's NMOS reference at full gate drive,
so the LOCKED current spread 15.1 to 31.6 uA between ss and ff. Kv also falls
at ss, and the loop model put the ss LOCKED bandwidth under 2 MHz for every
tt setting inside its window. The unit is now set inside the pump by vdd - Vsg
of an 8-fin lvt PMOS diode across 148 kohm (scaled by rscale), so the LOCKED
current times the LOCKED filter resistance reads 97.9, 105.7 and 97.4 mV at tt,
ss and ff. At ss and -40 C it is 81.1 mV, and at ff and 125 C it is 122.8 mV
(chargepump bench, schematic). A beta-multiplier reference was tried and
spread more (0.77 to 1.40 of tt).

1.6 Loop gain
-------------

The first-cut currents (5 and 22 uA) put the LOCKED crossing near 20 MHz and
the TRACK crossing near 24 MHz with 33 deg (loop model on block measurements
at tt). The pump now gives 1.6 uA in TRACK, the filter has R = 160 kohm
(R/11 when locked), C1 = 0.46 pF and C2 = 0.025 pF, and the LOCKED current
follows the measured realignment factor and ring gain (section 10).

1.7 Operating point with the pump disabled
------------------------------------------

The leakage run failed its operating point at ss and -40 C. With cp_en low
every cascode is off and the replica node rep floats. A 1-fin NMOS gated by
en_b now ties rep to dum while the pump is disabled, and the leakage deck
feeds out through 1 Gohm at its start voltage (chargepump bench with
--filter, ss -40 C).

1.8 Reset charge at the lower current
-------------------------------------

At 1.6 uA the TRACK reset charge rose from 11.5 to 20 aC at tt. A term of about
-I x 2 ps had been cancelling a current-independent charge of about +23 aC, and
it shrank with the current. NMOS steering switches cut from 8 to 3 fins give
9.6 aC in TRACK and -12.0 aC in LOCKED at tt, against -48 aC in LOCKED with
the 22 uA pump. The worst are 20.9 and -20.5 aC at ff and 125 C
(chargepump bench, schematic).

1.9 LOCKED current for the phase before the pulse
-------------------------------------------------

The PFD follows the ring's phase before the realignment pulse, so the LOCKED
loop gain is 1 / (1 - beta) above the one that the model takes on the phase
after it (8.11). On the model-bench parameters of the clean-clone CI run of
ed33c9a, whose LOCKED crossing reads 3.96, 4.58 and 6.20 MHz at tt, ss and ff
on the phase after, the phase before puts it near 5.5, 5.3 and 9.0 MHz
(model), past the 4.4 MHz of bandwidth_tt and the 8 MHz of bandwidth. The
LOCKED mirrors now have 12 fins instead of 16, and their cascodes (48 and 24
fins) and the replica's LOCKED branch (3, 12 and 6 fins) follow in the same
ratio, so the LOCKED current is 0.75 of its former value. The loop model on
the same parameters with the LOCKED current scaled by 0.75 estimates 4.15,
4.05 and 6.82 MHz. In the same estimate a 1.45 times larger C1 gives 3.94,
3.92 and 6.49 MHz for about 0.36 pF more capacitor and a slower TRACK. The loop
runs on the new pump are in 8.12. The pump's unused vbp and vbn inputs are gone with it, and the bias
block no longer has the leg that made vbp, which drew 2.8 uA at tt and -40 C.
The bias block's vbn, vbr, vtop and header current with a ring-like load are
unchanged within 0.1 mV and 0.1 % at -40 and 125 C at every corner
(operating points of the block alone before and after), so no ring bench was
rerun.

The charge-pump bench gave the figures below at tt, ss and ff on the working
tree after the change, and before it on commit bb24bc9, whose figures equal
those of the CI run of ed33c9a (schematic, 44, 42 and 43 CPU-s). The reset
charge is given in ps of the selected current, and the LOCKED nominal of the
bench is now 4.8 uA instead of 6.4 uA.

======================================  ======  =====  ======  =====  ======  =====
figure                                  tt      tt     ss      ss     ff      ff
                                        before  after  before  after  before  after
======================================  ======  =====  ======  =====  ======  =====
LOCKED current (uA)                     6.47    4.85   5.76    4.33   8.10    6.07
TRACK current (uA)                      1.62    1.62   1.51    1.49   2.03    2.03
LOCKED current x R/11 (mV)              97.9    73.4   105.7   79.4   97.4    73.1
mismatch, worst of both modes (%)       0.12    0.10   0.38    0.32   0.06    0.05
LOCKED reset charge (aC)                -10.9   -6.2   -13.7   -9.6   -6.9    +4.7
reset charge, worst of both modes (ps)  5.83    6.15   7.01    7.16   7.09    7.49
start-up (ns)                           10.3    12.5   14.2    17.2   6.7     8.1
======================================  ======  =====  ======  =====  ======  =====

The worst reset charge is the TRACK one at every corner, and it rose by 0.2
to 0.6 aC although the TRACK branch is unchanged. The cause was not traced.
Start-up is 21 % longer at every corner. The replica node rep slews onto out
from 0.3 V below it with the replica's LOCKED branch at 0.75 of its former
current into the same 50 fF, and dum settles after rep. At ss the 17.2 ns
stays inside the 20 ns of cp_startup but passed the 15 ns after which the
whole-chip decks enabled the pump, so they now enable it on the first
reference edge after 18 ns. There the pump starts disabled with rep
tied to dum, which this bench does not cover. The crossing runs
(``benches/crossings.py --benches chargepump``) read 0.47 and 0.04 % of
mismatch, 5.90 and 7.97 ps of reset charge and 8.6 and 16.8 ns of start-up
at ss, 125 C, 0.665 V, RC 0.8 and ff, -40 C, 0.735 V, RC 1.2 (136 CPU-s),
against 0.59 and 0.04 %, 5.60 and 7.71 ps and 7.1 and 13.9 ns in the table
of section 12, which was run on an earlier netlist.

The dummy buffer's tails carry 7.4 and 7.1 uA at tt (NMOS and PMOS stage),
6.6 and 6.4 uA at ss and 9.2 and 8.7 uA at ff, above LOCKED currents of 4.9,
4.3 and 6.1 uA, so either stage still absorbs the steered current. With one
switch held on and the other side's current steered into dum, dum sits at
most 38.6, 40.3 and 36.9 mV from out between 0.2 V and vdd - 0.2 V, against
56.4, 56.7 and 55.3 mV before (the bench's DC deck with v(xcp.dum) written,
an extra run outside the bench).

1.10 Standing charge from the switch gates
-------------------------------------------

The whole loop at ff parked the ring where the PFD held about 5 ps of down
excess, and the pump bench's held output did not show why. A deck of the
PFD, its divbuf inputs behind their crossing stages, the divider, the pump,
the LOCKED filter and the bias block's vctrl pair
(``benches/pump_standing.py``) reads the net charge into the filter at
seven skews and fits it against the excess. At zero excess the filter
took +13.9, +8.5 and +5.7 aC a reference period at ff, tt and ss. Leakage
into vctrl from the pump's off switches, the preset switch and every gate
on vctrl came to under 0.02 aC a period, so the whole charge arrived with
the pulses. At ff the up switch gave 2.3 ps of its current more than the
up pulse's width, and the down switch 0.2 ps more. About 8.6 aC came from
the switch gates. The 8-fin PMOS switch's gate fell on out as the 3-fin
NMOS switch's gate rose, and out, with only C2 on it, dipped 1.8 mV for
the whole pulse. su and sd followed out and gave up (su + sd) x 1.8 mV.
About 4.3 aC came from up and up_b crossing 0.7 ps wider than dn and dn_b,
because the up pair drove 8 fins and the down pair 3. The up and down
currents differed by 0.4 % in the pulse, worth 0.9 aC. The held output of
the reset deck keeps out still, so it missed the first term.

A 5-fin slvt NMOS with drain and source on out and its gate on dn, and one
on dum with its gate on dn_b, cancel the kick, and each of up, up_b, dn and
dn_b now drives 8 fins. The standing charge is -0.3, -1.0 and -0.2 aC at
ff, tt and ss (-0.05, -0.23 and -0.06 ps of the fitted slope). 3-fin PMOS
dummies on up and up_b left +5.4 aC at ff. The charge-pump bench's
mismatch, currents and start-up are unchanged at every corner, and its
worst reset charge fell from 7.49, 6.15 and 7.16 ps to 6.65, 5.71 and
6.67 ps at ff, tt and ss. That row stays open (pump standing-charge deck,
runs of 22 Dec, schematic).

The deck runs with a largest time step of 1 ps. With the loop bench's
4 ps, the excesses at ff fell up to 1.7 ps from their aims and did not rise
in order. The fit then read +19.3 aC, and one point fell at -5.4 ps and
-4.7 aC, near the loop's -5.30 ps and -4.36 aC. Part of the loop's +28 aC
is therefore the loop bench's time step.

The loop bench now fits the same intercept on its own edges, after the
pump's first two, on the side of zero excess where the loop settles. On
the new generator it read +1.71, +1.54 and +22.05 aC at tt, ss and ff
before the dummies (loop runs of 22 Dec on commit bc001f6) and -3.49,
-3.84 and -6.12 aC with them (3.14), where the ff spur fell from -35.78 to
-45.49 dBc and the mean correction from -0.0144 to -0.0043 cycle. The
model's pump deck, which holds vctrl through 1 kohm and drives the pump
from copies of the PFD's output stage, reads +5.25, +3.63 and +9.16 aC,
and the model takes that as the pump's offset. The three readings differ
by up to 15 aC at ff, 2.5 ps of the LOCKED current, which moves the
model's settled phase by about 3 deg there (pending row
pump_offset_readings).

2. Loop bench
=============

2.1 Operating point of the whole loop
-------------------------------------

The DC operating point of the whole multiplier did not converge: gmin and
source stepping failed on floating internal nodes of dummy devices, and the
ring has no unique DC solution. The loop run now starts with ``uic`` from
its initial conditions (control voltage and filter node) with the ring held
by its start input for the first 100 ps, which is also how the chip powers
up.

3. Reference path and pulse generator
=====================================

3.1 Singular matrix from MOS load capacitors
--------------------------------------------

Pulse-width loads made from MOS gates with drain, source and bulk on one rail
gave a singular matrix during gmin stepping, and their nodes floated behind
open transmission gates. They are now capacitors scaled by cscale, each with
a 1-fin pull-down that holds it at vss while its bit is off
(``benches/pulsegen_bench.py``).

3.2 Replica crossing late
-------------------------

The first replica edge crossed 28 ps after the pulse centre, because the
vtop-supplied output stage alone takes about 35 ps to reach its crossing.
Two stages were removed from the replica path and three l = 42 nm stages
were placed ahead of the NAND, which leaves +0.7 ps at tt.

3.3 Pulse-width steps
---------------------

The first width steps were 14.5 and 23.5 ps against 10 and 20 ps, because
the transmission gates' own capacitance dominated the tiny loads. The load
capacitors were cut to 0.045 fF and 0.24 fF, and the pw = 00 width was
brought from 43 ps to 35 ps by two minimum-length delay stages.

3.4 Replica crossing at low vtop
--------------------------------

The replica crossing moves with vtop because its pull-up is a PMOS on vtop:
+10 ps at tt and +26 ps at ss and -40 C for vtop = 0.35 V, against a few ps
from 0.40 V to 0.55 V. It is open until the ring's vtop at every corner is
known, because a stronger pull-down would lower the crossing voltage and make
the crossing stage a poorer replica of the ring's own path.

3.5 Pulse width over corners
----------------------------

At pw = 01 the pulse is 45.0 ps at tt, 70.7 ps at ss and 29.5 ps at ff (2.4 to
1 between ss and ff). The realign switch also weakens at ss, so the
realignment factor spreads less than the width, but one pw value for each N
must still hold it within 0.25 to 0.4 at every corner. That is open until
the factor is measured at every corner.

3.6 Replica tap lighter than the divider tap
--------------------------------------------

tap0 drove the I output buffer besides the divider, while ref_tap drove only
the PFD, so the replica tap carried about 0.8 fF less and switched 1.43 ps
(rising) and 1.28 ps (falling) early at tt. A whole outbuf now hangs on
ref_tap in jacamar.sp, which leaves +0.05 to +0.28 ps at tt, ss and ff
(``benches/pfd_bench.py`` tap-load deck, schematic).

3.7 Pulse widths into the ring's own switch
-------------------------------------------

With junction areas and the 3-fin switch as load, the widths are 46, 58, 69
and 81 ps at tt, 70 to 130 ps at ss and 31 to 52 ps at ff for codes 00 to 11
(``benches/pulsegen_bench.py``, schematic). pw = 00 alone keeps the replica
within 4 ps of the zero-work point at tt, because the zero-work point moves
later with the width faster than the replica's half step follows it (tt,
N = 12: +0.4 ps at 00, -4.7 ps at 01, -14.7 ps at 10, ``benches/inject.py``).

3.8 Realignment factor over corners
-----------------------------------

With pw = 00 the realignment factor is 0.18 to 0.26 at tt, 0.11 to 0.19 at
ss and 0.24 to 0.26 at ff for N = 12 to 8 (``benches/inject.py``,
schematic). Wider codes lower it (tt, N = 12: 0.18, 0.13, 0.10 for codes 00,
01, 10), and at ss code 11 retards the ring at every phase. A 6-fin switch
gave 0.33, 0.21 and 0.43 at tt, ss and ff, and a 3-fin slvt switch 0.12 at
ss. The switch works in its linear region with little overdrive, so it loses
more to temperature than the ring's inverters, and the ss to ff spread stays
near 2 whatever its size.

3.9 Replica supply in benches started from rest
-----------------------------------------------

vrep charges through 2 kohm and 1 pF (2 ns), so in the first realignment
transfer runs the replica crossing came 450 ps after the pulse. The
realignment bench now starts vtop and vrep at the vtop of a short
free-running probe, and the loop bench starts vrep at the vtop of its
locked free-ring run.

3.10 Replica path against the PFD's zero
----------------------------------------

With 3 fF on each replica output the PFD parked the ring after the pulse's
zero-work phase, so each pulse still advanced the locked ring by 0.0106,
0.0121 and 0.0043 cycle at tt, ss and ff, and the phase was still walking at
the end of the tt run. A smaller load moves the reference-to-ref_tap delay
earlier: 2 fF by 6.6, 11.2 and 3.8 ps and 2.5 fF by 3.3, 5.6 and 1.9 ps at
tt, ss and ff (small deck of reference buffer, pulse generator, crossing
stage and its loads, schematic). The corners do not need shifts in those
ratios, so one capacitor cannot centre all three. With 2 fF the mean
correction over the last 10 edges was -0.0053, -0.0007 and -0.0109 cycle,
and the largest 0.0061, 0.0008 and 0.0125 cycle (loop runs of the working
tree of 21 Dec before commit c879c67, schematic). 2.25 fF, with the dummy
loads of 4.5, leaves a mean of -0.0016, -0.0001 and -0.0097 cycle and a
largest correction of 0.0028, 0.0004 and 0.0107 cycle, with drifts of 1.96,
1.29 and 1.21 deg against 3.6 (loop runs of commit 76896cf with 2.25 fF,
schematic), so the replica carries 2.25 fF. ff still parks about 4.5 ps
early. The ss spur stayed at -35.4 dBc with the residual near zero, so that
spur does not come from the residual.

3.11 Output clock on the switched pair
--------------------------------------

In the loop runs of the e5af80e netlists at ss the ring's periods (ph0 over
ph4) stayed within 0.4 ps of the mean except the two around the crossing
that falls inside the pulse, -6.6 and +6.4 ps: the switch clamps ph0 and ph4
together, so that pair's crossing within the pulse is displaced while the
ring's next crossing is back on time. ck_i came from that pair, and its
first edge after the pulse sat 5.4 ps early at ss and 3.6 and 2.5 ps early
at tt and ff, while ck_q, two stages on, moved under 1 ps. One edge that
early once a reference period reads -37.1 dBc of spur on its own, against
-62 dBc for the residual correction at ss (+0.0008 cycle mean) and about
-58 dBc for the 0.4 ps that vtop's recovery moved the next period. That
edge was the ss spur's source (design review G2), and it rose with the
pulse width, 71 ps at ss against 47 and 32 ps at tt and ff.

The outputs now come from the odd phases, one stage after the switched pair
(ck_i from ph1 over ph5, ck_q from ph3 over ph7), and the switched pair
drives only the divider's crossing stage and buffer. A dummy crossing stage
on ph2 and ph6 leaves each odd phase with two crossing-stage inputs and
each even phase with one, so every 90 deg span holds one of each, and the
replica tap drives only the PFD's buffer, as the divider's tap does. The
ring's highest band fell about 2 % with the added inputs (ring bench at tt
and 125 C on the working tree of 22 Dec: 7.04 GHz against 7.18). A first
run of the same idea with the switch moved to stage 3 read -47.2 dBc at tt
against -38.1, with the same residual. The loop bench prints the output's edge pattern
over the reference period, the deviation of each ck_i edge from the ideal
clock (``measure.edge_pattern``).

3.12 Replica chain through matched stages
-----------------------------------------

With every wire load doubled, the replica's crossing moved -4.9, -8.6 and
-2.7 ps against the pulse centre at tt, ss and ff, and the pulse widened by
13, 24 and 7 ps (small deck of reference buffer, pulse generator, a 5-fin
switch gate, the replica's crossing stage and buffer, schematic), because
the 1-fin stages of both paths were mostly wire and the two paths had
different stages. A rebuilt generator was tried: 2-fin width stages each
with a 2-fin dummy, the pulse's start and end through a copy of the
replica's ring-like stage on vrep and a restorer, and the replica leaving
the width line through two copies of the pulse gate and driver. In the same
deck its crossing moved under 0.2 ps at wire = 2 at every corner and width
code. In the loop it was not adopted. The PFD then parked the ring 8 deg
late at tt, so that the bench's late step reached the lag side's turn and
the ring slipped, and the ss run slipped from its start, while ff locked
with a residual of 0.0056 cycle and a spur of -44.2 dBc (loop runs of the
working tree of 22 Dec on the tap topology of 3.11, schematic). The
zero-work point did not follow the pulse centre when the pulse's edges
changed shape, and the generator's MOS-gate loads had drain, source and
bulk on one rail, the kind of device that stopped the ff loop in 4.4. The
generator of 3.10 stays, and the replica's wire sensitivity stays open
(pending row wireload).

3.13 Replica on the pulse's end
-------------------------------

The injection bench (``benches/inject.py``, N = 12, pw = 00, eight copies
30 deg apart, schematic, runs of 22 Dec on the netlists of commit 275a166)
places the transfer's zero-work phase 16.7 ps before the pulse's end at tt
with widths of 46.4 ps (wire = 1) and 59.8 ps (wire = 2), 12.4 and 15.1 ps
before it at ff (31.2 and 38.4 ps wide) and 18.0 ps before it at ss
(70.7 ps). At ss with wire = 2 the pulse is 94.8 ps wide and the transfer
only retards (-2.5 to -15.6 deg over the whole span), so no replica can park
the ring there. Against the replica crossing the zero-work phase moved by
-11.2 ps at tt and -3.4 ps at ff with the doubled wire loads.

Two generators were built on that finding and neither was adopted.

The first ended the pulse at the replica edge: an inverter on rep (rvt
PMOS, because rep stops at vrep) replaced the delay line's last input of the
gate. The end then followed rep by 31.8 ps at tt and 38.2 ps with doubled
wires, because the inverter reads rep's slow edge near its top, and the
zero-work phase moved -11.4 ps against the replica, no better than before
(injection bench, tt, ss and ff).

The second built the pulse from copies of a ring stage on vrep: after the
split, three pseudo-differential stages of one sixth of a ring stage (8-fin
l=42n inverters, a 3-fin latch, and the band bank's bits 2 to 5 over six,
switched by the same band bits), with the pulse as the NOR of the first
stage's falling output and the second stage's rising one, and the PFD's
pair as the third stage. Its width followed the ring's stage delay: 39.8,
43.7 and 39.4 ps at tt, ss and ff, and 41.8, 42.7 and 40.0 ps with doubled
wires, and the zero-work phase stayed within +8.1 and -2.7 ps of the
replica crossing at every corner and both wire loads. In the loop every run
slipped, because the copies draw 4.6, 3.6 and 6.5 uA from vrep at tt, ss and
ff (a held-vtop deck of the block alone), which slowed the ring by about
27 MHz against its free law. A 1-fin leg of the ring's header mirror inside
the generator now supplies that current, and the third stage lost its
latch and half its bank to bring the PFD's pair onto the zero-work phase.
With it the loop bench locked at every corner with both wire loads:

=====================================  ======  ======  ======  ======  ======  ======
figure                                 tt      ss      ff      tt w2   ss w2   ff w2
=====================================  ======  ======  ======  ======  ======  ======
phase drift, last 10 cycles (deg)      2.73    0.74    4.37    2.63    0.62    4.93
largest correction, last 10 (cycle)    0.0021  0.0103  0.0086  0.0053  0.0116  0.0065
wide high, last 10                     0       0       3       0       0       0
spur (dBc)                             -54.87  -40.87  -45.15  -50.94  -39.85  -54.89
PFD zero from the zero-work (deg)      -0.2    0.0     -5.8    +5.4    +4.5    -1.6
realignment factor                     0.187   0.256   0.180   0.160   0.219   0.351
LOCKED crossing, model (MHz)           5.75    2.11    9.50    6.50    2.60    5.89
=====================================  ======  ======  ======  ======  ======  ======

(loop bench, N = 12, branch g7 of 22 Dec, schematic, outside CI; the last
three rows from the runs' model parts). The LOCKED crossing is the reason it
was not adopted. Its ratio of ss to tt is 0.37, against 1.04 with the
present generator, whose wide ss pulse holds the realignment factor at ss
down to 0.134 and so makes up for the ring's lower gain there (2.53 GHz/V
against 3.92 at tt). Scaling the LOCKED current to bring tt within 3.6 to
4.4 MHz puts ss under 2 MHz. The model bench on three width settings
(outside CI) read the crossings below, and only the widest fits both rows,
with about 1 % to spare at each end and a late-side hold range of 25 to
41 deg:

=====================================  ======  ======  ======
width setting (stage B)                tt      ss      ff
=====================================  ======  ======  ======
bank at half: crossing (MHz)           5.08    2.10    6.15
bank at half: late hold (deg)          36.9    48.0    29.1
no bank: crossing (MHz)                5.41    2.34    5.42
no bank: late hold (deg)               40.3    48.8    28.3
full bank and 1 fF: crossing (MHz)     7.00    3.25    10.37
full bank and 1 fF: late hold (deg)    30.4    41.2    24.6
=====================================  ======  ======  ======

A last setting added 1 fF to stage B only at bands under 8 (slow
devices) and raised C1 to 0.64 pF. The model bench then read LOCKED
crossings of 4.28, 2.28 and 8.29 MHz and late-side hold ranges of 34.0,
42.6 and 20.6 deg at tt, ss and ff, with a lock time of 1.91 us at ss
(outside CI), so ff failed its row and the hold ranges stayed far under the
present 55.2, 51.8 and 56.9 deg.

One independent reading of the generator (a reader with no part in it, its
own runs of the injection, model and loop benches, on the version before
the header-mirror leg) found the same causes and some more. A width that
follows the ring's stage delay is fixed in ps at lock, so it no longer
narrows at ff, where the switch is strongest, and the advance lobe there
falls from +7.4 to +2.9 deg. With the bank on the PFD's stage the replica
moves 12.4 and 16.8 ps off the zero-work phase at N = 10 and 8 at ff. The
copies' mismatch gives 1.44 ps of sigma between the replica and the
pulse's end (0.99 ps before), the pulse stays on with vrep under 0.35 V,
and the width moves 8 ps over the supply's range. The reading judged the
replica by the model bench's PFD zero, because the injection bench leaves
out the PFD path's own offset of about 10 deg.

The present generator's width comes from vdd inverters, as the switch's
drive does, so it narrows where the switch is strong. A generator that
keeps that, ends its pulse on a wire-robust stage and takes the replica
from the pulse's end is the next attempt.

A fourth attempt kept the present generator and gave every delay and
replica stage four times its fins, with the width loads scaled with them
and the replica load cut from 2.25 to 2.1 fF (branch g7b, commit bb784ed,
not on main). Its pulse is 42.2, 61.9 and 29.9 ps wide at tt, ss and ff
(pulse generator bench, pw = 00), and the doubled wire loads widen it
about a third as much as before. The loop bench (N = 12, runs of 22 Dec
on that branch, schematic, outside CI) locked at every corner with both
wire loads:

=====================================  ======  ======  ======  ======  ======  ======
figure                                 tt      ss      ff      tt w2   ss w2   ff w2
=====================================  ======  ======  ======  ======  ======  ======
phase drift, last 10 cycles (deg)      1.74    0.53    0.63    1.34    1.19    0.36
largest correction, last 10 (cycle)    0.0043  0.0070  0.0118  0.0055  0.0028  0.0132
wide high, last 10                     0       0       0       0       0       0
spur (dBc)                             -47.49  -44.02  -37.49  -44.98  -45.75  -36.59
PFD zero from the zero-work (deg)      -1.7    -5.5    +5.9    +5.0    +9.3    +11.1
realignment factor                     0.279   0.202   0.330   0.286   0.130   0.313
LOCKED crossing, model (MHz)           4.05    3.06    5.87    4.11    4.66    6.22
late-side hold range, model (deg)      52.6    48.1    56.7    56.8    55.1    60.9
=====================================  ======  ======  ======  ======  ======  ======

(the last four rows from the model bench on the same netlists). The ss
step at wire = 1 landed at -68.2 deg from the replica crossing and came
back, so the model-to-transistor figure of the late step there read
251.6 %. With the 2.25 fF load the same generator slipped at ss with
wire = 1 (PFD zero 8.2 deg on the lag side, late hold 44.7 deg), and the
ff loop run at wire = 1 stopped on a time step too small at the
reference pin after the aimed step. The quadrature bench at ss and
wire = 2 still stops on seed08 (parked vctrl 0.4724 V out of range), as
on main. The session ended before a clean-clone CI run of it, so it was
not merged; it is the candidate for the next step.

3.14 Generator at four times its fins
-------------------------------------

The fourth attempt of 3.13 was on no branch any more, so the generator was
built again from its description. Every delay and replica stage, from al1
to dlb and from rp1 to the split's pass gate, has four times its fins, and
the width-select loads four times their capacitance with their wire. With
nothing else changed the pw = 00 pulse read 35.4, 52.2 and 24.8 ps at tt,
ss and ff, against 46.2 ps at tt before, because the 0.15 fF wire load had
been most of a 1-fin stage's load. A 0.45 fF capacitor on each four-fin
stage now stands for the three wire loads that four minimum stages would
carry, so each stage keeps its first-cut delay. The pulse is then 44.1,
67.9 and 29.3 ps wide, and doubling every wire load widens it by 3.9, 7.0
and 2.0 ps, against 13.4, 24.1 and 7.2 ps before (3.13), while the replica
crossing moves -2.1, -3.7 and -1.1 ps against the pulse centre (pulse
generator bench, pw = 00, runs of 22 Dec, schematic). The replica load is
2.1 fF.

The loop bench then locked at every corner with both wire loads and at the
passive crossings (N = 12, runs of 22 Dec on commit d90de2d, with the bias
unit of 5.13 and the pump dummies of 1.10, schematic, outside CI). The
PFD's zero is read against the zero-work phase from each run's model part.

======================================  ========  ========  ========  ========  ========  ========  ========  ========
figure                                  tt        ss        ff        tt w2     ss w2     ff w2     ss RC0.8  ff RC1.2
======================================  ========  ========  ========  ========  ========  ========  ========  ========
phase drift, last 10 cycles (deg)       1.70      1.62      1.20      1.30      0.70      0.99      3.22      1.16
largest correction, last 10 (cycle)     0.0017    0.0044    0.0053    0.0031    0.0025    0.0074    0.0015    0.0033
wide high, last 10                      0         0         0         0         0         0         0         0
spur (dBc)                              -60.97    -45.95    -45.49    -48.87    -42.72    -41.64    -50.65    -54.07
replica offset (ps)                     +0.28     +5.74     -2.86     -1.74     \-        -4.11     -0.42     +1.53
PFD zero from the zero-work (deg)       +3.0      +6.7      +10.6     +8.2      +24.2     +11.9     +9.4      +2.9
late step from the settled phase (deg)  -46.4     -49.1     -51.0     -44.7     -62.7     -50.7     -56.9     -49.7
======================================  ========  ========  ========  ========  ========  ========  ========  ========

At ss with wire = 2 the model part stops on its PFD zero run, whose
balance lies 24.2 deg from the zero of the three-point law (-23.5 against
-47.7 deg). The loop's own corrections put the zero near -27.6 deg, 4.1
deg from the balance: the parabola through points 36 deg apart misreads a
curved law (design review H1, the work on the law near lock). Without the
model's response the bench steps the reference by 45 deg of the nominal
period from where the ring sits, and on edge 20 the ring still sat at
-49.0 deg, 31 deg from where it settles, so the step landed at -93.6 deg,
past the lag side's turn, and the ring slipped (drift 155.7 deg, spur
-40.15 dBc). The ss column at wire = 2 is therefore a run of 65 cycles
with the step on edge 35 (``--cycles 65 --late-edge 35``, same netlists),
where the ring still sat 18 deg from its settled phase of -21.8 deg. The
step landed 62.7 deg behind that phase, at -84.5 deg, and the ring came
back.

At ss, -40 C and 0.665 V the ring parks at -36.7 deg from the replica
crossing with +0.015 cycle of correction a pulse, and the unaimed 45 deg
step to -80.9 deg slips it (drift 115.4 deg, spur -27.49 dBc), as on the
generator before (8.15). The pump's standing charge had held the ring
earlier there: its correction read +0.0116 cycle with it. The model part
found no whole down pulse after the replica crossing in its PFD zero run
there, as before.
At ff, 125 C and 0.665 V the loop locks, with a drift of 0.56 deg, a
largest correction of 0.0050 cycle and a spur of -46.09 dBc, and its aimed
step lands 47.5 deg behind the settled phase.

At N = 8 and N = 10 the loop locks at every corner with wire = 1 (same
netlists, outside CI):

=====================================  ======  ======  ======  ======  ======  ======
figure                                 tt N8   ss N8   ff N8   tt N10  ss N10  ff N10
=====================================  ======  ======  ======  ======  ======  ======
phase drift, last 10 cycles (deg)      1.07    0.43    2.21    1.43    0.13    1.38
largest correction, last 10 (cycle)    0.0022  0.0070  0.0084  0.0012  0.0058  0.0075
spur (dBc)                             -54.27  -43.13  -41.57  -59.64  -44.44  -43.27
power (mW)                             1.196   0.856   1.774   1.276   0.934   1.868
=====================================  ======  ======  ======  ======  ======  ======

The realignment factor reads 0.285, 0.146 and 0.313 at tt, ss and ff
(model bench, signoff sim on commit d90de2d), against 0.274, 0.134 and
0.309 in the clean-clone CI run of commit 3cd548b, so the LOCKED crossing
moved little: 4.351, 4.318 and 6.383 MHz against 4.339, 4.519 and
6.256 MHz.

4. Divider and PFD
==================

4.1 Operating point of dynamic nodes
------------------------------------

The DC operating point failed at ff and -40 C ("timestep too small" on rst)
because the TSPC dynamic nodes have no DC path. The divider and PFD benches
start the transient with ``uic`` and reset asserted, so the flops settle in
the first picoseconds (``benches/divider_bench.py``, ``benches/pfd_bench.py``).

4.2 Wide flag stuck high, then never set
----------------------------------------

The first wide flag sampled a delayed OR of up and dn on the reset pulse.
With equal edges its data rose a few ps after the clock edge, which a TSPC
flop takes as a 1. The flag now samples the exclusive OR of the two PFD
flops, which stays low for equal edges. An active-low version of that data
then never set the flag, because its end looked like a rise just after the
clock. The active-high data was restored and its pull-downs widened to
2 fins, which brought the threshold from 18 ps to 9 ps at tt.

4.3 Reset delay and its symmetry
--------------------------------

A NAND and four 1-fin inverters gave 32 ps of reset delay, because a
wire-loaded 1-fin stage takes about 6 ps rather than 2.5 ps. A NAND and two
inverters give 23 ps at tt. A plain stacked NAND gave wide-flag thresholds of
25 ps and 18 ps for the two signs, from the order of inputs in the stack.
The NAND is now split with both input orders, which gives 9 ps for both.

4.4 Gate-load dummies on one rail in the PFD
--------------------------------------------

The PFD's four prescaler gate-load dummies had drain, source and bulk on one
rail, which left the model's internal drain node undetermined and stopped
the ff loop run at 28.1 ns after singular-matrix warnings. They are now two
inverters with their own outputs. The PFD bench runs to its end at tt, ss
and ff.

4.5 Dummy buffer outputs ringing
--------------------------------

The divider-buffer dummies on taps 2, 4 and 6 had bare outputs, which rang
under trap from step to step, 66 mV past the rails at ff. The dummies now
carry the divider's 1 fF clock load, as in the quadrature bench. On the
first 12 ns of the ff loop deck this cut the CPU from 171 s to 147 s
(whole-chip deck of the ff loop run, schematic), and it loads the four
divider buffers alike.

5. Ring and bias
================

5.1 Band bank far too large
---------------------------

A 2 fF unit capacitor put band 63 near 0.7 GHz, a 10 to 1 span, because the
48-fin main inverters leave only about 14 fF of node parasitic. The unit is
0.6 fF, about 3.4 to 1 at tt (``benches/ring.py``).

5.2 Fine range too wide
-----------------------

A 4-fin control leg gave a fine range of 35 % of a band. One SLVT fin with a
doubled fixed leg and a header ratio cut from 16 to 8 gives about 9 %, and
SLVT keeps some range at ss, where vctrl reaches only 0.465 V.

5.3 Smallest overlap at ss and 125 C
------------------------------------

At ss and 125 C the smallest band overlap was 4.2 % against 10 %. The NMOS
reference of the bias tracks process and supply, so the ring frequency spread
about 2.2 to 1 over corners instead of the 1.55 assumed, and the small bank
bits lose effective capacitance to bottom-plate wire and switch off
capacitance, so the worst overlaps sit at the carry transitions 7 to 8, 3 to
4 and 15 to 16.

5.4 Transient convergence of the ring bench
-------------------------------------------

At ff and -40 C the ring bench stopped with "timestep too small" on ring_en
at maximum steps of 8 to 12 ps. A maximum step of 5 ps or less converges.

5.5 Crossing stage duty
-----------------------

The crossing stage first gave 45 to 47 % duty, because its mirror output
rises more slowly than it falls. A 1 to 2 (p to n) first inverter brings it
to 50.04 % at tt.

5.6 Band coverage with junction capacitance
-------------------------------------------

With junction areas on every device, band 0 at ss and 125 C reached only
3.67 to 3.94 GHz, with a ring current of 0.31 mA. The header ratio was raised
from 8 to 15 on a 12-fin diode, and the bank was enlarged 1.7 times so that
the slowest band at ff and -40 C stays under 2.9 GHz. The ring bench at every
corner and both temperature ends now gives fmax 5.65 GHz at ss and 125 C,
fmin 2.82 GHz at ff and -40 C and at least 48.5 % overlap
(``benches/ring.py``, schematic).

5.7 Fine range starved at ss
----------------------------

The single slvt leg on vctrl gave 5.5 % of fine range at ss and 125 C against
15 % at ff and -40 C, because vctrl reaches only 0.465 V there and the 4-fin
diode held vbr near 0.15 V, where the leg had no headroom. A first steered
pair on the same diode gave 2.7 %. The tail is now steered by an NMOS pair
between the diode and a dummy diode, balanced at vmid = vdd/2, on a 12-fin
diode that keeps vbr near 0.27 V. The fine range is 10 to 13 % at 125 C and
16 to 19 % at -40 C, and kv at 4.8 GHz is 1.78 to 3.05 GHz/V
(ring bench, every corner, schematic).

5.8 Start hold against a stronger ring
--------------------------------------

With vtop up to 0.54 V at ff and -40 C, start holds of 8 and 12 fins let the
held ring oscillate before release. The start-up bench passed those runs
because it judged the ring only after release. It now also requires the
held ring to stay within 0.1 V from 2.5 ns to release, and the hold stays at
16 fins. A window from 2.0 ns flagged the one 0.2 V step that the held state
takes as vtop comes up at ss and -40 C, so the window opens later
(``benches/ring_startup.py``, 8 seeds at five corner and temperature pairs).

5.9 Start-up window at band 32
------------------------------

With the larger bank, band 32 runs at about 1.8 GHz at ss and 125 C, and the
3 ns judging window held under 5 cycles, which read as a stuck ring on one
seed. The run now stops at 8 ns.

5.10 Crossing stage duty at ss
------------------------------

With the junction loads, the 1:2 first inverter gave 47.0 to 48.4 % duty at
ss and 125 C. A 1:3 ratio gives 50.0 to 52.2 % over every corner and
temperature (ring bench target run, schematic).

5.11 Ring gain at lock
----------------------

The steered pair with 4-fin devices switches most of its tail within about
0.1 V of vmid, so the gain at lock is 4.0 GHz/V at tt, 1.6 times its mean
over the vctrl range, and the 10 mV start of the loop bench is a 0.83 %
frequency step. 1-fin pair devices with a 24-fin tail gave 2.14, 1.53 and
2.62 GHz/V at lock at tt, ss and ff and 23.6 % overlap at ss and 125 C (ring
bench at ss 125 C and ff -40 C, short gain runs, schematic). The curve then
bent so far that the search's band at ss locked 72 mV below the preset,
where the loop model measured only 0.84 GHz/V, and TRACK timed out in the
model's lock-time sweep. The 4-fin pair was kept.

5.12 Ring bench CPU
-------------------

The ring bench took 232 to 289 CPU-seconds at each corner and temperature,
and the ring-latch fault reran all six. Its rows read only the band edges at
both vctrl ends. The preset runs of every band, the filter's preset run and
the 4.8 GHz band with its taps now run only with ``--detail`` (make ring).
Each band is measured over one cycle, and the end bands over 1.5, because
the drift check rests on them. The operating point took up to 390 Newton
iterations of gmin stepping at ff and -40 C. Source stepping finds it in
about 70, and every band run now starts Newton from the operating point of
one held ring, in under 10. The bands run in halving order with the chord
of their measured neighbours as the period estimate, and each run stops 3 %
after the point, in periods, where its neighbours' windows ended. Without
the 10 ps cap, a step of 50 a cycle stopped ngspice on ring_en at ss and
-40 C (band 46, 14.3 ps), as in 5.4, so the cap stays. The six runs took 102
to 118 CPU-seconds, 669 in all, against 1535 before on the same machine.
fmin moved by at most -0.09 %, fmax by at most +0.23 % and the smallest
overlap by at most 0.8 points. The latch fault still fails band_high at ss
and 125 C (fmax 3.786 GHz, 109 CPU-seconds). Each band's figure reads about
0.1 % per mV of error in its vtop guess, because vrep starts at the guess
and settles over about 2.9 ns at ss (ring bench at every corner and both
temperatures, schematic).

5.13 Ring current spread from the mirror unit
---------------------------------------------

With doubled wire loads at ss, seed08 ran 8.5 % slow against the nominal
ring, and in band 0 it still missed 4.8 GHz by 0.26 % at vctrl 0.461 V, so
the quadrature bench could not park it. Free runs with part of its
mismatch put the whole spread in the bias block. The 2-fin mirror unit
(Npcp and Nvbn) runs near weak inversion at ss and 125 C, with gm/id of
14 and 19 /V at 1.8 uA, and its draws alone slowed the ring by 3.3 and
5.2 %. The ring's own devices moved it by 0.1 %. Both devices now have 8
fins at the same current density, so the unit is 1/3 of the reference
and every ring current ratio is unchanged. All 16 seeds park at ss with
wire = 2 in bands 0 to 2, the highest at 0.447 V in band 1 and those in
band 0 at 0.386 and 0.400 V, and the quadrature error there reads
1.984 deg. The ring bench moved fmin and fmax by at most 0.03 % and the
smallest overlap by 0.05 points at ss, 125 C and ff, -40 C (quadrature
bench at ss with all 16 seeds, and ring bench, runs of 22 Dec on copies of
the working tree, schematic). At ss with wire = 2 duty_high reads 53.012 %
against 53 %, from seed05, which reads 53.010 % without the change too.

The tuning curve flattens near vdd - 0.2 V because the vctrl pair has
steered 85 % of its tail to the diode at 0.44 V at ss. The slope that
remains there comes mostly from the tail device, which sits in triode with
vtail at 0.10 V.

6. Realignment
==============

6.1 A strong realign switch can only retard
-------------------------------------------

The first loop runs (``benches/loop.py``, tt, 12 reference cycles) never
settled: every correction retarded the ring, and the charge pump drove vctrl
up while the ring slipped. ``benches/inject.py`` measured the jump of the
free ring against the phase at which one pulse lands. With a 12-fin switch
and a 45 ps pulse the pulse holds stage 0 at its crossing for the whole
pulse, so an early ring is moved back to the end of the pulse while a late
one gains at most 11 deg. The transfer had its zero 33 deg late and a slope
of 0.86 there. The switch was cut to 3 fins, which gives a smooth transfer
with its zero about 9 deg late and a realignment factor near 0.4 at tt. Two
fins gave about 0.26 and six fins 0.65.

6.2 Divider release in the loop bench
-------------------------------------

The first loop bench released the divider from an assumed count of clock
edges, and the divided edge came one ring period early, so the charge pump
saw 230 ps of error on every cycle. The bench now takes the divided edge and
the clock edge that it captures from its own pilot run, which is identical
to the loop run up to the first reference edge.

6.3 Replica edge drawing from the ring supply
---------------------------------------------

The replica edge's output stages run from vtop, so that the crossing stage
sees the ring's swing and slope. With 10-fin pull-ups into 12 fF each edge
took about 6 fC from vtop, which dipped 10 to 15 mV for 150 ps, once at the
pulse and once in the middle of the reference period. The ring lost 3 to
6 ps at each dip, a deterministic error at the reference rate that the
replica path cannot see (loop run, tt, 12 reference cycles). The stages were
cut to 4-fin pull-ups into 3 fF, a quarter of the charge with the same slope.

6.4 Replica crossing against the zero of the realignment
--------------------------------------------------------

A pulse centred on the ring's crossing still retards the ring, because the
switch holds stage 0 near its crossing for the whole pulse. With the crossing
placed on the pulse centre the tracking loop parked the ring where every
pulse retarded it by 8 to 16 deg, so the ring had to run fast and the
residual correction set the spur. The realignment transfer bench put the zero
of the transfer 15 ps after the replica crossing at tt, so two 7 ps stages
were removed from the pulse path's alignment delay, which moves the pulse
earlier against the replica edge.

6.5 Spur from the replica edge on vtop
--------------------------------------

With the loop locked at tt the residual correction settled to 0.001 cycle an
edge, yet the spur on ck_i read -33.4 dBc (loop run, tt, 40 reference
cycles, 2 ps steps). The ring's edges over one reference period showed a
2.2 ps step in the middle of the period, where repb rises and draws its
charge from vtop, and a 5 ps shift of the single edge that crosses during the
pulse. The step alone is worth about -33.5 dBc. The decoupling on vtop was
raised from 0.1 pF to 0.5 pF.

6.6 Realign switch with junction loads
--------------------------------------

With junction areas the 3-fin switch gave a realignment factor of only 0.18
at tt and 0.11 at ss (N = 12, pw = 00), and the LOCKED loop's injection pole
fell under its crossover at ss. 4 fins gave 0.25 at tt and 0.33 at ff, and
5 fins 0.31 at tt and 0.39 at ff (``benches/inject.py``, N = 12,
schematic). The switch is 5 fins. The factor still falls with temperature
and process faster than the ring speeds up, so ss stays under 0.25
(section 3.8).

7. Simulation time
==================

The whole transistor loop (about 700 devices) costs about 18 ms of CPU for
each 2 ps time point, so 40 reference cycles took 29 CPU-minutes at 2 ps and
would take over 45 at 1 ps. At 3 ps (69 steps an output cycle) the whole loop
bench, search and pilots included, took 23.5 CPU-minutes at tt and gave the
same figures as at 2 ps within 0.3 dB of spur and 0.7 deg of starting error.
A pilot deck moved ring edges by 0.6 ps at 2 ps and 1.6 ps at 3 ps against
1 ps after 3.8 ns, a frequency offset of 0.02 % and 0.06 % that the loop
takes up.

7.1 Time step of the loop run
-----------------------------

The loop run now takes 4 ps steps, 52 an output cycle. Against 1 ps, the tt
pilot's ring edges moved by +4.0 ps over 3.3 ns at 4 ps and +2.2 ps at 3 ps,
a frequency offset of 0.12 % and 0.066 % that the loop takes up. The
free-ring deck already ran at 4 ps. The transistor loop costs about 44 ms of
CPU a time point, so 40 reference cycles take 1165 CPU-seconds at tt and 50
at ss take 1319 (loop runs of the working tree of 21 Dec, schematic).

7.2 CI inside its CPU budget, first attempt
-------------------------------------------

The clean-clone CI run of commit 631cdbc took 406 CPU-minutes and 96
minutes of wall time, against 200 CPU-minutes and 45 minutes. The benches
now print their CPU-seconds, make check lists them by bench and corner after
the pending list, and .ci/run adds the whole CPU and wall time that bash's
time gives for make check. sign-off starts up to eight bench and corner runs
at once in the order of signoff/jacamar.toml, so the longest benches come
first. The cuts were made bench by bench without easing a row or a corner:
the ring bench's runs that no row reads (5.12), the monitor's whole
transients at other corners than ss (13.10), the quadrature bench's split
runs, injected edges and park runs (14.12 and 14.13), the loop bench's noise
measurements, which the step comparison does not read, and its 4 ps step
(7.1), and the dummy loads that stopped trap from ringing (4.5). The loop
bench gained the late step of 8.10 and the model its whole-cycle law of
10.10, both of which cost CPU. The clean-clone CI run of commit 589b1b6 then
took 217 CPU-minutes and 36 minutes: loop 4833 CPU-seconds, quadrature 3315,
monitor 1377, model 1248, ring 499, charge pump 448, logic 61 and the
faults 1171. The CPU is 17 minutes over its budget, and the loop bench is
37 % of it.

7.3 CI inside its CPU budget, second attempt
--------------------------------------------

The tool notes put almost all of a run's CPU into BSIM-CMG evaluation, so
the second attempt cut idle devices and time points. The monitor's readout,
the DAC string and the comparator, is 177 of the chip's 781 devices and sits
idle in LOCKED with the monitor off; its only tie to the loop is the
monitor's average, which stays low. The loop bench's runs now leave it out
(the monitor bench still runs the whole chain), which moved the tt loop's
phase drift from 1.955 to 1.938 deg, its spur from -38.41 to -38.42 dBc and
its power from 1.228 to 1.226 mW: the power figure now leaves out the DAC
string's static 3.15 uA (2.2 uW). The transistor loop at tt took 960 instead
of 1178 CPU-seconds. The ring runs' secant for the locked control voltage
took its second point 150 mV away at 0.2 V or vdd - 0.2 V, where vrep
started far from its vtop and the point took three runs; it now steps
20 mV from the preset, and the model bench alone runs the far point for its
tuning law. The realignment decks run at the loop's 4 ps (10.13), and the
loop bench's model part takes only the transfer points that a step reaches,
in a deck of four copies (8.11). The charge pump's reset runs take 0.5 ps
steps instead of 0.2 ps: the net charge of the six ss runs at levels 0, 2
and 4 moved by at most 0.06 aC (0.03 ps of the figure), at 4.2 instead of
10.6 CPU-seconds a run. The loop bench then took 1153, 1201 and 1203
CPU-seconds at tt, ss and ff (loop runs of the working tree of 21 Dec,
16:00, schematic), against 1522, 1712 and 1599 in the CI run of commit
589b1b6, and the charge pump bench 82 CPU-seconds at ss against 143. No row,
corner or seed was dropped and no gate eased. The clean-clone CI run of
commit 31b074a then took 185 CPU-minutes and 31 minutes, but its quadrature
bench stopped at ff on a failed op (14.14), about 200 CPU-seconds short of
its whole run. With that mended, the clean-clone CI run of commit 3855971
took 211 CPU-minutes and 35 minutes: loop 1259, 1430 and 1360 CPU-seconds,
quadrature 1050, 942 and 1481, monitor 227, 952 and 268, model 438, 384 and
440, charge pump 88, 87 and 89, ring 784, logic 62 and faults 1281. The
loop read 1131, 1275 and 1200 in the first of the two runs on the same code,
and every bench moved alike, so the same runs' CPU moves by 10 to 15 % from
one run to the next on this machine, and the budget is still missed. This
is the second recorded attempt. Levers not taken yet, for a third: the loop run's
gated monitor block, which only loads the output buffers; four injected
edges in the quadrature bench, once its correction is shown settled; the
ISF and pilot runs.

7.4 CI inside its CPU budget, third attempt
-------------------------------------------

With mon_en low the monitor's gate, driver and RC average hold still, and
only its input gates switch, on the output clocks that the loop never reads
back. The loop runs now put a capacitor on each clock in place of the
monitor, sized to take the same charge as the monitor's pin at the corner:
0.420, 0.382 and 0.481 fF at tt, ss and ff (deck benches/monitor_load.sp,
which the loop bench runs first). The loop deck then holds 564 of the
chip's 781 devices. Against the monitor itself, the tt loop's ck_i and ck_q
edges moved by -0.03 ps over the last 100 cycles and tap0's not at all, and
every loop figure at tt, ss and ff was unchanged to its printed digits
except the ff lead comparison (19.41 to 19.40 %) and the ss spur (-35.62 to
-35.63 dBc). The power figure also leaves out the monitor's own supply,
0.045, 0.240 and 0.029 uW. The loop bench took 994, 1238 and 1177
CPU-seconds at tt, ss and ff (loop runs of the working tree that became
commit ed33c9a, schematic).

On this machine the same short deck read 3.6 to 7.9 CPU-seconds from one
run to the next, so the other levers were compared by ngspice's count of
Newton iterations (rusage), which does not move, or by their figures. None
of the following was taken (loop and quadrature runs of 21 Dec, schematic):

- ss at 40 and 45 reference cycles instead of 50 drifted 12.5 and 2.86 deg
  over the last 10, and the late comparison read 35.6 and 50.7 %.
- tt and ff at 35 cycles with the step on edge 15 drifted 2.10 and 0.75 deg
  against 1.94 and 0.86 deg, and would leave 15 edges for each comparison.
- gminsteps=0 saved 100 to 500 of about 4000 iterations a free-ring run
  with the frequency unchanged within 2e-7, but the quadrature deck's op at
  ff then failed from the nominal start.
- reltol 2e-3 took 1.7 % fewer iterations on a 6 ns piece of the tt loop.

The clean-clone CI run of commit ed33c9a then took 174 CPU-minutes and
29 minutes of wall time: loop 1021, 1127 and 1108 CPU-seconds at tt, ss and
ff, quadrature 860, 751 and 1207, monitor 201, 780 and 233, model 353, 321
and 369, charge pump 198, ring 712, logic 53 and faults 1124 (ring_latch
736, cp_ratio 344, search_sign 44), with every figure as in the run of
commit 3855971 but the two above. The benches whose code did not change
read 13 to 21 % less than in that run (quadrature 2817 against 3473
CPU-seconds, monitor 1214 against 1447, ring 712 against 784), so most of
the drop from 211 CPU-minutes is this machine's spread from run to run, and
the 26 CPU-minutes left under the budget are about that spread. This is the
third recorded attempt, and the budget is met in its run. The clean-clone
CI run of commit 82fa25b, which changes no figure, took 170 CPU-minutes
and 28 minutes with every row's figure as in the run of ed33c9a.

7.5 CI over its budget with the flow
------------------------------------

The clean-clone CI run of commit 3cd548b, the first with the logic's flow
bench and its planted fault, took 268 CPU-minutes and 50 minutes of wall
time, against 200 and 45. Every specification figure equals that of the
run of commit 796f450 (185 CPU-minutes, 32 minutes). The flow bench took
934 CPU-seconds and the flow_density fault 1252, about two thirds of it in
the detailed router on two threads. The other benches read 13 to 24 % more
than in the run of 796f450 (loop 3943 against 3406, quadrature 3941
against 3313, ring_latch 1050 against 469), with the flow's second thread
and, for its first 13 minutes, two crossing runs sharing the eight cores.
signoff starts the faults after the specification rows, so the flow fault's
14 minutes add directly to the wall time. The overrun stands in
signoff/pending (ci_budget). Nothing has been cut yet, and no bench was
shortened for it.

7.6 CI inside its budget with the flow
--------------------------------------

The clean-clone CI run of commit a2cd23b took 196 CPU-minutes and 35
minutes of wall time, within 200 and 45. Its benches took, in
CPU-seconds: loop 937, 984 and 983 at tt, ss and ff, quadrature 768, 645
and 1162, monitor 235, 986 and 245, model 321, 310 and 366, charge pump
167 and ring 650 over their runs, logic 71 and flow 894, and the faults
1954 (flow_density 939, ring_latch 636, cp_ratio 320, search_sign 60). The
specification rows took 27 minutes and the faults 8. Against the run of
3cd548b the flow's four threads (16.3) cut the fault's wall time, and no
other run shared the machine, which the 13 to 24 % fall of the benches whose
cost did not change reflects (ring 650 against 811, model 998 against
1444). The quadrature bench's tighter park (14.17) added reruns and still
read 2575 CPU-seconds against 3941. The budget is met by 4 CPU-minutes,
inside this machine's spread from run to run, so a busier machine can
still miss it.

8. First lock at tt
===================

With the 3-fin switch and the replica crossing moved to the zero of the
realignment, the loop locked at tt (loop run, 40 reference cycles, 2 ps and
3 ps steps). The phase started 60 deg early, the first pulses retarded it by
about 0.06 cycle each while the charge pump pulled vctrl down, and the
residual correction settled to 0.001 cycle an edge with the wide flag low
from the twelfth edge on. The control voltage ended within 1 mV of the value
at which the free ring runs at 4.8 GHz, so the realignment does almost no
work where the tracking loop parks the ring.

8.1 Spur still above its limit
------------------------------

The spur on ck_i stays near -33.7 dBc against -35 dBc. Three attempts are
recorded: the first cut (12 fF replica loads, 0.1 pF on vtop, replica
crossing on the pulse centre) gave -27.8 dBc over 12 cycles while the loop
was still settling; moving the replica crossing and cutting its loads to
3 fF gave -33.4 dBc; 0.5 pF on vtop gave -33.7 dBc. The remaining error is a
2 ps step in the middle of each reference period, when repb rises. It does
not come from the vtop ripple, which is now 2 mV. Each replica edge takes
about 2.6 fC from the ring's supply, 2.6 % of the 100 fC that the ring uses
in one cycle, and the ring loses that share of a cycle whatever the
decoupling. The fix is to supply the replica stages from their own header
rather than from vtop, which changes the bias and pulse generator ports.

8.2 Slips from a 10 mV start
----------------------------

With junction loads, the 6.5 uA pump and a 4 MHz LOCKED loop, the loop runs
started 10 mV above the locked control voltage slipped cycles at every
corner (11.8 output cycles a reference cycle at tt and ss, 12.1 at ff, loop
runs on the netlists of the realign-switch change). Kv at lock is 4.0,
2.8 and 4.8 GHz/V at tt, ss and ff, so 10 mV was a 28 to 48 MHz step: at tt
0.1 cycle of drift a reference period, while the largest correction seen was
0.047 cycle and the LOCKED loop's time constant is about 16 reference
cycles. TRACK hands over only after 32 cycles of wide low, far closer to the
target. The bench now starts 13 MHz (0.27 %) fast, the step that 10 mV gave
at the plan's 1.3 GHz/V, with Kv taken as a central difference of +-10 mV
about lock.

8.3 LOCKED loop that does not pull in
-------------------------------------

From the 13 MHz start the ff run locked (drift 5.9 deg over the last 10
cycles, correction 0.011 cycle, spur -40.0 dBc), but the tt and ss runs did
not settle within 40 reference cycles (loop runs on the netlists of the C1
change). At tt the ring sat 30 to 35 deg ahead of the pulse for 20 edges,
each pulse retarding it by 0.035 cycle, while the PFD gave 51 ps up and 72
to 75 ps dn pulses every cycle and vctrl held within 0.1 mV from 31 to 53 ns.
That net dn time is 0.14 fC a cycle at 6.5 uA, 0.25 mV on the filter, so
about 55 nA flows into vctrl in the loop that the pump bench does not show:
the same pump on its own bench gives 19.9 ps of charge for 20 ps of extra dn
pulse (tt, 3-fin and 8-fin NMOS switches alike). From 55 to 66 ns vctrl
then rose 6 mV while the dn pulses grew, and the ring slipped. In the loop
each dn pulse kicks vctrl down by 10 to 40 mV on C2 (0.025 pF), and vctrl
returns to its old level within 1 ns, so C1 gains no net charge. The pump
bench holds out at a fixed voltage and cannot show a charge error that
follows such a kick. A first trial of the pump bench with the filter on its
output seemed to lose about 95 % of the differential charge, but that trial
started every node from zero as the loop deck does, and so showed the fault
of 8.4 rather than a loss in steady state. Started from its operating point,
the same pump into the same filter gives 124 aC a cycle for 20 ps of extra dn
pulse (129 aC expected at 6.5 uA), and 115 to 130 aC with the PFD's own pulse
timing (dn leading by 21 ps, 51 ps reset), or behind the PFD itself.

8.4 Pump that starts 70 ns after the supply
-------------------------------------------

The loop deck ramps the supply and enables the pump at 3 ns, with every node
but vctrl starting from zero. A 16-cycle copy of the tt loop run with the
pump's internal nodes written out showed its replica node 330 mV below out
from 5 to 40 ns, gup driven to ground by the trim loop and the pump's net
charge off by -1.1 fC to +0.1 fC a cycle against the PFD's pulse widths. The
pump bench run from zero with its filter (tt) gave the cause: the cascode and
mirror bias nodes carried 0.1 pF each and were charged by one 0.8 uA unit, so
vcn, lbn and then vcp took 30 to 40 ns each, the PMOS cascodes stayed off
until about 40 ns, the replica loop railed meanwhile, and rep and dum
reached out only at about 70 ns. The judged cycles of the 40-cycle runs
start at 78 ns, so the tt and ss runs were still pulling in from that
disturbance. The bias capacitors are now 5 fF and the dummy node's 50 fF,
which settle rep and dum within 8 ns at tt (15 to 20 ns at ss with the old
dummy capacitor). The pump bench now runs this start-up from zero and
prints chargepump.startup_ns, held to 20 ns by the own row cp_startup.

8.5 Pump enabled before its bias settled
----------------------------------------

With the 5 fF bias nodes the ff run locked (0.9 deg of drift, correction
0.0013 cycle), but the tt and ss runs slipped within their first four edges
(loop runs on the netlists of the 5 fF change). vctrl rose 8 to 9 mV in the
first two reference periods, 32 MHz at tt, because the deck enabled the pump
at 3 ns, before its bias and its replica and dummy nodes had settled (7 to
14 ns after the supply, chargepump bench startup_ns). In the chip the pump's
bias runs from power-up and TRACK comes microseconds later, so the loop deck
now enables the pump on the first reference edge after 15 ns (the fifth or
sixth edge). Injection alone must hold the ring until then, so the starting
frequency offset is 6.5 MHz (0.016 cycle of drift a period, 34 deg of held
phase at the ss realignment factor of 0.17) rather than 13 MHz. The model's
step comparison starts its pump on the same edge.

8.6 Ring frequency read before vtop settled
-------------------------------------------

The same runs showed the free ring in the whole chip 0.9 % fast at a
control voltage the loop bench had placed 6.5 MHz above lock. The ring deck
that finds the locked control voltage starts from the operating point of
the held ring, where the bias block's replica supply vrep sits 50 mV below
its running level. It charges through 2 kohm and 1 pF (2 ns), and the 25 uA
it draws from vtop holds vtop 2 mV low and the ring 0.8 % slow over the
window that the deck measures (1 to 3.6 ns), so every locked control voltage
and gain came out about 9 mV high at tt. A 30 ns run at tt settled to
4.838 GHz at the voltage the bench had taken for 4.800 GHz, and with vrep
started at the running vtop the same deck read 4.834 GHz from 1 ns on. The
ring deck now starts vrep at the vtop of an earlier ring run (8.8), and
the whole-chip deck starts it at the vtop of the run at the locked voltage.
The ring bench reads its band edges the same way, so its fmin and fmax are
about 1 % low; the band rows keep more than 10 % of margin.

8.7 Settling tail and the starting offset
-----------------------------------------

With the settled ring deck (8.6) every run locked, but the last 10 cycles
were still moving at ss: drift 2.81, 8.40 and 0.07 deg at tt, ss and ff
from a 6.5 MHz start (loop runs on the netlists of the 5 fF pump bias, C1
0.52 pF). Injection pulls the ring to the pulse within a few edges, and the
tracking loop then walks it to its static phase (-8, -20 and -7.5 deg) with
a time constant of about 16 reference cycles. The walk is longest at ss,
where the realignment factor is 0.18 and Kv 2.5 GHz/V. A 2 MHz start, more
than TRACK leaves after 32 cycles of wide low, gave 1.60, 3.75 and 0.05 deg
over 40 cycles, and 0.30 deg at ss over 60 cycles. The loop bench now starts
2 MHz fast and runs 60 cycles at ss and 40 elsewhere. With C1 at 0.50 pF
the runs gave 1.56, 0.22 and 0.05 deg. The spur at ss, read once settled,
stays at -34.5 dBc against -35 dBc.

8.8 Ring runs started from another run's supply
-----------------------------------------------

The loop bench's ring deck started vrep at the vtop of whichever ring run
came before. After the secant's run at 0.2 V the next run of the band
started vrep about 12 mV low and read slow: at tt and N = 8, band 26 read
3.17460 GHz at 0.33167 V and 3.17404 GHz at 0.33379 V, which stopped the
model's tuning measurement. At N = 12 such a point put the tuning slope at
lock at 5.41 GHz/V instead of 3.72, and the jitter estimate rose with it.
Each ring run now starts vrep at the vtop of the nearest earlier run of its
band, and a band's first run at the vtop of the bench's first run, which
alone starts from the held ring's operating point. Band 26 at 0.33379 V
reads 3.174044 GHz from 0.4915 V and 3.178333 GHz from 0.5010 V (loop ring
deck, tt, schematic). The tt model at N = 8 now completes (jitter 0.79 ps,
bandwidth 4.13 MHz), and at N = 12 it gives jitter 0.76 ps, bandwidth
3.83 MHz and 57.9 deg in TRACK (model bench, tt, schematic).

8.9 Step comparison on an unsettled ring and a linear law
---------------------------------------------------------

The model's step comparison read 36.5 % at ss and 30.9 % at ff against
20 % (loop runs of commit 36c887f). Two causes were found in the runs.
First, the whole-chip deck started vtop from 0 V and vrep at the running
vtop, so vrep fell by 65 mV as vtop charged and recharged through Crep for
8 ns. Over the first three reference edges the ring ran 1 % slow at ss,
and the loop's first phase steps were 33 deg larger than its corrections
(pilot run at ss). vtop now starts at its running value and vrep 2 mV
below it, and the same run then reads within 0.2 % from 2.5 ns on. This
alone gave 25.6 % at ss and 39.1 % at ff (loop runs, schematic). Second, the
model applied beta, the slope measured within 0.1 cycle of the zero-work
phase, to the whole step. The free ring's transfer at +50 to +100 deg
gives half that slope at ff and a flatter curve at ss (realignment decks,
schematic). The model bench now also measures the transfer at -0.25, +0.2
and +0.3 cycle from the zero, and the model follows those points further
than 0.1 cycle from the zero, straight between them and flat beyond. With
both changes the comparison read 18.0 % at tt and 14.0 % at ff (clean-clone
CI run of commit 34df9be) and 25.8 % at ss (loop run before the crossing
stage of 14.8, 25.6 % with the linear law), where the transistors hold the
phase 20 to 40 deg above the model for the 15 edges after the pump starts.

8.10 Both sides of the realignment in the loop run
--------------------------------------------------

Every loop run started with the ring 60 deg early and its free frequency
2 MHz fast, which the retarding side of the realignment corrects best. The
run now steps the reference 45 deg early from edge 20, through a second
pulse source in series with the first (30 ps edges, 50 ohm), so the ring
lags and the advance side pulls it in, and it settles again before the
judged last 10 cycles. The model's step comparison is made on the first 20
edges of each step, and loop.step_error_pct is the worse of the two. The
free ring starts slow at ss, where the advance is weakest, and fast at tt
and ff. The first start landed about 15 deg past its aim, because the delay
from the reference to the replica was read from ref_in's 50 % point, which
leaves out the 50 ohm source into 200 fF. It is now taken from the start of
the source's ramp. At ss a run of 40 cycles still drifted 10.4 deg over its
last 10, so ss runs 50. The chip's ring at ss locks at vctrl 0.3433 V where
the free-ring deck puts lock at 0.3408 V, so the slow start at ss is about
9 MHz slow in the chip rather than 2 MHz. With the late step the comparison
read 32.2, 36.3 and 30.3 % at tt, ss and ff, and 22.8, 22.9 and 17.6 % on
the lead step alone (loop runs of the working tree of 21 Dec, model before
commit edbc45a). With the whole-cycle law of 10.10, the dummy loads of 4.5
and the 2.25 fF replica load it read 24.8, 26.4 and 25.5 %, and 19.7, 17.6
and 18.7 % on the lead step (loop runs of commit 76896cf with 2.25 fF,
schematic). This is the second recorded attempt on the agreement row. The
model puts the PFD's zero at the replica crossing where
the aligned transistor loop parks at the zero-work phase, its zero-work
phase sits 3 to 8 deg from where the loop's own corrections cross zero, and
at ss the lead start has not settled when the step lands.

8.11 Step comparison, third attempt
-----------------------------------

Read against the transistor runs of the clean-clone CI run of commit
589b1b6, the model had three faults. It put the PFD's zero at the replica
crossing, so it settled 5.7 deg ahead of that crossing at every corner with
its free ring about 5 MHz fast, while the transistor loop settled at -8.6,
-16.6 and -0.7 deg at tt, ss and ff: each step ran over another part of the
law. The transfer bench read a copy's jump 2 ring periods after its pulse,
and the jump kept moving by a further -1.1, -1.2 and -0.6 deg up to 12
periods (transfer decks run to 5 ns), while the loop sees its next pulse
N periods later. And at ss the lag side of the law turns over between -72
and -90 deg from the replica crossing (+0.95 to -9.3 deg, a dense run of
eight copies), where the whole-cycle law had no point.

The model now has a PFD zero, the ring's phase after the pulse at which the
PFD's up and down pulses are equal. The model bench measures it on one copy
of the realignment probe behind the top level's tap loads, divider, PFD and
pump, with the pulse on and aimed at the zero of the transfer; the pump's
unused bias inputs took their own bias block there, because on the copy's
bias they delayed the ring's start by 7 ps (both are gone, 1.9). The up pulse's excess width
follows the ring's phase before the pulse one for one: four tt runs landing
from 10 deg before to 13 deg after the zero gave the same balance within
0.2 deg. The pump's own balance is left out, because its first pulses after
rest are not periodic. The copies' jump is read on the last four ring edges
before their next reference edge, at the loop's 4 ps step (10.13). The
whole-cycle law gained a point at -0.18 cycle, and the loop bench's model
part takes the points -0.25, -0.12, +0.1 and +0.25 cycle in a deck of four
copies (without +0.1 the ff lead step read 22.7 % instead of 19.7 %). The
late step starts the model from its own settled control voltage, and the
start is aimed from the model's settled phase instead of the zero-work
phase.

The PFD zero reads -16.1, -23.1 and -10.0 deg against zero-work phases of
-16.7, -30.1 and -14.5 deg, and the model settles at -15.8, -21.9 and
-7.9 deg, still 7 deg ahead of the transistor loop at every corner. The
comparison reads 15.1, 24.2 and 19.4 % on the lead step and 13.5, 44.2 and
12.0 % on the late step at tt, ss and ff (loop runs of the working tree of
21 Dec, 16:00, schematic, and the same in the clean-clone CI run of commit
3855971), against 19.7, 17.6 and 18.7 % and 24.8, 26.4 and
25.5 % before. This is the third recorded attempt: tt and ff are inside
20 %, ss is not. At ss the chip's ring runs 3 to 5 MHz below the free-ring
law at the same control voltage and starts with vtop 0.6 mV low, 12, 7 and
5 MHz slow over its first three edges; adding that deficit to the model
gave 7.7 % on the lead step (offline). The ss late step lands at -60 deg
from a loop still 19 deg from its settled phase at edge 20, past the law's
turn near -74 deg, where the model slips and the transistor loop is pulled
in by the pump's proportional kick.

The same PFD runs show the model's LOCKED loop gain possibly low by
1 / (1 - beta): the PFD follows the phase before the pulse, while the model
and its open-loop gain take the phase after it. Taken on the phase before,
the model's LOCKED crossing would read 5.54, 5.27 and 8.99 MHz at tt, ss and
ff instead of 3.96, 4.58 and 6.20 MHz (model bench parameters of the same
working tree), past the 4.4 MHz of bandwidth_tt and the 8 MHz of bandwidth.
The step comparison does not tell the two apart (15.1 % at tt either way),
and fits to the CI loop runs read the PFD's gain as 1.18 / (1 - beta) and
the pump's charge into C1 and C2 as 0.86 of the LOCKED current times the
width, so the point is left open in signoff/pending (model_pfd_phase) and
the model's gain is unchanged.

8.12 LOCKED gain on the phase before the pulse
----------------------------------------------

The model now reads the PFD on the ring's phase before the pulse, which is
what the divider captures. The PFD's excess up width is pfd_slope times the
phase's distance from pfd_zero, both taken before the pulse, and in LOCKED
the pump moves pump_charge of icp_locked for every second of that width, so
the LOCKED plant gain is pfd_slope Tref / (beta fout) with the injection
pole unchanged. The loop settles with the phase before the pulse on
pfd_zero. Read on the phase after the pulse, the same loop has
1 - beta of this gain, and a pytest holds the two apart by exactly that
factor.

The model bench measures both gains at each corner. pfd_slope and pfd_zero
come from two PFD zero runs aimed 0.06 cycle either side of the transfer's
zero. A first pair aimed at the zero and 0.04 cycle behind it, 8 ps of
excess width apart, read a slope of 0.68 at ff where the loop run's own
edges read 0.82. pump_charge comes from two pulse pairs on the LOCKED pump,
started from its operating point, the up pulse 10 ps longer in one and the
down pulse in the other (``model_pump_charge.sp``). A first attempt read
the charge from the pump behind the PFD zero runs and found 0.29 of Icp x
width at tt and 2.1 at ff, because that pump starts cold with the supply and
its first pulse carries about 130 aC whatever its width.

With the 12-fin LOCKED ratio (1.9) the crossing read 3.64, 4.19 and
5.57 MHz at tt, ss and ff with C1 at 0.50 pF, 1 % inside bandwidth_tt,
because the PFD's slope at tt is 0.87. C1 is now 0.45 pF. The table below
gives the loop bench's figures at each corner on the final netlists (loop
runs of the working tree of 21 Dec, and the same figures in the clean-clone
CI run of commit e5af80e; schematic for the loop, model for the crossings).
The model bench of that CI run reads 4.00, 4.51 and 6.10 MHz on its own
whole-cycle law.

=====================================  ======  ======  ======
figure                                 tt      ss      ff
=====================================  ======  ======  ======
PFD slope, model bench                 0.874   1.018   0.807
PFD slope, fitted on the loop run      0.910   0.996   0.836
pump charge, model bench (of Icp)      1.005   1.010   1.004
pump charge, fitted on the loop run    0.829   0.900   0.929
LOCKED crossing, model (MHz)           4.006   4.559   6.113
LOCKED crossing, loop fit (MHz)        3.440   4.022   5.866
phase margin, model (deg)              86.8    77.9    82.2
TRACK phase margin, model (deg)        56.7    57.7    56.0
phase drift, last 10 cycles (deg)      1.48    0.74    2.29
largest correction, last 10 (cycle)    0.0051  0.0023  0.0131
spur (dBc)                             -38.07  -35.87  -39.00
=====================================  ======  ======  ======

The loop fit reads the crossing 14.1, 11.8 and 4.1 % below the model's.
The two slopes agree within 4 %, and the difference is the pump charge.
The fit takes each edge's charge as the step of vctrl just before the next
pulse times C1 + C2, and at tt its share moves from 0.83 to 0.89 as that
sample moves from 0.1 to 0.5 ns before the pulse. vctrl relaxes over about
0.5 ns after each pulse, longer than the filter's 0.35 ns, with a tail that
the pump's replica and dummy nodes leave, and that tail is not in the pump
deck, whose output is held. The cause is not settled, so both crossings
stay printed, and the model's figure is the one the rows read.

The loop bench took 949, 1043 and 1021 CPU-seconds at tt, ss and ff in that
CI run, under the 1100 aimed at in 7.4, and the run took 163 CPU-minutes in
all.

With every wire load doubled (``WIRE=2``, loop bench on commit 8bedd87,
outside CI) the loop still fails as design review G7 found. At tt and ss
the PFD zero run finds no whole dn pulse after the replica crossing, so the
model part stops and the step goes unaimed. The ss run slips (drift
80.9 deg, wide high 5 of the last 10, spur -29.43 dBc), and the spur reads
-33.99 and -34.23 dBc at tt and ff with drift 1.40 and 0.48 deg. At ff the
model part runs and reads 5.54 MHz, the loop fit 4.82 MHz.

8.13 Late step aimed from the run
---------------------------------

The loop run now stops one reference period before its step. ngspice hands
what it has simulated to ``benches/late_aim.py``, which fits the phases
before the pulses since the pump started as a settled phase plus a scaled
copy of the model's response to the same start, and the stepped source's
first edge is set so that the phase before the step's pulse lands 45 deg
behind that settled phase. The run then resumes. A failed aim leaves ngspice
without the vector it loads, an error that voids the run. Where the model's
response has settled over the fitted edges, or the fit's scale lies beyond
3, the mean of the last three phases stands for the settled phase. A first
aim ran the model's response on the pilot's ring law, on which the model's
ring started 16 MHz slow at ss and slipped a cycle, and the fit put the
settled phase at -28.7 deg with a scale of 0.02.

The step landed at -46.9, -50.9 and -49.8 deg at tt, ss and ff (the runs
of 8.12) against -46.7, -60.4 and -52.4 deg in the clean-clone CI run of
commit ed33c9a. At ss the run's phase at edge 19 is -34.8 deg at the turn of
its overshoot, while the loop settles at -22.9 deg thirty edges later, and
the fit put the settled phase at -27.8 deg.

From the step on, the model's ring runs on the chip's own law: the free-ring
law scaled to the frequency at which the settled loop's ring cancels its
residual correction, +0.37, -6.35 and +1.04 MHz from the law at tt, ss and
ff. The pilot's ring, read before the first reference edge, is 6.2, 14.1 and
4.7 MHz slow, still speeding up as vtop settles, so the lead start keeps the
free-ring law. On the chip's law the lead step read 15.6, 51.5 and 27.9 %.
The step comparison reads 14.5, 20.3 and 22.3 % on the lead step and 13.1,
27.2 and 16.9 % on the late step at tt, ss and ff, so the agreement row
reads 14.5, 27.2 and 22.3 % against 20 %, and stays open at ss and ff.

8.14 Loop with the outputs off the switched pair
------------------------------------------------

With the outputs on the odd phases (3.11) the loop bench read the figures
below (loop runs of the working tree of 22 Dec, N = 12, outside CI,
schematic, the wire = 2 runs with every local net at 0.3 fF). The spur
fell 9 and 11 dB at tt and ss, and the largest edge of the output's pattern
over the reference period moved from -5.4 ps to -1.3 ps at ss. At ff the
residual correction now sets the spur: the PFD parks the ring 9.5 ps early
there (7.5 ps before), the residual's sawtooth of 0.014 cycle alone reads
about -36 dBc, and a larger replica load would move ss later twice as far
(3.10), where the ring's phase moves 1 / beta = 7.5 times the time offset
toward the lag side's turn.

=====================================  =======  =======  =======  =======  =======  =======
figure                                 tt       ss       ff       tt       w2       ss       w2       ff       w2
=====================================  =======  =======  =======  =======  =======  =======
phase drift, last 10 cycles (deg)      1.87     1.53     0.63     1.26     98.1     0.83
largest correction, last 10 (cycle)    0.0046   0.0018   0.0145   0.0115   0.0274   0.0139
mean correction, last 10 (cycle)       -0.0035  +0.0015  -0.0140  -0.0112  -0.0181  -0.0132
wide high, last 10                     0        0        0        0        4        0
spur (dBc)                             -47.04   -46.74   -35.89   -38.56   -31.99   -38.92
largest output edge deviation (ps)     -0.41    -1.27    -1.46    -1.09    -2.16    -1.22
late step from the settled phase (deg  )        -46.5    -54.4    -52.1    -52.4    -136     -49.7
=====================================  =======  =======  =======  =======  =======  =======

At wire = 2 the lock rows and the spur hold at tt and ff, and the ss run
slips after its step as on commit 8bedd87. There the PFD zero run of the
model part finds the balance 54 deg from the transfer's zero (tt: 19 deg),
so the step goes unaimed, and before its step the ring sits at -74 deg from
the replica crossing with a correction of +0.002 cycle, 52 deg from where
it settles at wire = 1. The model parts of the same runs show where that
comes from: doubling every wire load moved the transfer's zero-work phase
by -19, -50 and -8 deg (-11, -29 and -4.5 ps) at tt, ss and ff against
the replica crossing, and the PFD's zero by only -3, -4 and 0 deg. In the
small deck of 3.12 the same doubling moved the replica -4.9, -8.6 and
-2.7 ps against the pulse centre and widened the pulse by 13, 24 and 7 ps,
and against its centre the zero-work phase moved -6, -20 and -1.8 ps. A
first reading of these figures put the zero-work phase on the pulse's start,
with the half-width added with the wrong sign. The transfer runs of 3.13
show that it sits a nearly fixed time before the pulse's end, so a replica
that tracks the centre, as both generators do, cannot follow it when the
width moves. Pending row wireload keeps this open.

8.15 Hold ranges from the settled phase
---------------------------------------

The model bench prints the largest reference steps that the whole-cycle
law holds from the settled phase: step_hold_late_deg for a late reference,
which leaves the ring lagging, and step_hold_early_deg. In the clean-clone
CI run of commit 796f450 they read 55.2, 51.8 and 56.9 deg late and 129.2,
139.6 and 126.6 deg early at tt, ss and ff (model, on the transfer measured
on the schematic), so the late side stays under the 70 deg aimed at.

The law repeats every half cycle, because the switch acts alike on the
pair's rising and falling crossings, so the two ranges add up to about
180 deg. Its advance lobe, where a lagging ring is pulled forward, spans 44
to 52 deg of that half cycle, and its largest advance is 5.3, 0.0 and
7.7 deg against a largest retard of 16.3, 18.0 and 12.6 deg. The clamp
costs the ring delay wherever it lands on a flat part of the waveform, so
the law leans to retard at every corner. Moving the pulse against the ring
moves the zero-work phase with it rather than the lobes' shares, and a
narrower pulse does not balance them either: at ff, with a 32 ps pulse,
the advance lobe is 52 deg wide. Parking the ring on the lead side of the
zero-work phase widens the late side by as much, at the cost of a residual
correction and its spur; by the model bench's PFD zero the ring at ss
already parks 8.3 deg on that side, which the 51.8 deg includes. The limit is the law's shape, which
belongs to the switch and the ring's latches (pending row
review_g6_lag_side).

The transistor ring holds further than the law at ss. In the loop run of
8.14 the step landed 54.4 deg behind the settled phase, at -75.8 deg from
the replica crossing, and held. A run aimed 48 deg behind (loop bench with
``--late-deg -48`` on the same netlists, outside CI) landed at -78.7 deg
from the replica crossing, about 57 deg behind the phase the ring settles
at, reached -80.1 deg four cycles later and came back, with a drift of
4.2 deg and a spur of -44.7 dBc at its end. The law's unstable point at ss
lies at -73.9 deg from the replica crossing.

The runs below were made on the same netlists for design review G2 (loop
bench, outside CI, schematic). The spur is the worse of the bench's own
figure on the rising edges of ck_i and the worst of both edges of ck_i and
ck_q, read from the saved runs with the loop bench's own functions.
With a 2 ps step at ss the spur read -46.63 dBc against -46.74 at 4 ps.
Two whole-loop runs at ss with quadrature seeds (``make quadrature-loop``)
disagree. seed00 held its step, which landed 54.3 deg behind the settled
phase, with a spur of -44.84 dBc and a drift of 2.8 deg still settling.
seed09 sat at -42.0 deg from the replica crossing before its step, where
the nominal die sat at -39.5, and its step reached -78.6 deg, 2.8 deg
beyond where the nominal die's step reached and held. There it was past
its lag side's turn, and the ring slipped (drift 26.9 deg, wide high 10 of
the last 10, spur -27.8 dBc).

At the crossings (loop bench on the same netlists, outside CI) the loop
locks at ff, 125 C and 0.665 V, with a drift of 0.32 deg, a largest
correction of 0.0099 cycle and a spur of -39.63 dBc. At ss and -40 C the
PFD zero run of the model part found no whole down pulse after the replica
crossing, so the step went unaimed. The ring had parked at -32.7 deg with a
correction of +0.0116 cycle, as design review G6 found, and the 44.6 deg
step reached -77.2 deg and slipped (drift 116.9 deg, wide high 8 of the
last 10, spur -27.0 dBc). On the lag side the PFD's offset from the
zero-work phase weighs 1 / beta times its time, 7 times at ss, so the
replica's corner spread (3.10, 8.14) and the law's narrow advance lobe add
up there. Pending row review_g6_lag_side keeps both runs open.

=====================================  ======  ======  ======  ======  ======  ======
figure                                 tt N8   ss N8   ff N8   tt N10  ss N10  ff N10
=====================================  ======  ======  ======  ======  ======  ======
phase drift, last 10 cycles (deg)      1.15    0.56    1.63    1.51    0.29    0.91
largest correction, last 10 (cycle)    0.0051  0.0057  0.0118  0.0047  0.0043  0.0137
spur, worst of the trains read (dBc)   -45.87  -44.81  -37.55  -46.24  -46.73  -37.32
=====================================  ======  ======  ======  ======  ======  ======

9. Bench faults found by the first sign-off runs
================================================

9.1 Figure names
----------------

The first whole sign-off run judged no loop or ring figure, because the
benches printed ``loop.phase_drift_deg = ...`` where signoff expects the bare
name and adds the bench's own. The benches now print bare names.

9.2 Stiff reference node at ff
------------------------------

At ff and -40 C the loop run stopped with "timestep too small" on ref_in, at
18 ns with nothing but the refbuf input on the 50 ohm source, and at 74 ps
with 20 fF. The node's time constant (25 fs, then 1 ps) was far below the
3 ps step, and trap rang on it. The bench now puts 200 fF of pad and route on
ref_in (10 ps), and 5 fF of route on every logic input behind its 1 kohm.

9.3 Stop time at lower N
------------------------

The N = 8 and N = 10 runs at tt stopped 0.3 ns before their 41st reference
edge, because the bench's tail after the last edge was fixed at 1 ns while
the measurement needs four ring periods after it. The tail is now 0.4 ns
plus six output periods. The two runs are reported over 39 cycles.

9.4 Time step at ff
-------------------

At ff and -40 C the loop's pilot run stops 74 ps after its start with
"timestep too small" at the 3 ps step, whatever the capacitance on ref_in.
The same deck runs at 1 ps. At 1 ps the ff loop would need well over an hour
for 40 reference cycles, so at ff the loop takes the two-run form of the
specification, which is not built yet. The lock rows stay open for ff.

9.5 Supply ramp at ff
---------------------

The ff stop at 74 ps was a start-up fault of the deck: the supply stepped on
at t = 0 with every node at 0 V. The whole-chip decks now ramp the supply
and the static logic inputs from 0 over 200 ps, and the ring's start hold is
released at 300 ps. With the ramp the ff loop run went through its pilots
and 40 reference cycles at the 3 ps step (loop run, ff, on the netlists of
the first junction pass, 1391 CPU-seconds).

9.6 Divider released before the ring ran
----------------------------------------

With the supply ramp the ring's first edges come near 0.6 ns, after the
divider's old release at 0.45 ns. The divider then left reset with no clock
edge seen, gave its first output edge at once, and the bench placed the
first reference edge at 0.53 ns, before its own window. The divider is
now released at 1 ns (loop bench pilot, ff).

10. Loop model
==============

10.1 Realignment measurement within the model's time
----------------------------------------------------

The realignment transfer bench runs nine copies of the reference path and
ring at 1 ps. At tt it took 364 CPU-seconds, the model's whole budget. The
model bench uses the same decks with three pulses at -36, 0 and +36 deg of
the replica crossing and one free copy, and starts vtop where its ISF run
settled. It reads beta and the zero from a parabola through the three
points: 83 to 110 CPU-seconds a corner, and 167 to 198 at ss, where a
second run is centred on the chord's zero (model bench, schematic).

10.2 Ring gain from points microvolts apart
-------------------------------------------

At ff the preset sat 12 uV from lock, so the secant's last two points were
12 uV apart. Two runs of one netlist gave 3.07 and 2.03 GHz/V, while the
curve's slope at lock was 4.69 GHz/V. Kv is now a central difference of
+-10 mV about the locked voltage, and tuning points closer than 2 mV are
thinned (model bench at ff).

10.3 Filter values read through the start-up drift
---------------------------------------------------

Started with uic, vctrl moved 0.7 mV in the first nanosecond while C1 was
out of equilibrium, which read C1 as 0.55 pF instead of 0.46 pF (tt). Each
kicked filter now has an unkicked twin, and the response is their
difference: 0.462, 0.554 and 0.369 pF at tt, ss and ff.

10.4 ISF run and slow bands at ss
---------------------------------

The first kick at 1.6 ns left under three settled ring periods at ss, and
band 32 at ss (1.7 GHz) gives four edges in the loop bench's 3.6 ns window,
under its limit of five. The first kick moved to 2.4 ns, and the ring runs
of the search are repeated over 7.2 ns for a band too slow for 3.6 ns.

10.5 Loop gain at the measured ring gain
----------------------------------------

With Kv 4.05 GHz/V and beta 0.13 at tt, the plan's pump and filter gave
LOCKED 20 MHz with 49 deg and TRACK 23.6 MHz with 33 deg. The pump current
followed the bias reference (0.70 x at ss), so no R/8 current met both
3.6 to 4.4 MHz at tt and 2 MHz at ss. The pump now has its own reference
(0.89 x at ss), 1.6 and 6.5 uA, 160 kohm, R/11 and C2 0.025 pF, which gave
TRACK 56 to 60 deg at every corner (model bench, before the realign switch
was widened).

10.6 No zero-work phase at ss
-----------------------------

With the 91 ps pw = 01 pulse at ss, every pulse retarded the ring, from
-9.1 deg at -114 deg to -5.0 deg at +31 deg, and the model could only take
the transfer's tangent at the replica crossing (beta 0.044), whose injection
pole at 2.9 MHz cost the LOCKED margin (48.5 deg). pw = 00 and the 5-fin
switch followed (sections 3.7 and 6.6).

10.7 TRACK timeout at ss
------------------------

With a 130-cycle TRACK timeout the model's lock-time sweep at ss failed in
186 of 252 cases (target position by divider phase). The frequency was
acquired within 20 cycles, but the phase then settled on the tail of the
TRACK filter's zero (about 1.8 MHz at ss), and the wide flag stayed high for
up to 160 cycles. The timeout is now 250 cycles in the sequencer and the
model. The worst lock time is then 1.60, 1.74 and 1.49 us at tt, ss and ff
(model on the block measurements of each corner).

10.8 LOCKED bandwidth at ff
---------------------------

With the 5-fin realign switch and the filter's 16 kohm lock branch, the
LOCKED crossing was 4.39 MHz at tt and 8.54 MHz at ff, because Kv at lock
is 4.69 GHz/V at ff against 3.99 at tt. A 14 kohm branch moved it by under
1 % (4.37 and 8.50 MHz), because the crossing is set by the pump current
into C1, not by the resistor, so the branch went back to 16 kohm and C1 was
raised from 0.46 to 0.52 pF: 3.92, 3.78 and 7.73 MHz at tt, ss and ff, with
at least 77.7 deg (model bench, schematic).

10.9 Bandwidth after the ring deck's settling fix
-------------------------------------------------

With the ring deck reading a settled ring (8.6), Kv at lock fell to 3.72,
2.50 and 4.57 GHz/V and the model put the LOCKED crossing at 3.61, 3.36 and
7.51 MHz at tt, ss and ff (model bench, C1 0.52 pF), 0.3 % inside the tt
window. The spread from tt to ff is 2.08 to 1, which leaves about 4 % for
both the tt window's floor and the 8 MHz at ff. A sweep of C1 and the
LOCKED resistor over the three measured corners (model/design.py) put the
most slack at C1 x 0.96, so C1 is now 0.50 pF, for 3.75, 3.49 and 7.77 MHz
in the model.

10.10 Whole-cycle realignment law
---------------------------------

The model's law rested on three points near the zero and three away from
it, so on the lag side it reached only -0.25 cycle. The model bench now
measures the jump at eight points from -0.45 to +0.45 cycle of the
zero-work phase in an eight-copy transfer deck, beside the three points
that give beta. Beyond 0.05 cycle from the zero the model follows the
measured points, straight between them and repeating every output cycle,
because at 0.1 cycle they read 11 to 19 % off the beta line. The transfer
nearly repeats every half cycle (at tt -16.1 deg at -130 deg and at +50 deg
from the zero), since the pulse acts on both crossings of the differential
ring. The advance side is narrow. The jump rises through zero at -61, -52
and -60 deg from the zero at tt, ss and ff, and a ring lagging beyond that
point is retarded further and slips. Through one shared 1 kohm the copies'
start release came later as copies were added, and pulses landed up to
13 deg before their aimed phase. Each copy now has its own resistor, as in
the probe. The realignment decks run at 2 ps: at ss that gave beta 0.1431
against 0.1416 at 1 ps, and the zero -28.31 deg against -28.38 deg (model
bench, schematic).

10.11 Hold range and the TRACK handover
---------------------------------------

The model prints the largest free-ring error that the pulse alone holds on
each side: advance 6.96, 3.82 and 8.61 MHz and retard 17.86, 19.48 and
12.89 MHz at tt, ss and ff. It also prints the worst handover error over 21
target positions across one band step and 12 divider starting phases. The
phase lands within +9.6 and -8.2 deg of the PFD's zero, and the frequency
error is 0.74 and 0.99, 0.80 and 0.90, and 0.59 and 0.79 MHz (slow and fast)
at tt, ss and ff. The handover cannot land beyond the advance side's hold
range, and the smallest margin is 3.0 MHz at ss (model bench runs of the
working tree of 21 Dec, schematic block measurements).

10.12 Ring runs from their own settled supply
---------------------------------------------

A ring run started vrep from the nearest earlier run of its band, or from
the bench's first run. At ss the preset band's first run started 3.1 mV
from its own vtop and read 4.77734 GHz instead of 4.78009 GHz (0.058 %).
That flattened the tuning law below the preset, and TRACK timed out and
stepped the band (lock_time 2.40 us). Each run is now repeated from its own
settled vtop until vrep starts within 0.3 mV of it, or within 3 mV for a
band more than 8 % from the target. The ss tuning law is then 2.6 to
2.7 GHz/V from 0.331 V to 0.351 V, and lock_time reads 1.78 us on the
netlists of commit 631cdbc and 1.91 us with the 2 fF replica load. N = 8
then completes at ss and ff (make model N=8: jitter 0.79 and 0.71 ps, lock
time 1.75 and 1.50 us, bandwidth 2.06 and 6.46 MHz, phase margin 91.7 and
82.6 deg; schematic block measurements).

10.13 Realignment decks at the loop's step
------------------------------------------

The realignment decks ran at 2 ps while the transistor loop runs at 4 ps,
and took about 200 CPU-seconds a corner in the model bench and again in the
loop bench's model part (clean-clone CI run of commit 589b1b6). They now run
at 4 ps. With the jump still read 2 periods after the pulse, beta read
0.2910, 0.1577 and 0.3079 at tt, ss and ff against 0.2906, 0.1584 and 0.3109
at 2 ps, and the zero-work phase -14.25, -24.04 and -13.45 deg against
-13.71, -24.23 and -13.29 deg; a 3 ps run at tt lay between them
(-13.94 deg). No law point moved by more than 0.5 deg, and the model
figures by under 1.5 %, except the advance hold range at ss, 3.83 to
4.09 MHz, as its peak went from 3.45 to 3.68 deg. The decks took 0.59, 0.62
and 0.59 of the Newton iterations: the time points halve, but each needs
more iterations. The 2 ps reruns matched the CI run's model bench on every
figure (model bench runs of the working tree of 21 Dec, schematic).

10.14 Logic cases on the measured plants
----------------------------------------

The cocotb cases closed their loops around the plan's first-cut values
(``model.params.typical``), whose TRACK loop crosses at 16.9 MHz with
43.5 deg. The model bench's plants cross at 12.3, 9.26 and 15.1 MHz with
57.6, 58.5 and 57.2 deg at tt, ss and ff. The lock from reset at N = 12 and
the cases track_plus_3pct, track_minus_3pct, start_phase_sweep and
track_retry now also run on the plant of each corner, as cases of their own
named after it (lock_n12_tt and so on), and build their band law around
that plant as the typical cases do. ``make plants RUN="..."``
(``benches/plants.py``) writes the plants to ``model/corner_plants.py`` from
a sign-off run's ``spec/model/<corner>/params.json``, every field of Params
but its notes. ``model.params.corner_plant`` refuses a file whose fields
differ from those of Params, so the file is regenerated whenever Params or
the loop's circuit changes. track_second_failure and track_step_saturates
stay on the typical plant, since their outcome rests on the reach of vctrl
alone.

On the measured plants two checks read the phase from the wrong point. The
PFD's pulses are equal at -16.1, -23.1 and -10.1 deg of the reference
(pfd_zero), not at 0 deg as on the typical plant. The TRACK cases' handover
check read -0.055 cycle against its threshold of 0.048 cycle where the loop
had settled on the PFD's zero, and at ss the lock case read -0.067 cycle
against 0.05. The handover phase is now taken from pfd_zero, which the wide
flag measures, and the phase at lock from the point where the locked loop
parks, one realignment jump past pfd_zero. Both points are 0 on the typical
plant, so its cases are unchanged.

track_retry places its band 25 % fast and the next band 12 % slower, against
the typical plant's reach of 14.4 % below the preset with vctrl down to
0.1 V. The measured plants reach 6.1, 7.3 and 7.0 % with vctrl_min at
0.2 V, so both bands lay beyond reach, and a run of that band law on each
measured plant ended in FAIL after the second timeout. On a measured plant
both bands now sit at the same shares of its own reach as on the typical
plant, 1.73 and 0.81 of it: 10.5 and 4.9 % fast at tt, 12.6 and 5.8 % at
ss, and 12.1 and 5.6 % at ff.

Every case passes on every plant. The table below gives the cycles each case
spent in TRACK, against the sequencer's timeout of 250 cycles a band. The
slowest single band is track_minus_3pct at ss, 43 cycles inside the
timeout, where the typical plant took 102.

==============================  =======  ===  ===  ===
case                            typical  tt   ss   ff
==============================  =======  ===  ===  ===
lock_n12                        76       74   142  72
track_plus_3pct                 101      131  202  137
track_minus_3pct                102      148  207  104
start_phase_sweep, worst phase  78       77   144  71
track_retry, both bands         275      289  380  302
==============================  =======  ===  ===  ===

The 15 cases on the measured plants add about 21 CPU-seconds to the logic
bench, which took 58.7 and 62.9 CPU-seconds for 34 cases in two runs
against 47.7 for 18 cases before (``python3 benches/logic_bench.py``). The
table and these figures come from the plants of development model bench
runs of 21 Dec (model_bench.py of commit bb24bc9 on the working tree's
circuits, schematic block measurements), not from a sign-off run, and the
model in Icarus around the RTL. The committed plants come from the model
bench of the clean-clone CI run of commit e5af80e, with the PFD on the
phase before the pulse and the 12-fin pump. On them every one of the 34
cases passes again (55.7 CPU-seconds), and lock_n12 spends 76, 133 and 72
cycles in TRACK at tt, ss and ff.

11. Junction estimate
=====================

The kit's model cards have an empty junction section, so a device without
asej, adej, psej and pdej has no drain or source junction capacitance. Every
device carries them from one per-fin estimate taken from the kit's layout
rules. A fin's source or drain region is one fin pitch wide (27 nm) and half
a gate pitch long (27 nm of the 54 nm pitch, the other half belonging to the
neighbouring gate), so its area is 27 x 27 nm = 0.000729 um2. Its junction
sidewall is the two 27 nm edges that face the neighbouring fins, 0.054 um,
because the gate edge and the shared middle of the diffusion are not
junction sidewall. Both are multiplied by nfin on every device line
(asej = adej = nfin x 0.000729p, psej = pdej = nfin x 0.054u). With the
BSIM-CMG defaults that apply once areas are given (about 0.5 fF/um2 and
0.5 fF/um), the sidewall gives about 0.027 fF a fin and dominates.

12. Crossing runs
=================

The block benches were run once where process, temperature, supply and
passives cross (``make crossings``, which runs ``python3 benches/crossings.py
--corners``, schematic, on the netlists of the 5 fF pump bias). RC is the
rscale and cscale of the run. The judged rows are listed below, and every
printed figure against tt, ss and ff is written to
``build/crossings/figures.rst`` by the same command.

=======================  ==========================  ===============  =====  =======  ======
block                    crossing                    row              value  limit    status
=======================  ==========================  ===============  =====  =======  ======
ring and crossing stage  ss, 125 C, 0.665 V, RC 0.8  band_low         1.386  <= 3.2   met
ring and crossing stage  ss, 125 C, 0.665 V, RC 0.8  band_high        5.757  >= 4.8   met
ring and crossing stage  ss, 125 C, 0.665 V, RC 0.8  band_overlap     59.81  >= 10    met
ring and crossing stage  ff, -40 C, 0.735 V, RC 1.2  band_low         2.065  <= 3.2   met
ring and crossing stage  ff, -40 C, 0.735 V, RC 1.2  band_high        10.79  >= 4.8   met
ring and crossing stage  ff, -40 C, 0.735 V, RC 1.2  band_overlap     67.96  >= 10    met
charge pump              ss, 125 C, 0.665 V, RC 0.8  cp_mismatch      0.594  -5 to 5  met
charge pump              ss, 125 C, 0.665 V, RC 0.8  cp_reset_charge  5.603  -1 to 1  missed
charge pump              ss, 125 C, 0.665 V, RC 0.8  cp_startup       7.107  <= 20    met
charge pump              ff, -40 C, 0.735 V, RC 1.2  cp_mismatch      0.041  -5 to 5  met
charge pump              ff, -40 C, 0.735 V, RC 1.2  cp_reset_charge  7.705  -1 to 1  missed
charge pump              ff, -40 C, 0.735 V, RC 1.2  cp_startup       13.89  <= 20    met
=======================  ==========================  ===============  =====  =======  ======

The benches without a row ran at ss -40 C, ff 125 C and 0.665 V, and at
both passive crossings, and each stayed inside or next to its tt to ff
spread.

================  ==========================================  ==========================================
bench             crossing figures                            tt, ss, ff
================  ==========================================  ==========================================
ring_startup      0 of 8 seeds fail at ss RC 0.8, ff RC 1.2   (not run)
pfd               wide threshold 9 to 18 ps, slope 1.01-1.04  7 to 18 ps, 1.009 to 1.038
divider           every N at the sweep top (10 GHz)           10 GHz
pulsegen          pw = 00 width 34.4 to 62.3 ps               30.8 to 70.4 ps
pulsegen          replica offset pw = 00: 0.5 to 12.0 ps      2.6 to 10.3 ps
outbuf            duty 50.24 to 50.49 %, edges 15.8-34.3 ps   50.26 to 50.52 %, 15.7 to 34.4 ps
================  ==========================================  ==========================================

The reset charge misses at both passive crossings as it does at the corners
(+5.6 ps at ss RC 0.8, +7.7 ps at ff RC 1.2, TRACK). While up and dn are
both on, about -27 aC leaves the output, and about +41 aC enters in the
20 ps after the pulse, whatever the current. The pulse generator's replica
offset at ss and -40 C is +12.0 ps at vtop 0.45 V and +30.8 ps at 0.35 V,
against +10.3 and +19.5 ps at ss, the offset of note 3.4 made worse by the
cold slow corner. The divider bench's sweep stops at 10 GHz, while band 0
runs at 10.8 GHz at ff, -40 C and RC 1.2 during the band search, so the
divider is not shown at the ring's top speed there.

The monitor bench ran once at each crossing (benches/monitor_bench.py with
the crossing's environment, schematic). The quadrature bench has not run
there.

==================  ==========================  =============  =====  =======  ======
block               crossing                    row            value  limit    status
==================  ==========================  =============  =====  =======  ======
quadrature monitor  ss, -40 C, 0.665 V, RC 1.2  monitor        1.777  <= 2.5   met
quadrature monitor  ss, -40 C, 0.665 V, RC 1.2  monitor_range  24.99  >= 20    met
quadrature monitor  ff, 125 C, 0.665 V, RC 0.8  monitor        2.287  <= 2.5   met
quadrature monitor  ff, 125 C, 0.665 V, RC 0.8  monitor_range  22.49  >= 20    met
quadrature monitor  ss, 125 C, 0.665 V, RC 0.8  monitor        2.283  <= 2.5   met
quadrature monitor  ss, 125 C, 0.665 V, RC 0.8  monitor_range  19.99  >= 20    missed
quadrature monitor  ff, -40 C, 0.735 V, RC 1.2  monitor        1.269  <= 2.5   met
quadrature monitor  ff, -40 C, 0.735 V, RC 1.2  monitor_range  24.99  >= 20    met
==================  ==========================  =============  =====  =======  ======

``make crossings`` was run again on commit ea3b57d, with every block bench
but the quadrature bench at its crossings (38 runs, 10726 CPU-seconds with
two runs at once on a shared machine). It missed the same three rows:
cp_reset_charge at 5.897 and 7.968 ps at ss, RC 0.8 and ff, RC 1.2, and
monitor_range at 19.99 deg at ss, 125 C, RC 0.8. The ring's band rows moved
by under 3 % from the table above (band_high 5.632 GHz at ss, RC 0.8).
The datasheet's crossing table is that run's.

13. Monitor
===========

13.1 XOR gain error from shared stack nodes
-------------------------------------------

The XOR's shared pull-up node and mirrored stacks made the delay from a
falling I edge to the start of its output pulse fall by 2.7 ps from -30 to
+30 deg of skew at tt, so the old monitor read up to +3.1 deg on the nominal
circuit. Each AOI term now has its own series pair, with the I device next
to the output in the pull-down pairs and the Q device next to it in the
pull-up pairs, and 6 and 8-fin gates. The delays then stay within 0.3 ps
(trial decks at tt, schematic). At ss the reading still grows about 4 %
faster than the skew (-0.6 deg at -20 deg, +1.0 deg at +20 deg); AOI pairs
of up to 12 fins and a smaller output driver did not change that.

13.2 Driver droop under the averaging resistor
----------------------------------------------

The XOR output levels droop under the 50 kohm averaging resistor, so the
mean depends on where avg sits, and a run started with avg at 0 V read about
4 deg away from one started near its settled value. The XOR runs start avg
at its ideal value, and the zero-skew offset is set by the output driver's
N to P ratio: 8:5 read -0.7 to -1.0 deg over the corners, 7:5 reads within
0.4 deg.

13.3 Comparator offset and the readout range
--------------------------------------------

Comparator trip points reach 23 mV, about 6 string steps. The swapped pass
cancels them, but both passes must stay inside the string, so at ss three
seeds clipped one pass at +-25 deg and the span read 19.97 deg with seven
skews (monitor bench, ss). With +-22.5 deg added the span reads 22.44 deg.

13.4 String settling at ss
--------------------------

An 8-step code change into the comparator's 10 fF hold capacitor is 2.4
steps off after 1.5 ns and 0.2 step off after 5 ns at ss, so the whole
transient keeps the readout's 5 ns slot; a 2.2 ns slot gave a wrong
decision at +20 deg. A quarter of the string resistance, an slvt tree, a
4-fin tree and 4-fin code inverters did not settle an 8-step change to half
a step within 2 ns.

13.5 Operating point with avg held at ff and -40 C
--------------------------------------------------

A few seeds found no operating point with ``.ic`` on avg (NaN on node en).
The same deck converges with avg held 1 to 5 mV away or with the other
solver, so the bench retries that way, and the held value sets only where
avg starts.

13.6 Time step of the XOR runs
------------------------------

The XOR runs and the whole transient drove the buffers from PULSE sources
with a 4 ps step limit and reltol 1e-4. ngspice makes every PULSE corner a
breakpoint, 16 in each clock period here, and takes a first-order step after
each one. Against runs with a 0.25 ps limit, the XOR mean of the nominal
circuit was off by -0.76 to +0.26 deg at tt, -0.27 to +0.28 deg at ss and
-0.32 to +0.49 deg at ff over skews of -25 to +25 deg, and at tt and +20 deg
the XOR's rising edges came 0.5 ps late. Both decks now draw the same
trapezoid from behavioral sources, which set no breakpoints, with a 1.5 ps
limit and the default reltol. The XOR mean is then within 0.06 deg of the
0.25 ps runs at every corner, for 1.4 times the Newton iterations a run.
The settled averages moved by -0.6 to +1.0 deg and single readings by up to
one code, and the worst errors went from 1.65, 2.30 and 1.31 deg to 1.54,
2.28 and 1.27 deg at tt, ss and ff (monitor bench, schematic).

13.7 Readout wait and string settling
-------------------------------------

The readout raises cmp_clk three reference cycles (7.5 ns) after it sets a
code, not the two that its comment gives, because the code is set on the
edge that clears the timer. The first trial after the swap waits seven
cycles (17.5 ns). The whole transients had waited 5 ns. They now read both
waits from rtl/sar_readout.sv, and a test checks them against an Icarus run
of it.

The string settles more slowly than that. The table below gives the
comparator's hold node after a 16-step code change, the largest inside a
pass, against its value 19.9 ns after the change (DAC and comparator, code
sources behind 1 kohm, clock low, schematic).

================================  ==============  ============  ===========
run                               left at 7.5 ns  to 0.25 step  to 0.1 step
================================  ==============  ============  ===========
tt                                0.29 step       7.9 ns        10.1 ns
ss                                0.77 step       11.1 ns       13.8 ns
ff                                0.07 step       5.3 ns        7.0 ns
ss, -40 C, 0.665 V, RC 1.2        0.73 step       10.9 ns       13.6 ns
ff, 125 C, 0.665 V, RC 0.8        0.09 step       5.6 ns        7.3 ns
ss, 125 C, 0.665 V, RC 0.8        0.13 step       6.3 ns        8.0 ns
ff, -40 C, 0.735 V, RC 1.2        0.53 step       9.9 ns        12.7 ns
================================  ==============  ============  ===========

The passives set it: ff with RC 1.2 settles almost as slowly as ss, and ss
with RC 0.8 almost as fast as ff. The first trial's change from code 0 to
32 is still 2.2 steps off at 7.5 ns at ss (3.2 at ss and -40 C). The split
model takes the string as settled. Where avg lies within the residual of a
trial's tap, the readout decides that bit the other way and the pass ends
up to the residual from its settled code. At ss, -40 C and -20 deg the
whole run read 24 (-19.24 deg) where the split model reads 22 (-20.25 deg),
because the trial at code 12, four steps after code 8, decided high 0.57 mV
below the model's trip (monitor bench at that crossing). The monitor rows
do not include this error. Six cycles settle a 16-step change to 0.1 step
at every corner and crossing, and setting code 32 when the readout starts
lets the first trial settle during the 64-cycle wait. Neither is applied.

13.8 Monitor bench CPU
----------------------

The whole transients take 80 % of the bench. At a 1.5 ps limit a whole run
has 72 000 points over its 108 ns, with about 3.3 Newton iterations a point,
and loading the 237 BSIM-CMG instances is 87 % of an iteration (rusage of a
15 ns piece at tt). The attempts below were timed on that 15 ns piece of the
+20 deg run at tt, whose old setting (PULSE, 4 ps, reltol 1e-4) took 24 571
iterations. The XOR means are against 0.25 ps runs of the XOR deck at tt, ss
and ff.

======================================  ==============  ======================================
setting                                 iterations      accuracy
======================================  ==============  ======================================
reltol 1e-3                             20 333          avg within 0.03 deg of the old setting
reltol 1e-3, 10 ps limit                17 935          avg 0.8 deg from the old setting
minbreak 20 ps                          stopped         time step too small
behavioral clocks, 4 ps, reltol 1e-3    16 076          XOR mean up to 0.41 deg off
behavioral clocks, 2 ps, reltol 1e-3    27 185          XOR mean up to 0.22 deg off (ff)
behavioral clocks, 1.5 ps, reltol 1e-3  33 563          XOR mean within 0.06 deg (kept)
gear, behavioral clocks, 2 or 3 ps      XOR deck only   XOR mean 0.1 to 0.4 deg off
chgtol 1e-17, 10 ps limit               XOR deck, 1.3x  XOR mean up to 0.09 deg off
======================================  ==============  ======================================
 
A .nodeset from the XOR deck's operati ng point without mismatch cuts each
XOR run's op from about 280 Newton iterations to 5 with the same results,
and the circuit without mismatch now runs only at the whole runs' skews.
When a whole run decides a trial unlike the split model, its repeat keeps
the chain's own decision for every code the chain has already decided, and
predicts the others at the level nearest the split average that fits the
kept decisions. The string's residual comes back in the swapped pass, so
the old repeat found the same miss again there: at ss, -40 C and -20 deg it
took three whole runs and 3178 CPU-seconds for the bench, the new one two
and 1978 (same figures). The bench took 1777, 1642 and 1648 CPU-seconds at
tt, ss and ff (monitor bench runs outside CI) against 952, 851 and 1237 in
the clean-clone CI run of commit 36c887f. The split parts took 288, 281 and
340 s of it and the two whole runs, at the readout's 7.5 ns wait and 1.5 ps
steps, 1307 to 1489 s.

13.9 Range at ss with RC 0.8
----------------------------

At ss, 125 C and RC 0.8 the monitor range read 19.99 deg against 20 deg
(monitor bench at the crossing). Seed 14 read -25.31 deg at -22.5 deg
(error -2.81 deg), one code lower than at ss, so the negative side stopped
at -20 deg, whose direct skews read down to 19.99 deg. The XOR mean of the
nominal circuit is 1.4 to 1.7 mV lower there than at ss because the XOR
driver droops more under the 40 kohm resistor (-0.31 deg of offset against
+0.11 deg with RC 1.2, XOR runs at ss with rscale and cscale set apart),
and seed 14 already reads -1.8 deg at ss from the 4 % gain of note 13.1 and
its own offset. A 10:14-fin driver cut the difference between RC 0.8 and
RC 1.2 only from 0.42 to 0.30 deg and moved the offset to +1.09 and
+1.39 deg (gain 1.067 and 1.073). 100 kohm with 0.15 pF halved it (offset
+0.28 and +0.51 deg, gain 1.033) but moves the zero-skew offset of note
13.2 at every corner. Neither is applied.

13.10 Whole runs and split parts
--------------------------------

The split parts judge both monitor rows at every corner, and the whole
transient checks the split model against the chain. The bench makes one
whole run in sign-off, at ss and -20 deg. ss has the least margin on both
rows and the slowest string (13.7), and -20 deg is the skew at which the
split model missed a decision at the ss, -40 C crossing. make bist makes
the other whole runs (+20 deg at ss, both skews at tt and ff). The trip
search now starts from a 32 mV bracket each side, which holds the largest
trip (23 mV), and runs a bracket's end only when no decision inside it
flipped. It halves to the same 0.5 mV grid, so every trip point is
unchanged, and a corner takes 320 to 340 comparator runs instead of 444 to
474. The XOR runs average one period after the settling period instead of
two. The two periods' means differed by at most 0.017 deg over 16 seeds and
five skews at ss. The worst error moved from 1.536 to 1.543 deg at tt and
not at ss. The bench then took 220, 827 and 249 CPU-seconds at tt, ss and
ff (1295 in all, against 5078), with errors of 1.543, 2.280 and 1.269 deg,
spans of 24.99, 22.50 and 24.99 deg and the whole run within 0.051 deg of
the split reading at ss. The whole runs of make bist agreed within 0.028,
0.007 and 0.025 deg at tt, ss and ff, and the self-test reading at ss gave
COUNT 64 and MON 63 (+0.51 deg) (monitor bench and make bist, schematic,
runs of the working tree of 21 Dec).

13.11 Readout wait and the string residual
------------------------------------------

The readout now raises cmp_clk six reference cycles (15 ns) after each code
change, the fewest that settle every 16-step change of 13.7 to 0.1 step,
and the first trial after the swap waits ten cycles (25 ns). It sets code
32, the first trial, when it starts, so that the 32-step change from code 0
settles during the 64-cycle XOR wait. A conversion takes 188 reference
cycles (470 ns) from the edge that takes go to the edge that holds the
result, against 152 (380 ns) before (Icarus run of the readout alone). The
cocotb case sar_settling_wait fails when cmp_clk rises less than six cycles
after a change of code or swap. With the old readout it read three cycles
and failed.

The bench reads the string's residual on the comparator's hold node just
before each clock, against the settled taps, in one transient of the string
and comparator without mismatch (monitor_settle.sp) on the whole run's
control waveforms. Its first pass steps the code as a readout at -20 deg
and its second as one at +20 deg, so the code moves 16 steps down and 16
up. Each trial whose flip point lies within the largest residual of avg is
then decided both ways in the split model, and each seed and skew counts its
worst reading in both monitor rows. The table below gives the residuals and
the rows (monitor bench runs at tt, ss and ff, schematic, working tree of
21 Dec).

=====  =================  ===========  ==========  ============  ==============
run    16 steps down, up  after swap   error_deg   skew_span     CPU-seconds
=====  =================  ===========  ==========  ============  ==============
tt     0.012, 0.012 step  0.001 step   1.543 deg   24.99 deg     153
ss     0.058, 0.084 step  0.009 step   2.280 deg   22.50 deg     806
ff     0.002, 0.000 step  0.001 step   1.269 deg   24.99 deg     175
=====  =================  ===========  ==========  ============  ==============

The worst errors and spans equal those of 13.10. Some seeds and skews read
two ways, but none beyond its corner's worst case. The tt run read the
residual with gear at a 20 ps limit and the ff and ss runs with trap, which
reads the same hold nodes within 0.001 step at tt. The three runs took 1134
CPU-seconds on a machine shared with other runs, against 1214 for the
bench in the clean-clone CI run of commit ed33c9a.

The whole transient at ss now runs on the split run's worst seed and skew,
seed 14 at -20 deg, with that seed's mismatch draws in every cell as the
split parts apply them, and reads the real waits. The string holds code 32
from the operating point, so the first clock comes 2 ns after the start
rather than 70 cycles later. The run took every decision as the split
model predicts and read -22.275 deg, the split reading (error -2.280 deg),
with avg at the decisions 0.105 deg below the split average. It took 679 of
the bench's 806 CPU-seconds. An earlier run with the first clock 15.5 ns
after the start read the same decisions and took 830 CPU-seconds for the
whole run. make bist makes the runs without mismatch at +-20 deg at every
corner, and they have not been run since. The 2 ps step limit of 13.8 was
not taken, because it moves the XOR mean by up to 0.22 deg.

The residual is read without mismatch and at the bench's corner only. The
identical draws of the four output buffers (design review M4) are unchanged.

13.12 Settle deck time step at ff, -40 C
-----------------------------------------

At ff, -40 C, 0.735 V and RC 1.2 (``make crossings`` on commit 55908ab) the
settle deck stopped at 64.4 ns with too small a time step on avg, so the
monitor bench printed nothing at that crossing. The deck now runs with a
10 ps step limit in place of 20 ps. The same crossing then ran to its end
(``make crossings`` on commit ea3b57d) and read a residual of 0.053 step,
an error of 1.269 deg and a span of 24.99 deg in 334.5 CPU-seconds.

14. Quadrature bench
====================

The quadrature bench (``make quadrature``, benches/quadrature.py with the
deck benches/quadrature.sp) runs the ring, bias, crossing stages and output
buffers with refbuf and the pulse generator, at N = 12, over 16 seeds of
delvtrand drawn from a Gaussian of 12 mV / sqrt(nfin) on every device of
those instances. Each seed is parked by free runs and a secant on vctrl,
then injected for 12 reference edges and read over the last two reference
periods. Every tap drives the divider clock buffer as in the chip (15.1),
and the divider's clock input behind tap0's buffer is a 1 fF capacitor
rather than the divider itself, which cost 45 % more CPU.

14.1 Crossing-stage mismatch sets the quadrature error
-------------------------------------------------------

At ss the worst seed (seed11) read 4.40 deg against 4 deg, with 2.96 deg
at tt (quadrature bench, schematic). Split by block, that seed gives 4.27
deg with mismatch on the crossing stages alone, 0.58 deg on the output
buffers alone and 0.30 deg on the ring and bias alone. The error sits in
the falling edges (rise +0.61 deg, fall +8.20 deg), so Q and Qb run at 52.0
and 52.3 % duty. The largest shifts of that seed are on the small devices
at the crossing stage's slow mirror node (4-fin mirror +12.4 mV, 1-fin first
inverter PMOS +18.9 mV). R5 budgeted only the 16-fin input pair. The cell
was resized from each device's share of the error (14.8).

14.2 Ring frequency spread from bias mismatch
---------------------------------------------

With 12 mV / sqrt(nfin) on every device, the free ring at the corner's band
and locked control voltage spread 11.2 % rms over the 16 seeds at tt (-18.0
to +18.5 %), and vtop moved by -38 to +39 mV with it, against the 1.1 % that
R6 assumed. One seed ran at 5.43 GHz and 150 mV of vctrl brought it only to
5.22 GHz. The ring current is mirrored through 1 and 2-fin bias devices,
which is the likely cause (not checked device by device). The bench moves
such a seed to the band that the start-up search would choose for it, as
the chip would.

14.3 Park secant across the steered pair's bend
-----------------------------------------------

A two-point secant on vctrl missed by about 0.19 % at 0.455 V (tt, seed11,
residual correction 6.74 deg). A third free run at the secant's answer,
wherever it lands more than 3 mV from the second point, brought it to 0.21
deg.

14.4 Operating point time and the replica supply
------------------------------------------------

gmin stepping took about 1200 Newton iterations a run, a third of a park
run; a .nodeset from one nominal operating point cuts it to a few with
identical results (seed00, tt). Each seed's first run starts vrep from the
seed's held vtop plus the nominal rise on release, because 8.4 mV of error
there moved the measured free frequency by 0.1 % (note 8.6).

14.5 Time step stop at ff
-------------------------

At ff and -40 C the sixth seed's first free run stopped at 2.567 ns with a
time step too small on ref_in, so ff has figures for seeds 0 to 4 only
(errors -0.75 to 1.00 deg, duty 50.09 to 51.76 %). The cause and fix are
in 14.9.

14.6 CPU
--------

Each injected run costs 56 to 58 CPU-seconds and the band search 82 to 124,
25 and 26 CPU-minutes a corner at tt and ss on a loaded machine, twice the
12 minutes aimed at. An 8 ps step saved 15 % and moved results by up to 1.5
deg, and reltol and vntol did not reduce the Newton iterations. The bench
runs in the CI run all the same, because the quadrature rows have no other
bench (14.11).

14.7 Ring-latch fault
---------------------

The planted fault tests/faults/ring_latch.patch makes the ring's
cross-coupled latch devices as strong as its main inverters (20 to 48
fins). The ring bench first stopped on the patched ring at ss and 125 C.
Its calibration run of band 0 at the low end of vctrl ran at 3.37 GHz in a
window sized for 3.5 GHz and held one cycle where 1.5 are needed. The
slowest band, at 0.83 GHz, still fitted its 0.9 GHz window.

The ring bench now reruns any run whose window holds too few cycles, at
most twice, over a window of 1.25 times the larger of the period seen and
the old window (twice the old window where fewer than two half periods
were seen). A ring that has not crossed for a whole period before the run
ends, or that still shows too few cycles after the second rerun, stops the
bench. The clean ring reruns nothing.

The following table lists the patched ring's figures on the ring bench
(schematic, one run a corner and temperature, no run stopped).

=========  =========  =========  ===========  ===========================
Corner     fmin GHz   fmax GHz   overlap %    Row failed
=========  =========  =========  ===========  ===========================
tt, -40    1.467      5.888      75.7         none
tt, 125    1.299      4.785      68.2         band_high
ss, -40    0.933      4.604      68.8         band_high
ss, 125    0.839      3.788      58.8         band_high (after one rerun)
ff, -40    2.302      7.270      81.9         none
ff, 125    2.002      5.856      76.6         none
=========  =========  =========  ===========  ===========================

14.8 Crossing-stage sizes from each device's share of the error
----------------------------------------------------------------

One threshold shift at a time (10 mV on one device of each crossing stage,
free ring at the corner's band and locked vctrl, schematic) gave each
device's pull on the rising and falling output edges. Scaled by its sigma of
12 mV / sqrt(nfin), the old cell's I to Q sigma at ss was 1.36 deg from the
crossing stages alone. Per stage, the first inverter's NMOS and PMOS gave
0.55 and 0.49 deg, the 2-fin tail 0.48 deg and the second inverter 0.25
and 0.21 deg. The mirror pair moves the two edges in opposite directions,
so it sets most of the duty spread and little of the error, which is the
mean of the rising and falling lags. The same sensitivities, applied to the
16 seeds, predicted seed11 at 3.62 deg against the 4.27 deg that the bench
measured with mismatch on the crossing stages alone.

The bench draws sigma per fin whatever the length, so a longer device of the
same current only raises its gm/I. A 4-fin tail at 115 nm gave the same
0.5 deg as the 2-fin tail at 42 nm. Only more current in more fins cut the
tail's share, and that speeds the whole stage. The new cell therefore has a
6-fin tail (about 75 uA at the crossing at tt, 30 uA before), a 12-fin mirror
and a 7:17 first inverter, and buys the delay back with a second inverter of
10 fins at 84 nm and 9 fins at 105 nm, whose long gates load mid. Its I to Q
sigma at ss is 0.63 deg. At tt its delay moved by +0.23 ps (rising) and
+0.57 ps (falling) and its output edges by +0.02 ps and -0.66 ps; at ss
and ff the delay moved by -1.9 to +2.3 ps. The replica tap, driven by the
slower rep/repb edges, got later by 2.5, 2.1 and 2.3 ps at tt, ss and ff
against the ring taps' +0.5, -1.9 and +1.6 ps (rising edges, quadrature
deck with the divider clock buffer on every tap). The gap grows with tail
current: a 4-fin tail with an 8-fin mirror gave half the shift, at a
predicted 2.9 deg at ss.
The input pair is unchanged, and the free ring's period at tt moved by
+0.1 %.

14.9 Dummy buffer output at ff
------------------------------

At ff and -40 C seed05's first free run stopped at 2.567 ns with a time step
too small on ref_in. The solution had gone to NaN, and ref_in is only the
first node of the deck that no source sets (ngspice's debug output names it
for every NaN). Runs that changed the loads of ref_tap or ref_dum alone
(1.6 fF for 1.5 fF on ref_tap, 2 fF or 25 fF on ref_dum, or no dummy buffer)
went through, while 0.1 fF more on ck_i or ck_qb stopped at the same time
point. ref_dum, the output of the replica's dummy buffer, carries only its
own wire and the stage's own drains, behind a 55-fin output stage, so its time
constant is far under the 6 ps step. Trap rang on it, 12 to 19 mV past the
rails. Over 48 free runs (16 seeds at 5, 6 and 7 ps) the bare ref_dum
stopped once and one loaded with 25 fF never. The chip now loads ref_dum
with 25 fF, as the I buffer is loaded, so that both buffers load their taps
alike (spice/jacamar.sp), and the bench deck does the same.

With the new crossing stage, two ff runs then stopped in their operating
point (NaN through gmin and source stepping): seed05's injected run, from
the .nodeset of the nominal op taken with injection off, and seed13's first
run in band 43, from the op of band 30. The bench now takes the nominal op
with injection off and on and gives each run the one of its state, and a run
whose op fails starts again from the default op.

14.10 Park in a band the search chose badly
-------------------------------------------

With the new crossing stage seed13 at ss went to band 4, where its ring ran
3.3 % fast at the first control voltage. The tuning curve flattens below
about 0.24 V, the secant parked it at 0.204 V, and the injected run still
corrected 9.0 deg an edge, over the 6 deg that marks a parked seed. The
search scales the nominal curve by the seed's ratio from the corner band,
which missed this seed's band by about 3 %. A secant that lands more than
3 mV from its last run now gets a further run, twice at most, and a band
whose secant leaves the pump's range gives way to its neighbour on the side
of the miss.

14.11 CPU
---------

Every run spends about 95 % of its time in the BSIM-CMG evaluation: 243
devices at about 4 Newton iterations a time point, whatever reltol, vntol,
abstol, chgtol, bypass, KLU or the integration method (park run, ss). An
injected run is 12 reference periods at the 6 ps step and costs 50 to 60
CPU-seconds on this machine, so the 16 seeds and the two split runs take
15 to 18 CPU-minutes before any park. A 12 ps step for the first nine
periods and a restart at 6 ps from the node voltages saved 26 % of a run
and moved seed11's error at ss by -0.14 to +0.05 deg, because the ring's
phase had not settled again within the remaining periods. Saving only the
written vectors cut memory from 41 to 16 MB and CPU by about 2 %.

14.12 CPU in sign-off, first attempt
------------------------------------

In the clean-clone CI run of commit 631cdbc the bench took 2045, 1708 and
3773 CPU-seconds at tt, ss and ff. At ff a run took twice its tt CPU on
about the same time points, at 8.4 Newton iterations a point against 5.0.
The dummy divider buffers on taps 2, 4 and 6 had bare outputs, which rang
under trap from step to step, 66 mV past the rails. With the divider's 1 fF
on each, a 10 ns part of seed00's injected run took 4.9 iterations a point
at ff instead of 8.2, and 4.4 at tt instead of 5.1. The injected run is 5
reference edges instead of 12. Against 12, the I to Q error moved by 0.02
to 0.18 deg, and the residual correction stayed under 2.7 deg. The two
split runs, which no row reads, moved to make quadrature-split; at ss
seed11 read +0.30 deg with mismatch on the ring alone and +2.22 deg on the
buffers alone, against +2.12 deg with both. Later runs of a seed in one
band start where its last run succeeded, the nominal start points come
from the first time point of a short run with vrep held, and a mismatched
seed's band comes from the sequencer's binary search. The bench then took
1148, 915 and 1590 CPU-seconds (3653 in all), with errors of 1.515, 2.120
and 1.248 deg and duty from 50.09 to 52.50 % (quadrature bench, schematic,
runs of the working tree of 21 Dec). Park runs took 45 % of it.

14.13 CPU in sign-off, second attempt
-------------------------------------

Park runs were 45 % of the bench's CPU, at 3.3 to 3.75 runs a seed.
Injecting seeds 0, 5 and 11 at ff with vctrl moved by 0.05 % in frequency
either way moved the residual correction by 1.0 to 1.6 deg, the I to Q
error by up to 0.23 deg with no steady direction, and duty by under 0.1 %,
so a park needs to be within about 0.03 %. The park window is now half a
reference period, which moved the parked frequency by -0.019 to +0.019 %. A
further park run follows only while the last run missed N x fref by more
than 0.25 %, in place of 3 mV, which was 0.29 % at ff and 0.16 % at ss.
Twelve secants from within 0.25 % missed by 0.042 % at most, and fifteen
from 0.27 to 0.88 % missed by up to 0.17 %. A seed more than 12 % off at the
corner's band goes straight to the band the search chooses. Ring edges
before the first reference edge vary by up to 14 ps between runs, so the
injected run takes the nearer park run's edges instead of extrapolating
them, which at ff read 5.65 deg of correction for seed13 against 2.53. The
bench then took 922, 857 and 1306 CPU-seconds at tt, ss and ff (3085 in
all), with 49 to 54 park runs a corner, errors of 1.512, 2.124 and
1.152 deg, duty from 50.08 to 52.50 % and a correction of at most 3.70 deg
(quadrature bench, schematic, runs of the working tree of 21 Dec with the
2 fF replica load). Four injected edges instead of five moved the error by
0.034 deg or less but the correction by up to 1.4 deg, and were not taken.

14.14 Operating point of a far band at ff
-----------------------------------------

In the clean-clone CI run of commit 31b074a the bench stopped at ff on
seed13's first park run in band 43: its op failed from all three starts
(the nominal nodes, the default op, vtop held beside vrep), with "timestep
too small" on ref_in. The same deck had passed from the nominal nodes in the
CI run of commit 589b1b6, where the locked control voltage read 0.365733 V
instead of 0.365678 V (the secant of 7.3), and it failed again at the old
voltage from the held start, so the op of that seed and band is marginal
rather than moved. Shunting every node by 10 Gohm or 1 Gohm to ground let it
pass from the held start. A fourth start now adds a 10 Gohm shunt, 70 pA at
0.7 V against the ring's 0.6 mA, and the seed's later runs in that band keep
it. seed13 then read +0.37 deg against +0.24 deg in the earlier CI run, at a
park point 1 mV lower (quadrature bench at ff, seed13 alone, schematic).

14.15 Seeds after the bias change
---------------------------------

Each seed draws one threshold shift for every device of the ring, bias,
crossing stages and buffers, in their order in the netlist
(``quadrature.draw_shifts``). The bias block lost three devices with the
pump's vbp input (1.9), so the ring keeps its draws and every draw from the
first removed device on moved, which makes each seed a new die on the
crossing stages and buffers. In the clean-clone CI run of commit e5af80e the quadrature error reads
1.75, 2.45 and 1.30 deg at tt, ss and ff (worst seed09 at ss) against 1.51,
2.13 and 1.18 deg in that of ed33c9a, and duty stays within 50.1 to 52.6 %.

14.16 Held start on the odd-phase taps
--------------------------------------

With the outputs on the odd phases every seed's draws from xtap1 on moved,
and seed13's held run at tt failed its operating point from all four
starts (clean-clone CI run of commit 3a156b4). The nominal cells with the
same values failed as well, and both passed with vrep and vtop started
within 15 mV of the held ring's vtop (0.482 V) instead of the running
ring's 0.505 V (decks run by hand from that run's folder). A held run that
fails every start now runs again with vrep started lower by the nominal
ring's rise on release, the held ring's own level; seed13 then read
-0.018 deg in band 17 (quadrature bench at tt, seed13 alone, 205
CPU-seconds, working tree of 22 Dec). The bench prints how many held runs
needed that start.

In the next CI run (commit 74fc602) seed09 at tt parked in band 11 at
0.2000 V, the end of the pump's range, with its last run still 0.40 %
fast, because the tuning curve flattens there, and its injected run left
9.2 deg of correction an edge against the bench's 6 deg. A park that
settles within 20 mV of either end while its last run misses by more than
0.25 % now counts as out of range and moves to the neighbouring band, as
the start-up search would; seed09 then parked in band 13 at 0.362 V and
read -0.63 deg with 1.77 deg of correction (quadrature bench at tt, seed09
alone, 137 CPU-seconds, working tree of 22 Dec).

14.17 Parks on the flat end of a band
-------------------------------------

After the generator of 3.14 and the bias unit of 5.13 the quadrature bench
at ff stopped twice (signoff sim of the quadrature bench on commit
1b84420, and again with the retry below). First seed13's park in band 38
took an operating point that only ngspice's transient op found, after
gmin and source stepping failed, and its transient stopped at the first
reference edge on a time step too small. A run that fails that way now
takes the next start, as a failed operating point does. Then seeds 03 and
05, 6 % fast, parked in band 29 near vctrl 0.25 V, where the band's curve
flattens: seed05's runs read +1.62, +0.81 and +0.40 % and seed03's +1.33,
+0.64 and +0.19 %, each secant landing short, and the injected runs
corrected 10.3 and 6.7 deg an edge, over the 6 deg that marks a parked
seed. The park check was 0.25 %, which at N = 12 is about 10.8 deg an edge,
so a park could pass it and fail that limit. It is now 0.1 %, with up to
four reruns in a band. seed03 then parks at 0.2438 V correcting 2.3 deg
and seed05 moves to band 33 at 0.3672 V correcting 2.4 deg (quadrature
bench at ff on those seeds alone, runs of 22 Dec, seed05's with four
reruns at the 0.25 % check and seed03's at the 0.1 % check, schematic).

15. Quadrature in the whole chip
================================

15.1 Divider clock load on tap0
-------------------------------

The loop bench now reads the I to Q error of the nominal chip over its last
two reference periods. The first runs gave 12.4 deg at ss and 2.2 deg at ff
(loop runs on the netlists of this section's start, schematic), where the
quadrature bench's seeds centre on zero. Whole-chip runs of 12 ns without
injection showed the ring's phases 90 deg apart within 0.02 deg and tap0
leading tap2 by 8.5 deg at ss, 3.9 deg at tt and 1.3 deg at ff, while tap4
to tap6 stayed within 0.05 deg. The divider's clock input on tap0 loads it
like 0.5 fF at ss, 0.7 fF at tt and 1.0 fF at ff, against the 1.5 fF
capacitors that stood for it on taps 2, 4 and 6. With 0.5 fF dummies the
error was -0.2, -1.3 and -2.0 deg at ss, tt and ff, so no capacitor matches
it over the corners. The divider now takes its clock through a two-stage
buffer (spice/divbuf.sp), and taps 2, 4 and 6 and the replica tap drive the
same buffer, so every tap sees one small gate. The PFD's reference passes
the same buffer, which keeps the delay from the replica tap to the PFD
equal to the one from tap0. The same 12 ns runs then gave I to Q errors of
0.02, 0.08 and 0.06 deg at ss, tt and ff.

15.2 One mismatch seed in the whole loop
----------------------------------------

``make quadrature-loop CORNER=tt SEED=0`` runs the whole loop bench on a copy
of the project whose ring, bias, crossing stages and output buffers carry
seed00's threshold shifts, each instance its own, as the quadrature bench
draws them. The loop chose band 10 and locked (drift 1.83 deg, spur
-35.8 dBc, static phase -17.7 deg), and its I to Q error over the last two
reference periods was +1.99 deg on the rising edges. The quadrature bench
parked the same seed in band 11 and read +2.11 deg on the rising edges
(schematic, both on the netlists of commit 34df9be). The loop run stopped
after its lock figures, at the model's step comparison, because the copy
lacked the model package; the script now copies it.

16. Control logic layout
========================

16.1 Flow set-up
----------------

``flow/run.sh`` takes the logic of ``rtl/`` through the kit's stock
OpenROAD flow for asap7, from Yosys with read_slang to the final GDS, and
leaves out make lvs, which fails as installed. Synthesis maps at the slow
corner, and the repair steps and reports see the slow and fast libraries.
The SDC constrains ref_clk at 2.5 ns and div_clk at 1 ns as asynchronous
groups, derates early paths by 0.95 and late paths by 1.05, and sets no
timing into the first stage of each synchroniser. The flow's final report
gives only the worst slack over both corners, so the script opens the
final database once more and reports setup and hold at each corner. The
flow bench reads that report, the detailed router's log and DRC report, and
the SDC that the flow wrote.

The first run (flow bench, working tree of 22 Dec, 40 % core utilisation,
placement density 0.60) placed 1899 cells on a 24 um square and read a
setup slack of 443.19 ps at the slow corner and a hold slack of 24.22 ps at
the fast corner, with 0 router violations after the third of four
iterations. It took 14 minutes of wall time and 1189 CPU-seconds on two
threads, most of it in the detailed router's first pass. Every stage log
warns (STA-1111) that ten XOR, XNOR and half-adder arcs of the fast
library are missing from the slow one. The two Liberty files are of
different releases of the kit, so those arcs are timed at the slow corner
alone. This was read in the logs and left as it is.

16.2 Density of the planted route fault
---------------------------------------

The planted fault raises the placement density until the detailed router
leaves violations. Density alone did not do it. At 40 % utilisation and
density 0.95 the router ended clean (0 violations, 999 s of wall time),
and at 70 % and 0.95 as well. At 85 % and 0.98 global placement stopped,
because the cells and tap cells filled 101 % of the core. At 80 % and 0.99
the router left one M3 spacing violation against VDD, and at 80 % and 1.00
none. At 82 % and 0.99 it left two, an M3 spacing against VDD and an M1
spacing between a counter register and its clock net (803 s of wall
time), and the patch uses that setting. Its margin is small, because the
router clears almost every violation it meets at this block's size, but
the router's result did not change between runs of the same inputs (the
nominal flow read the same slacks and count in two runs). All five runs
are flow bench runs on the working tree of 22 Dec.

16.3 Router threads
-------------------

signoff starts the planted faults after the specification rows, so the
route fault's flow run adds its whole wall time to CI's. On four threads
instead of two the detailed router met the same violation count at every
iteration, 388, 13, 16 and 0 on the nominal flow and 513, 54, 37, 2 and 2
under the fault, and the nominal flow read the same slack at every corner
and group. The nominal flow took 7.2 minutes of wall time and 870
CPU-seconds, the fault's 9.5 minutes and 1090 CPU-seconds, against about
14 minutes for the fault on two threads in the CI run of 3cd548b (flow runs
of ``flow/run.sh`` on copies of the working tree of 22 Dec, with two to five
other simulations on the machine). The flow now runs on four threads.
