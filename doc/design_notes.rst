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

1.2 PMOS headroom at ss
-----------------------

At ss and 125 C the PMOS cascode leaves saturation near out = 0.465 V, and the
22 uA setting then reads -5.5 % mismatch against the 5 % budget. Halving the
cascode density, a smaller PMOS drop and 20-fin switches took the miss from
-10 % to -5.5 %. It is still open; a regulated cascode is the next step.

1.3 Charge from the reset pulse
-------------------------------

A 20 ps reset pulse with both switches on leaves a net charge equal to -5.8 ps
of 22 uA at tt (-0.6 to -12.3 ps over corners and output voltage), against a
1 ps budget. The cause is gate feedthrough at the switch edges (+29 uA at turn
on, -39 uA at turn off), which does not cancel between the PMOS and NMOS
switches. It is still open. Half-size compensation devices, smaller switches
or retimed complements are the candidates.

1.4 Preset buffer leakage
-------------------------

A tap string of 3 uA has 75 kohm of source resistance and cannot settle C1
quickly, so the preset is driven by a follower that is on only in preset.
With preset low its output floated to 0.64 V and the open output switches
leaked 70 nA into vctrl at ss and 125 C (7 to 11 mV in 100 ns at 0.2 V). LVT
output switches and a small gate that parks the idle output on the tap took
the drift to 0.06 mV.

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
