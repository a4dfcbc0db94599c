.. ----------------------------------------------------------------------------
.. design_notes.rst   Design failures met while building the macro
.. ----------------------------------------------------------------------------

==============================
trickle-refclock design notes
==============================

1 Reference core
================

Each failure below was met in a schematic simulation of the reference core
(startup, tempco and line benches at the typical corner unless stated) and is
followed by its cause and fix.

1.1 Core current crept behind vref
----------------------------------

With vref and the gate of the triode resistor MR taken from one stack node, the
core current crept for about 100 us while the 0.5 pF load on vref charged. The
vref diode now has its own follower and sink, and MR's gate comes from a
separate stack diode (vg).

1.2 Loop overshoot from large sinks
-----------------------------------

Large sink devices on the loop node nb slowed the loop and made it overshoot.
The sinks were cut to W/L 1/9.4.

1.3 Kick missed on a 1 us ramp
------------------------------

On a 1 us VDDH ramp the mirror gate pg lagged VDDH, the mirrors charged the
sense node and the kick never fired. A capacitor from pg to VDDH, a larger
sense capacitor and a smaller kick-inverter PMOS fixed it.

1.4 core_ok early on a 1 ms ramp
--------------------------------

On a 1 ms ramp the kick fired near 1.1 V and ended while the core was still at
sub-nanoampere current, so core_ok rose at 75 % of the final current. The timer
is now longer and its threshold scales with VDDH.

1.5 Kick latched by the replica
-------------------------------

Holding the kick on while the headroom replica lacked headroom latched: the
kick's extra current starved the replica, which kept the kick on, and the core
overshot 1.5 to 2 times. That hold was removed.

1.6 core_ok glitch on a fast ramp
---------------------------------

core_ok glitched high early in the 1 us ramp. The pull-up of its NOR gate was
weakened and the inverter ahead of it made stronger.

1.7 Time step too small in en_ctrl
----------------------------------

Gear integration stopped with a time step too small, reported on node en. The
cause was a 400 um long flag PMOS and the high-impedance node between it and
its switch. The flag PMOS is now 100 um long with 37 fF of cap_cmim on the flag
node, and the enable switch moved to the NMOS side.

1.8 Replica never tripped
-------------------------

At a quarter of I_P a single replica diode never rose above 1.0 V, so core_ok
could not assert. The replica is now two stacked 0.5/20 diodes.

1.9 Line sensitivity from DIBL
------------------------------

Short ladder followers (10/2) gave 0.71 %/V from drain-induced barrier
lowering. They are now 14/2.8 (0.46 %/V at tt). A 20/4 follower gave 0.33 %/V
but pushed core_ok at the slow corner to 120 us.

1.10 Failed measures hid the fault
----------------------------------

In the start-up bench a measure that failed voided the run, so the planted
start-up fault showed as a missing figure instead of startup_ok = 0. Every
waveform is now forced across its threshold at the end of the run, and values
from earlier edges are carried in control variables.

2 Oscillator and level shifters
===============================

2.1 Squarer loaded the ring
---------------------------

The first squarer was an unstarved six-transistor Schmitt trigger. It put about
12 fF on ring node n2, drew 40 to 50 nA with spikes of 0.1 to 0.3 mA, and clk_l
dipped back through the threshold at the flop input. It was replaced by a
starved Schmitt trigger with minimum-size inputs, followed by a minimum
inverter and a buffer.

2.2 Ring nodes floated while held
---------------------------------

With I_S at zero the held ring nodes floated, and the DC operating point
failed at VDDL 1.32 V. Small switches now bypass every starving device while
run_l is low.

2.3 No operating point at 3.3 V and 70 C
----------------------------------------

At 3.3 V and 70 C no DC operating point was found with the sequencer in
place. The vco bench ramps both rails from zero in 1 us instead.

2.4 Frequency follows VDDL
--------------------------

The ring's swing still follows VDDL. At the typical corner the ring runs at
92.5 kHz with VDDL at 1.08 V and 71.5 kHz at 1.32 V, about -107 %/V against
the nominal 81.5 kHz. Both crossings of the wake-up budget stay inside their
budgets (107.9 kHz at ff, 70 C, VDDL 1.08 V and 61.4 kHz at ss, 0 C, VDDL
1.32 V, from ``scripts/review_run.sh benches/vco.sp``), so the first cut keeps
the plain ring. A local ring rail from an hv follower set by the core was not
tried yet.

2.5 Centring after the mirror change
------------------------------------

The PMOS bias mirror was changed to 5/20 at a quarter of I_S for matching,
which raised the typical frequency to 90 kHz. The stage capacitors were
raised from 3.0 to 3.2 um square.

3 Sequencer
===========

3.1 Latch reset lost by read_slang
----------------------------------

read_slang folded the asynchronous clear of the clock-gate latch into the data
and enable of a plain latch (sg13g2_dlhq_1), which cannot be reset while the
clock is high. The sequencer is read with ``read_verilog -sv``, so the latch
maps to sg13g2_dllrq_1 with its reset pin.

3.2 Leakage at the fast corner
------------------------------

The synthesised sequencer (20 cells) draws 3.7 nA idle at the typical corner
but about 119 nA from VDDL at ff, 1.32 V, 70 C, mostly in the six flops and
the latch. This lands on the logic-rail leakage in power-down, which is
reported and not bound.

4 Simulation
============

4.1 Time step too small at clock edges
--------------------------------------

With gear integration and reltol=1e-4 alone, every run that contained the kit's
standard cells stopped with a time step too small at the first clock or reset
edge, reported on whatever node was switching (en_ctrl, ls_down and the kit
cells). The default charge, current and voltage tolerances (10 fC, 1 pA,
1 uV) are coarse against nanoampere currents. The configuration now sets
abstol=1e-15, chgtol=1e-18 and vntol=1e-9, and a typical-corner wakeup run
takes about 7 minutes.

4.2 Kit standard cells in the benches
-------------------------------------

signoff supplied only the cells named in a deck, not the kit cells inside the
synthesised sequencer netlist, so every deck with the sequencer stopped on an
unknown subcircuit. The configuration now includes the kit's
sg13g2_stdcell.spice through its ``[spice] include`` list.

4.3 Start-up bench stalled at the fast corner
---------------------------------------------

With the tight tolerances of 4.1 the startup bench ran for more than 30
minutes at ff, 3.3 V, 70 C without finishing the 1 ms ramp, while tt and slow
took 20 s. That deck contains no standard cells, so it sets the usual
tolerances (abstol=1e-12, chgtol=1e-14, vntol=1e-6) itself, and the fast run
then takes 10 s. The review run with VDDL held at 0 V crawled the same way
(no result after 45 minutes) and sets the same tolerances, since nothing on
the logic rail switches there.

4.4 Slips in the measurements
-----------------------------

Four measurement slips were met in the whole-macro decks. Each was caught
because the run stopped or printed a false failure, and none had passed a
row.

* The powerdown deck wrote a comparison inside an ``if`` condition. ngspice
  joins the words of a condition, so ``time gt 150e-6`` became a vector name
  and the run stopped. Comparisons are now computed with ``let`` first.
* The en-falling review run read, after ``reset``, a vector of the first
  transient, which belongs to the previous plot and is gone. The value is now
  carried in a control variable.
* The en-falling review run checked that ready stayed low in a window that
  ended exactly at ready's second crossing, where ready is at half the rail
  by definition, so it reported a false failure. The late-VDDL run had the
  same window and was stopped before its result was read. Both windows now
  end 1 us earlier.
* The review decks included a file that itself used ``$ROOT``, which is
  replaced only in the deck's own lines, so ngspice looked for an environment
  variable. The shared load file now holds no include, and
  ``scripts/review_run.sh`` also exports ``ROOT``.

4.5 Sequencer netlist named under the wrong key
-----------------------------------------------

The sequencer's synthesised netlist was first given to signoff under the
``netlist`` key of its cell entry, which does not replace the schematic path,
so a run stopped with no file at ``build/netlist/sequencer.spice``. It is now
given under ``schematic``.

5 Open points
=============

The line bench reports that its operating point converged only through
ngspice's transient fallback. Its figures agree across the corners (0.44 to
0.49 %/V), but the operating point of that deck is to be made to converge
directly.


Three devices are very long: the start-up kick NMOS (400 um), the en_ctrl
flag PMOS (100 um) and MR (60 um). They simulate, but their length has not
been checked against the range over which the kit's hv models were fitted,
and they are awkward to draw. Each will be checked and, where needed, split
into a series stack before refcore is drawn.
