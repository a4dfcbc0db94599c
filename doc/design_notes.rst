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
its switch. The flag PMOS became 100 um long with 37 fF of cap_cmim on the flag
node, and the enable switch moved to the NMOS side. Section 5.4 replaced that
PMOS with a copy of the core mirror.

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

4.6 Rule script refused as a command bench
------------------------------------------

signoff refused the figures of ``scripts/layout_rules.py`` as a command bench
in ``signoff/refcore.toml``, because the command never read
``$SIGNOFF_NETLIST`` and its figures could belong to another circuit. The script
now takes the netlist with ``--netlist`` and fails unless every port of its
refcore subcircuit is a label in the GDS's top cell, so the GDS measured is
the one of the circuit judged.

4.7 Crossing runs doubled by rows
---------------------------------

The first crossing runs through ``signoff sim`` also ran every other row of
the same bench: the line run at slow and 70 C ran the 30 mismatch samples of
line_mismatch, and each wakeup run added the VDDL 1.32 V run of
ready_time_slow_vddl_1v32. ``scripts/crossings.sh`` now passes ``--samples 0``
to startup, line and vco. The extra wakeup run is kept and recorded.

5 Drawn reference core and enable control
=========================================

The failures below were met once refcore was drawn in ``layout/refcore.tcl``
and simulated from its extraction (``signoff run signoff/refcore.toml`` and
``signoff sim`` of the macro's benches), or while en_ctrl was redesigned.

5.1 core_ok stepped the core current
------------------------------------

On the first extraction refcore_startup failed at the typical corner: the core
current read 11 % above final when core_ok rose (the limit is 10 %). The step
lasted about 100 ns and came from core_ok's own edge. Its Metal4 spine ran
0.9 um from pg's spine and under the pg plate of CPG, 4.6 fF in all, and a
2 V edge moved pg by 3.5 mV. core_ok's spine now keeps three spine spacings
from every other spine and stays out of the capacitor column. The coupling is
0.54 fF, and the current at core_ok reads 3.7, 1.6 and 3.0 % above final at
tt, slow and fast.

5.2 Wake-up later on the extracted core
---------------------------------------

On the extracted core ready came 178.8 us after en at tt and 235.2 us at slow,
against 153.9 and 202.3 us on the schematic. core_ok rises 87 us (tt) and
123 us (slow) after en, because the timer capacitor CT gains wire load on tm
and the headroom flag hs falls late. Two ways to move core_ok earlier were
tried in refcore_startup on the extraction. CT of 12 or 11 um alone kept the
enable edge within 5 %, but on the 1 ms ramp core_ok rose at 86 % (tt) and
80 % (fast) of the final current. Holding the timer while hs is high, with CT
of 12, 11 and 10 um, did not move the enable-edge core_ok below 71 to 87 us,
and the fast 1 ms ramp read 93, 89 and 85 %. CT stays 14 um without the hold.
ready_time keeps 6 % to its 250 us limit at the slow corner, less than the
15 % that the plan aimed at.

5.3 Unit devices raised the tempco
----------------------------------

M1 and M3 drawn as 2 um units took the tempco from 20 to 81 ppm/C, because the
reference's drift depends on their narrow-width behaviour. They are drawn
whole, while M2, M4 and MB are split into units in common centroid.

5.4 VDDL flag current grew with VDDH
------------------------------------

en_ctrl's VDDL-present flag was pulled up by a 0.5/100 PMOS with its gate on
VDDL, so it conducted once VDDH - VDDL passed its threshold and en_ctrl drew
150 nA at 3.3 V. The pull-up is now a 0.5/20 copy of the core mirror on pg,
about 2.7 nA at any VDDH. A PMOS on en_h holds the flag high in power-down,
and the flag capacitor returns to VDDH so that the flag follows a ramp before
the core conducts. MNF became 0.5/10, which puts the VDDL trip at 0.53 V (tt),
0.60 V (ss, 0 C) and 0.45 V (ff, 70 C) at any VDDH.

5.5 Power-down order
--------------------

When en fell on a running macro, pd_h rose one inverter after en_h, and the
core clamps pulled vref out of its 1 % band while ready and clk still waited on
run_h, the up-shifter and the output stage. The margins were -1.8 to -4.7 ns
at tt, slow and fast. pd_h is now a NOR of en_h and run_h with a weak 0.5/20
pull-up, so the clamps engage only after run_h has fallen, and slowly. The
margins are +83.7, +172.3 and +29.6 ns.

5.6 Slowest wake-up crossing
----------------------------

With COUNT at 6, ready came 247.0 us after en at ss, 0 C, VDDH 1.6 V and VDDL
1.32 V on the extracted core, 1.2 % under the 250 us limit, because the ring
runs slowest at the top of VDDL and core_ok comes late (5.2). vref is within
1 % of final before core_ok at every corner (39, 97 and 42 us at tt, slow and
fast), so the count only adds margin on that side. COUNT is now 5, which gave
230.1 us at that crossing. The crossing is kept as the row
ready_time_slow_vddl_1v32.

5.7 Spread of the untrimmed core
--------------------------------

On the extracted core 30 mismatch samples at tt gave a VCO sigma over mean of
0.057, and 0.050 once en_ctrl had changed and the draw moved, against the
limit of 0.05. Of 30 tempco samples 28 lay between 14 and 79 ppm/C, one read
236 ppm/C and one 302 ppm/C against 250 ppm/C (10 samples on the schematic
core reached 365 ppm/C). A sensitivity run, one
threshold shift of one sigma on one device at a time at 0, 27 and 70 C, puts
4.4 % of the core current and 54 ppm/C of tempco a sigma on the core. The
three stack sinks MS1 to MS3 (1/9.4 and 2/9.4) carry most of it, 2.5 % of the
current and 44 ppm/C each at most. Scaling their W and L by two cut the
spread to 3.1 % and 7 ppm/C but moved vref by -5.9 % and the tempco slope to
+101 ppm/C. Two parallel strings of two series units of the present size cut
it to 3.2 % and 28 ppm/C with vref within 0.3 % of its value.

The sinks are now built that way, in the schematic and in the layout, where
the upper and the lower units lie in two rows mirrored about the middle. On
the extracted core the same 30 samples give a VCO sigma over mean of 0.038 and
tempco from 14.9 to 196.6 ppm/C, so both rows are met. The typical tempco moved
from 13.7 to 18.9 ppm/C, and the core grew from 9821.7 to 11371 um2. The
mirror chain and the ring were not resized.

5.8 Benches that stopped on the extracted core
----------------------------------------------

Two benches gave no figure in the first CI run on the extracted core. The psrr
bench set a nodeset on v(xdut.pg), but pg is now a port of refcore, so the
node has another name in the flat extracted netlist and ngspice refused the
line. The nodeset now names the top-level net. The tempco bench started from
powered rails, reached its operating point only through ngspice's transient
fallback, and in one mismatch sample of 30 failed with a time step too small.
Its sources now start at zero as in the line bench, and all 30 samples run.

5.9 vco bench time
------------------

The vco bench simulated the whole sequencer over 350 us at the tight
tolerances, 187 to 229 s a run. It now loads clk_ring with the three kit cells
that it drives and stops at the ninth ring rise after core_ok, 37 to 47 s a
run, within 0.15 % of the old figures. A version that moved the enable edge
with ``alter`` during a paused run saw the sequencer reset about 6 ns before
the edge began, so the power-down review deck places its edge by a second run
after ``reset``.

6 Oscillator split, logic benches and flow
==========================================

The failures below were met while the ring was split into its leaves and the
sequencer's Icarus benches and OpenROAD flow were built.

6.1 Stale netlists in the review runs
-------------------------------------

``scripts/review_run.sh`` read every file in ``build/netlist``, and ngspice
keeps the first definition of a subcircuit, so the old ``vco.spice`` left in
that folder would silently have replaced ``spice/vco.spice``. The script now
reads one netlist for each schematic in ``xschem``.

6.2 Ring released from all nodes high
-------------------------------------

When the vco was split into leaves, every stage first carried the run_l hold,
so power-down held all five ring nodes high and every stage began to fall at
once on release. At the fast corner the first low pulse on n1 lasted 1.7 us
and the squarer dropped it, so the first clk_ring edge came 11.7 us after
run_l rose against 3.7 us at tt, and ready came one cycle late (169.8 us
against the model's 159.3 us). The hold devices now take their own pin
hold_l, which is run_l on stage 1 and VDDL on the other stages. The held ring
then sits at alternate levels behind stage 1 as before, every stage keeps the
same pull-down, and ready at fast reads 160.8 us.

6.3 One-stage model read high
-----------------------------

A model built from one loaded stage alone, f = 1 / (5 (t_r + t_f)), read 3.0
to 3.7 % above the transistor ring, over the 3 % limit. Stage 1 also drives
the squarer, whose input adds about 11 % to that stage's t_r + t_f. The model
bench now measures that stage too, driven and loaded as in the ring, and the
model's period is 4 (t_r + t_f) + t_r1 + t_f1. The figure is 0.6 to 1.1 %.

6.4 Sequencer never reset in the model
--------------------------------------

The sequencer's flops reset on a falling edge of run_l, and the model held
run_l low from time zero, so ready stayed unknown and read as rising at
core_ok. run_l now follows run_h through the 1 ns delay of the down-shifter,
so the reset has an edge after time zero.

6.5 Hold buffers from clock uncertainty
---------------------------------------

With 1 ns of clock uncertainty on both setup and hold, the flow inserted 36
hold delay cells. Ring jitter cannot shorten a hold check between two
registers on the same edge, so the uncertainty now applies to setup only, and
no hold cells are added.

6.6 Core too small for the power grid
-------------------------------------

A core of 45 um stopped the flow's power grid step (PDN-0185), because the
stock TopMetal1 straps need more width. The die is now 120 um square.

6.7 Icarus and unknown values
-----------------------------

Icarus 13 returned 1 for ``$isunknown({a, b})`` on two known nets, so the reset
test reported unknown outputs that were not there. Each output is now tested
on its own. Icarus also stops on ``ifnone`` before an edge-sensitive path in
the kit's cell models. The runner drops those lines in a work copy, which is
safe because every such path has zero delay.

6.8 First logic fault did not synthesise
----------------------------------------

The first planted logic fault removed the clk_ring condition of the clock-gate
latch, but Yosys refuses an ``always_latch`` that infers no latch, so the
build failed instead of the bench. The planted fault inverts the latch enable
instead.

7 Supply loss
=============

The failures below were met while making a lost logic rail and a sagging VDDH
safe. Unless stated, the runs were whole-macro review runs on the extracted
refcore at the typical corner.

7.1 Flag too slow for a lost rail
---------------------------------

The first VDDL-present flag pulled its node up with 2.7 nA into a MIM
capacitor and was pulled down by an NMOS gated by VDDL. In a 10 us outage the
node reached only 0.64 V, so run_h stayed high, and on a slow VDDL ramp run_h
rose at VDDL 0.61 V, where the kit's cells do not count. The flag is now a
comparator. A 0.3/20 copy of pg biases a stack of two long diodes (MR on MD),
whose top sets the gate of MNS, and VDDL drives only the source of MNS. When
VDDL falls below the stack level plus the PTAT term of the MNS to MR ratio,
MNS pulls node P low, and MPQ turns P into a full swing on VDDH.

7.2 Flag node pushed below ground
---------------------------------

A first comparator put a long NMOS stack with its gates on VDDL next to the
flag node. In a dip to 0 V the channel charge of the stack drove the node to
-0.7 V, and the flag never tripped. VDDL now drives only the source of the
small MNS, and the long devices sit on nodes that do not move with VDDL.

7.3 Follower latched the lost state
-----------------------------------

An NMOS follower with its source on the comparator's common node pulled that
node up to one VGS below its gate, and the flag stayed in the lost state after
VDDL returned. The follower was removed. P, which falls only to VDDL, is
turned into a full swing by MPQ (gate P, source VDDH), because VDDL is near
mid-rail for an inverter on a 1.6 V VDDH.

7.4 Hysteresis from a halved pull-up
------------------------------------

Halving P's pull-up once the flag was set moved the rising trip to 1.15 V,
because the stack sits in moderate inversion where the level follows the
current strongly. The hysteresis branch was removed. The 19 to 46 mV that
remain come from P's slow rise.

7.5 ls_up held its output with no input
---------------------------------------

With VDDL away, both NMOS inputs of the up-shifter were off and its latch
kept its last state, so clk and ready could stay at VDDH. A node det is now
pulled up by a 0.3/20 copy of pg and pulled down through in_l or in_b. A stage
that trips near Vtn follows det and forces the output gate low. A PMOS gated
by run_h holds det high when run_h is low, so no node floats in power-down.
The two pg copies add about 2 to 5 nA of active current.

7.6 VDDH sag moves vref before headroom is lost
-----------------------------------------------

On a slow ramp the headroom replica trips at 1.32 V (tt) and 1.48 V (slow),
and vref stays within 1 % down to 1.09 V and 1.11 V, so a level sense is
enough for slow sags. In a 1 us fall, however, pg lags VDDH by 26 to 44 mV,
which moves vref by 1 % about 0.6 us after the fall begins while the core
still has headroom. A level sense can never act in time there. A dip sense
was added to startup: MPHD, whose source hh is held by the MIM capacitor CH,
pulls hs up when VDDH falls faster than hh can follow.

7.7 Extraction slows the dip sense
----------------------------------

On the schematic the dip sense dropped core_ok 0.45 to 0.63 us after the fall
began, but in the extracted core ready fell only 0.85 to 1.2 us in, after
vref had left its band. MPHD drove hs, a net that reaches six devices over the
whole height of the core and carried 22.5 fF of wiring, 10.3 fF of it to hh
and about 7 fF to the falling VDDH and pg. Removing that wiring from the
extracted netlist by hand brought core_ok back to 607 ns, so the net was the
limit. MPHD now drives its own short node hd in one row, held low by MHD
(0.5/20 on hm) and read near Vtn by MNN3 directly on core_ok, with the clamp
MNHDC in power-down. On the extracted core core_ok now falls 0.84 us (1.4 V)
and 0.59 us (1.0 V) after a 1 us fall from 2.0 V begins.

Three other tries gained little. A weaker recharge device MPHH only lowered
hh, so MPHD turned on later. A wider MPHD or a larger CH gained under 20 %. A
MIM capacitor from pg to VDDH gained about 20 ns, because the droop of vref is
not mainly set by pg. At fast, a sag to 1.4 V in 1 us (1.9 V/us) still moves
vref 1.31 % before ready falls.

7.8 Node hh floating in power-down
----------------------------------

ngspice found the power-down operating point only through its transient
fallback, because hh had no path when pg was pulled to VDDH. The clamp MPHHC
(0.5/0.5, gate en_h) now ties hh to VDDH in power-down.

7.9 core_ok later at the slow corner
------------------------------------

The wiring of the dip sense, and then MNN3 and its wire to core_ok, added
capacitance to pg and to the timer node, and core_ok on a 1 us ramp at slow
came as late as 128.4 us. The timer capacitor CT was cut from 14 to 13.5 um a
side, which gives 126.4 us against 129.0 us before the dip sense. The cut
failed startup at fast and was taken back (section 7.11).

7.10 Well spacing beside a tied ring
------------------------------------

Wiring the NMOS rings put a PMOS well 0.62 um or less from a ring's P+ tap,
against the NW.f1 rule. A 0.7 um gap entry in the row list of
``layout/refcore.tcl`` keeps the space.

7.11 core_ok early on a 1 ms ramp at fast
-----------------------------------------

The CI run of this step found startup failing at the fast corner: on the
1 ms VDDH ramp core_ok rose at 88.9 % of the final core current, against the
90 % that the row asks. The dip sense was checked only with refcore_startup
and with the startup bench at tt, and the cut of CT to 13.5 um (section 7.9)
was checked only at slow. This ramp follows CT (80 % at fast with CT 12 um,
section 5.2). CT is back at 14 um a side, in the schematic and in
``layout/refcore.tcl``. Runs on the extracted core after the change
(``signoff sim`` of each bench at one corner, and ``signoff run`` of refcore
with DRC, LVS, extraction and its rows):

* startup passes at tt, slow and fast; at fast core_ok rises at 91.2 % of
  the final current on the 1 ms ramp, and at slow core_ok comes 132.1 us
  after a 1 us ramp;
* ready at ss, 0 C, 1.6 V, VDDL 1.32 V comes at 204.2 us, against 199.5 us
  with 13.5 um and the 212.5 us margin row;
* refcore's DRC, LVS, extraction and rows pass, and its area is 12,134 um2.

8 Wake-up margin and CI
=======================

8.1 Untied taps counted as ties
-------------------------------

The first LU.b script counted any p+ outside a well as a substrate tie, and
read 0 violations while 46 of refcore's 84 N+ areas were more than 20 um from
a tap joined to VSS. The script now traces each tap's metal with KLayout's
LayoutToNetlist and counts it only where it reaches a VSS label.

8.2 Count too long for the slow corner
--------------------------------------

The core_ok timer came at 112 to 116 us at slow instead of the 60 us that
was planned, so COUNT = 5 put ready at 223.3 us at slow, outside the 15 %
margin. vref has settled long before core_ok at every column, so COUNT was cut
to 3. This put ready at 192.7 us at slow and 199.3 us at ss, 0 C, 1.6 V, VDDL 1.32 V.

8.3 Breakpoint stays armed after resume
---------------------------------------

The whole-macro decks pause when ready rises and then run a fixed number of
ring periods. After the pause, ``resume`` stopped again at once, because the
``stop when`` condition stayed armed. The decks clear it with ``delete all``
before setting the end.

8.4 Late creep of vref in the shorter decks
-------------------------------------------

With the decks ending eight ring periods after ready, vref_final at ff, 70 C,
VDDL 1.08 V is taken at 185 to 200 us, where vref still creeps by about
0.25 mV. vref_error_at_ready there moved from 0.016 % to 0.042 %, still far
inside its 1 % limit. The other corners moved by about 0.001 points.

8.5 CI order fixed by the rows
------------------------------

signoff starts its runs in the order of the rows, with the locked rows first,
so the whole-macro own rows cannot be moved ahead of the locked ones. They
were moved ahead of the own mismatch rows, and the configurations now run
side by side.

The first clean-clone CI run of this order took 4185 s. The run folders of
an earlier clone showed where the time went: the 60 mismatch samples of the
vco bench took 139 s each, about half of all the simulation time of the
macro's configuration; the supply_loss row still stood after the mismatch
rows and ran alone at the end; and the reference core's configuration ended
after 2.5 minutes, leaving its two cores idle for the rest of the run. The
supply_loss row now stands ahead of the mismatch rows, and the macro gets
seven cores and the other configurations one. A looser reltol for the vco
bench was tried and taken back (section 8.9).

8.6 Slips in the new measurements
---------------------------------

* The first supply_loss deck put its outage at 170 us, before the first ready
  at 178 us. The outage is now at 220 us and the sag at 380 us.
* Two outage decks checked that ready stayed low in a window that reached
  ready's own rising edge. The window now ends 1 us earlier.
* At slow, run_l briefly follows VDDL as it returns and crosses mid-rail at
  0.46 V, long before the release. The release is now read once VDDL is back
  above 0.95 V, and run_l must be low there.
* The VDDL ramp run judged run_h and vddl_ok at their mid-rail crossings,
  17 ns apart, and read a failure. It now reads VDDL at run_h's edge.
* The VDDL ramp run stopped 5 us after ready and counted clock edges until a
  measure found none, so at fast the search for the edge after ready ran
  past the end of the run. ``scripts/review_run.sh`` fails on that error
  line, and the run was reported as failed although it printed
  r28_ramp_ok = 1. The run now ends 25 us after ready, past the next edge at
  every corner.
* ``make ready-mismatch`` first searched the table of its run for the row
  names, but that table lists rows by their description. It now reads the
  run's values file.
* The datasheet's mismatch histogram read the ring frequency of every vco
  sample folder, and once vco_mismatch_slow added 30 samples at slow it drew
  both corners under a title that says tt. ``scripts/plot_datasheet.py`` now
  reads the samples of one corner, and its test holds a slow sample that
  must be left out.

8.7 pip refused by the system Python
------------------------------------

``make setup`` ran pip on the python3 found first on PATH, which a
distribution marks as externally managed (PEP 668). make now creates
``.venv`` outside ``build`` (so ``make clean`` keeps it), installs the
packages there and puts its bin first on PATH. Scripts that need KLayout's
module still use PYTHON_EXE, taken before the venv is put first. With
``/usr/bin`` first on PATH the distribution's Icarus Verilog 12 is found,
which does not compile the model, so the README asks for version 13.

8.8 Model's core_ok against VDDH
--------------------------------

The model's core_ok time was given a term proportional to VDDH, on the
assumption that the timer's capacitor charges to a trip level near VDDH/2.
``make model-check`` at 1.6 and 3.3 V showed the opposite: worked back from
ready, the transistors' core_ok comes at about 101 us at 1.6 V and 78 us at
both 2.0 and 3.3 V, because the headroom sense holds core_ok at the bottom of
the range. The model's ready came 25.6 % early and 36.6 % late there. The
first model-check run also stopped, because it passed VDDH and VDDL to one
``--at`` and signoff takes one value each, and the two VDDH points were then
run on their own.

The VDDH term is now two fitted slopes, t_ok_low below the VDDH of the block
runs and t_ok_high above it. The model bench's point runs of the core alone,
at 1.6 and 3.3 V and at the corner's own VDDH, measure en to core_ok, and
each slope goes through the outermost point on its side, with the model's
line term of the current taken out. At tt they are 0.58 and 0.05 per volt.
``make model-check`` then gave the model's ready within 1.2 % of the
transistors' at 1.6 and 3.3 V, and within 1.6 % at the three corners.

8.9 Accuracy of the ring runs
-----------------------------

The vco bench runs to core_ok and then nine ring periods. On mismatch
sample 1 at tt, run by itself (an earlier CI clone's deck), ngspice gave an
analysis time of 12 s up to core_ok and 62 s in all, so the ring's edges set
the time. With reltol 1e-3 in place of the configuration's 1e-4 the same run
took 33 s in all, and f moved from 83.976 kHz to 84.015 kHz (0.05 %), so the
vco bench set reltol 1e-3 in its own control block. The clean-clone CI run
with it took 2245 s, against 4185 s before this change and the ones of
section 8.5, but mismatch sample 20 at tt and the planted fault with the
large stage capacitors at slow stopped with "timestep too small" on an
en_ctrl node (sn, pd_h), and gave no figure. The same sample ran through at
1e-4 (74.086 kHz) and at 3e-4 (74.097 kHz). One sample is no proof that 3e-4
would carry all 60, so the bench is back at the configuration's 1e-4.

8.10 Start-up bench's operating point
-------------------------------------

The same CI run found the planted fault startup_kick_open giving no figure
at tt: with the kick cut off, ngspice found no operating point at t = 0 for
the copy of the core that sat on a steady VDDH with en low, and the fault
could not turn the row from pass to fail. Even the working core reached that
operating point only through ngspice's transient fallback. That copy now
powers up with VDDH from 0 V in 1 us and en low, and gets its enable edge at
10 us as before, so every copy starts from the unpowered state. startup
still passes at tt, slow and fast (``signoff sim`` of each corner), with
core_ok 92.4, 131.9 and 83.7 us after the enable edge and 91.4 % of the final
current at core_ok on the 1 ms ramp at fast.

9 VDDH slews
============

Each failure below was met while making ready hold VDDH ramps and drop on
faster ones. The runs are refcore with en_ctrl and the two ls_up gates on pg
(``benches/slew/vddh_slew.inc``, VDDH ramping between 1.6 and 3.3 V after the
core has settled, vref judged against its line at the same VDDH while core_ok
is high), on the schematic leaves or the extracted refcore as stated.

9.1 The followers' drains coupled VDDH into the stack
-----------------------------------------------------

On the schematic leaves at tt a rise at 0.05 V/us moved vref 1.27 % above its
line with core_ok high. The review had put this on the lag of pg, but with
the drains of the three followers MB1 to MB3 (14/2.8 each) moved to a fixed
supply the same run gave 0.17 %: their gate-drain charge pushed C S from VDDH
into g1 and g2, stack diodes that carry about 5 nA. The followers' drains now
sit on vb, a node held 0.6 to 0.75 V from VSS by the clamp diode MVB and fed
by MPVB (3/10 on pg, 3/2 I_P), 0.25 V or more above q3 at every corner. The
followers' output conductance no longer sees VDDH either: the line
sensitivity at tt in CI, on the extracted core, fell from 0.49 to 0.087 %/V
and PSRR at 100 Hz rose from 47.1 to 62.2 dB.

9.2 The drawn core's wiring on pg and beside the stack gates
------------------------------------------------------------

With the quiet follower drains the extracted core still gave 4.5 % at
0.1 V/us (tt, rise), against 0.19 % with its wire capacitances removed from
the netlist. Deleting the extraction's capacitors one at a time and in groups
put about half of it on pg's 31 fF to VSS and couplings to nets held from VSS
(st 23 fF, kn 12 fF), and most of the rest on couplings from VDDH or pg into
g1, g2 and vg (13 fF from pg to vg alone). The rows' tracks are now ordered
with the nets that follow VDDH first, pg between VDDH and a second VDDH track
over pg's whole span, then VSS, then the held nets, with the stack gates
last; spines of those gates keep four spacings from spines that follow VDDH
and pg's spine three from any held net; the kick stack has its enable device
at the foot, so pg sees one 0.5 um drain of it, and MKK1 sits at the end of
its row next to pg's spine; CPG's bottom plate is on VDDH. pg's capacitance
to VSS fell to 21.6 fF and the extracted error at 0.02 V/us (tt) from 1.48 to
0.66 % rising and from 1.37 to 0.70 % falling, still 1.5 % at 0.05 V/us.

9.3 An n-well under the array's channels loaded pg more
-------------------------------------------------------

An n-well painted under the channels of the three PMOS rows, meant to turn
pg's track capacitance into capacitance to VDDH, raised pg's extracted
capacitance to VSS from 31 to 67 fF and left the error at 4.2 %. It was taken
out; the VDDH tracks beside pg replaced it.

9.4 Slew compensation on nb
---------------------------

The error left after 9.2 grows with the slew in both directions. Deleting
pg's 12 fF coupling to nb from the extraction had made it worse, and a
current C S pushed from VDDH into nb cancels it in both directions; this was
found by runs, and the loop's response to it was not analysed further. A 10 fF MIM from VDDH to nb, drawn with
nb's spine beside VDDH's, added about 10 fF of spine coupling as well and
over-compensated: falls at 0.05 V/us then left vref 3.4 % above its line after
the ramp stopped. A PMOS 1.5/2.2 with its gate on nb and its channel on VDDH
still over-compensated (2.4 %). MCNB, a 0.8/1.5 PMOS of the same kind, about
7 fF in inversion, gave at most 0.19 % at 0.02 V/us and 0.95 % at 0.1 V/us at
the three corners, extracted, in the cut before 9.5 to 9.7; the final curve
is in the datasheet. The schematic leaves, which lack the wiring it
cancels, were not run with it on ramps; every bench that holds refcore
simulates its extraction.

9.5 The fall sense could not pull fo under a falling VDDH
---------------------------------------------------------

With MFD at 0.5/20 the fall sense tripped 0.59 us into a fall from 3.3 to
1.4 V at 1.9 V/us (fast, extracted), with vref 1.26 % off: f clamps near
-0.3 V on the substrate junction, MFD then carried about 25 nA, and fo's own
capacitance needed about 19 nA just to follow VDDH down, so fo stayed above
VDDH for 0.3 us, and hm, which feeds MFD's gate, fell 0.1 V during the fall.
MFD is now 2/5 and CF 7x7 um: the same fall trips in about 0.4 us. CF at
8x8 tripped sooner still but also on falls of 0.05 V/us, below the slew the
macro holds.

9.6 A timer reset on every trip delayed the wake-up
---------------------------------------------------

A first cut also reset the core_ok delay (tm) on each trip. At power-up the
rise sense's output ro stays high until hm has charged, because its pull-up
hangs from pg and its pull-down from hm, so tm was held and ready came at
292 us at tt in the whole-macro slew bench, against 146 us before. The trip
now only pulls core_ok low; run_l then resets the sequencer, so the count
starts afresh, as it did with the dip sense.

9.7 f and r kept their power-up charge
--------------------------------------

The power-up ramp of VDDH pushes CF and CR's charge onto f and r, and their
sinks (I_P/4 and I_P/2, once hm is up) need up to about 100 us to take it
off. MFK and MRK clamp f and r to VSS while the kick runs (kn high), which
also covers power-down.

9.8 The slew bench read ramps before core_ok
--------------------------------------------

At 3.3 V with the extracted core, core_ok rose about 203 us after power-up,
after the bench's 200 us settling time, so a fall from 3.3 V read as an
immediate trip and one run gave no figure. The ramps now start at 300 us and
the bench prints ok_before, which the slew curve requires to be 1.

9.9 The rise sense is slow
--------------------------

The rise sense pulls ro up with a current from pg, a few nA, so ro needs
about a microsecond to reach MNN4's threshold once r has risen. In the
extracted slew curve (``make slew-curve``) rises of 0.3 V/us stay held with
vref 1.10 to 1.20 % from its line, and rises of 1 V/us trip after 1.2 to
1.6 us with vref 0.89 to 1.00 % off. Three cuts were run: CR 4x4 with a
0.5/40 pull-up tripped only between 0.3 and 1 V/us (1.11 % at 1 V/us, tt);
doubling the sense currents with CR 8x8 left 1.01 % at 0.3 V/us and 1.11 % at
1 V/us (tt); the feed-forward capacitor CRO (3x3, VDDH to ro) brought those to
0.94 and 1.00 % in that cut and is kept; the final figures above are those
of the design after 9.5 to 9.7. CR 12x12, tried on the extracted netlist, made
rises of 0.2 and 0.3 V/us trip, but only after 5 to 8 us, with vref 1.02 to
1.09 % off, so it was not drawn. Falls do not share the problem, because f
falls below VSS and MFD then pulls fo down with a current that grows
exponentially. The miss is listed in ``signoff/pending`` as vddh_rise_miss.

9.10 The 1 us sag to 1.0 V at the slow corner
---------------------------------------------

With the dip sense replaced, the review run r39_slow_1v0_20us (ss, 0 C, VDDH
from 1.6 to 1.0 V in 1 us, extracted refcore) drops ready 0.99 us into the
fall, at VDDH 1.02 V, with vref 1.06 % from its settled value; the dip sense
had dropped it after 0.83 us with 0.78 %. At 1.6 V the fall sense's pull-ups
and its inverter have little headroom, and the level sense acts only near the
end of the fall. This case is open and listed in ``signoff/pending`` as
brownout_slow; the fast corner's 1 us sags, open before, are now within 1 %.

9.11 Layout slips of the new devices
------------------------------------

The first drawing of the new devices failed LVS and DRC: the small plates of
CF and CR sat at the column's common centre, so their top-plate straps missed
the plates (f and r split in two) and one strap came within the TopMetal1
space of a plate. Each plate is now centred between the spines of its two
nets. MNFI drawn 0.3/12 failed the Metal1 area and Via1 enclosure rules at
0.3 um width and went back to 0.5/10. MPVB at 6/20 and the two 20 um devices
first placed in the follower row widened the core to 178 um (16,699 um2);
MPVB is 3/10 (the same W/L) and the long devices were moved to rows with
room, for 13,876 um2 in all, with the cap column compressed (1.6 um to the
strap pad and 2.7 um to the next plate) so that CRO fits.

10 Loops, ring mismatch and CI time
===================================

10.1 The settled-core vco deck
------------------------------

The vco bench ran the core through its start-up and the core_ok timer before
timing six periods, 79 s a run at tt on an idle core. The first cut of the
shorter deck took its operating point with VDDH and en up and VDDL at 0 V, and
let en_ctrl's VDDL power-on path release the ring. Ramping VDDL then coupled
pbias up to 1.15 V, and MNM's I_S took about 40 us to pull it back, so the
first period read 21.9 us against 12.8 us. The deck now takes its operating
point with both rails up and the ring held, and releases run_h through an hv
inverter 1 us into the run. The first period after release is within 0.3 % of
the later ones, and the deck times periods two and three, 29 to 36 s a run.

Under mismatch the operating point failed in 3 of 30 samples at tt
(timestep too small at the initial point, every node NaN). Nodesets on the
logic nodes saved one of them. ``.option itl1=1000 itl6=1000`` saved all
three, and 30 samples at tt and 30 at slow then ran without a failure.

10.2 Benches that simulated a start-up for an operating point
-------------------------------------------------------------

The tempco bench ran a 300 us start-up transient at each of nine
temperatures, and vref was still falling by about 35 uV at its end. The line
bench ramped VDDH from 1.6 to 3.3 V in 2 ms, which read up to 88 uV high at
the top of the ramp in a mismatch sample, several percent of its small
figure. Both now take the operating point from the core's nodesets with the
core current checked (nine points for tempco, a DC sweep of VDDH for line),
6.8 s and 1.7 s a run at tt against 80 s and 13.6 s. The model bench's stage
chain now idles until just before its measuring window, and its three
temperature runs are operating points.

10.3 The mirror loop's gain
---------------------------

The loop bench (``benches/loop_gain.sp``, Tian's method on the schematic
leaves) reads the vref to MR gate loop at 0.316, 0.320 and 0.310 at tt, slow
and fast, and the loop broken between pg and the mirror gates at 0.505,
0.509 and 0.496, against 0.5. Neither loop peaks, so the largest magnitude is
the DC value. With vg held, the mirror loop alone gives 0.276, and the two
loops add as touching loops (0.276 plus 0.229 through vg), so the pg figure
is one less the core's loop determinant.

Three changes were run on copies of the leaves at tt and not kept. A wider
MTG (1/36) with a shorter MR (48 um) for about the same I_S gave 0.506, and
M2 and M4 twice as wide gave 0.501 with I_S 28 % higher. A longer MR
(70 um) gave 0.480, but only because I_S fell 22 % to 9.3 nA, while the
core_ok timer and the ring period scale as 1/I_S and the slow crossing's
wake-up has 4.4 us of margin. The gain fell only where I_S fell, so
lowering it at the same current needs the core's devices resized, with the
stack re-tuned for tempco and the core redrawn, which this step did not
attempt. loop_gain_pg is listed in ``signoff/pending``.

10.4 The ring's mismatch by device group
----------------------------------------

``make vco-contrib`` runs the vco bench over 30 fixed-seed samples at tt
once for each device group, with every other device's mismatch switched off
(mm_ok=0), and once with every device. The table below gives each group's
sigma over mean before and after the ring's bias devices were resized
(MNB 10/10 to 20/20, MNM 5/20 to 11/20 with the PMOS diode 5/20 to 7/14, so
the PMOS side runs at I_S/2, and the NMOS starving devices 3.2/3.2 to
6.4/8.5). Each group's samples are fresh draws. The run of every other
device before the resize lost one sample to a failed operating point, the
failure that section 10.1 mends, and the full run before it is the vco
bench's own 30 samples at tt on the old sizes.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Before
     - After
   * - Core (refcore without MPB)
     - 3.89 %
     - 3.91 %
   * - MPB of ptat_core (I_S source)
     - 1.09 %
     - 1.10 %
   * - MNB
     - 2.27 %
     - 1.14 %
   * - MNM and the PMOS diode
     - 1.10 %
     - 0.88 %
   * - Starving devices
     - 1.73 %
     - 0.98 %
   * - Every other device
     - not measured
     - 0.57 %
   * - Sum in quadrature
     - 5.07 % without the rest
     - 4.45 %
   * - Every device at once
     - 4.06 %
     - 3.43 %

The ring's own chain (MNB, MNM with its diode, the starving devices and the
rest) fell from 3.1 % (without the rest) to 1.8 %, and with MPB from 3.3 to
2.1 %. The core's
share, 3.9 % from 30 samples (3.57 % from 90) against the 3.2 % of the hand budget, now sets the figure, so
the sum of the groups stays over the 4 % aimed at, while the run with every
device gave 3.43 %. The groups' 30 samples each know sigma to about 13 %.
Runs of 90 samples at tt (``make vco-contrib CONTRIB_SAMPLES=90`` with
CONTRIB_GROUPS="core full", sigma known to about 7.5 %) gave 3.57 % for the
core group alone and 3.62 % with every device, which puts the sum of the
groups at 4.16 % with the other groups' 30-sample figures, still over 4 %.

With the PMOS side at I_S/2 and the NMOS starving devices 8.5 um long, the
ring runs at 83.6, 69.4 and 77.9 kHz at tt, slow and fast (78.3, 64.7 and
76.5 kHz before), and at 109.1 and 66.1 kHz at the two VDDL crossings of
``make review-r9`` (schematic refcore; 106.3 and 63.9 kHz with the
extracted one). The example sizes of the plan (MNM 10/40 with a 10/40 diode
and 6.4/6.4 starving devices) left the PMOS side at I_S/4 into more gate
area, and at ss, 0 C, 1.6 V, VDDL 1.32 V pbias settled 384 us after en
against core_ok at 135.5 us, so ready never came within the deck. Growing
only the ibias side (MNB 20/20, MNM 10/40, MNS 6.4/6.4) gave ready at
223.5 us, because ibias settled 45 us later and held pbias back. Equal W/L
did not give equal current either, because the hv NMOS threshold falls with
size (20.7, 31.8 and 35.5 nA at a 0.5 V gate for 3.2/3.2, 10/10 and 20/20 at
tt), and the ring ran 19 % fast. MNM at I_S/2 and MNS 8.5 um long mend both,
and at the slow crossing ibias is within 5 mV of final 101 us after en and
pbias 128 us, ahead of core_ok. The hand budget is 3.96 % against 4.62 %
before. The wake-up at the slow crossing came 5 us earlier, at
202.9 us.

10.5 Slips in the new benches
-----------------------------

ngspice rejects ``meas`` on a noise plot, and the error voids the run, so the
noise bench reads its spot densities at exact points of the sweep. A ``save``
placed before the operating point hid the vectors that the later analyses
needed, and plot numbers moved between runs, so the decks carry values across
plots in variables. The ring_jitter bench finds the held stage's trip point
with one DC sweep in 2 mV steps, because a finer second sweep near the trip
did not converge. On the resized ring at slow the stage's gain there is so
high that the interpolated level put its output at 0.671 V instead of
0.54 V, and the script refuses that point, so the slow figure is missing and
listed in ``signoff/pending``. The model bench, which inlines the vco deck
for its transistor ring, failed once the deck stopped printing t_core_ok_us
and cut the deck at its first ``.endc``. It now reads f_khz alone and takes
the deck up to ``.end``.

11 Short lows of en
===================

11.1 A short low left the core stopped
--------------------------------------

A low of en shorter than the rise of pd_h stopped the core and left it
stopped. MPC in ptat_core pulled pg to VDDH as soon as en_h fell, while the kick's capacitor CS and the core_ok timer's capacitor CT were
cleared only by pd_h, whose pull-up MP11 in en_ctrl (0.5/20) is weak so that
the clamps follow run_h. After a 50 ns low, st kept its charge, so kn stayed
low with the kick disarmed, and tm kept its charge, so core_ok could rise
again on the old charge while the core was still decaying. The en_pulse
bench, run on the design before the repair with ready high and en low for
50 ns, found no ready within 255 us of en's return at tt, slow and fast.

The repair clears st on every low of en. An inverter of en_h in startup
(MPEB over MNEB) drives MSE (2/0.6), which takes st to VSS at once. With st
at VSS, kn rises and stays high after en returns, because MPS recharges CS
over tens of microseconds, so the kick is armed and MTR clears the timer
whatever the length of the low. The pull-up of pg moved from ptat_core into
startup as MPCT (gate tm) from VDDH in series with MPCE (gate en_h) to pg, so
pg is pulled to VDDH only while en is low and once the timer is cleared, and
ptat_core no longer has an en_h port. MPCH (gate enb) holds the node between
them at VDDH while en is high (section 11.2). In ``make review-en-pulse`` the extracted refcore
with en_ctrl and a diode load on ibias (benches/review/en_low_core.sp, en low
for 50 ns and 300 ns) took st below 0.1 V 15 to 24 ns after the driver's
input edge, while pd_h was still below VSS from the edge's coupling, and kn
passed mid-rail after about 0.1 us (fast), 0.2 us (tt) and 0.35 us (slow).

A low that ends before the timer is cleared leaves the core conducting. In
the same runs a 50 ns low at tt moved vref by 0.20 %, the kick then fired
into the running core, took vref up to 16 % high and left it within 1 %
again 46 us after en returned. At fast the same low let pd_h's clamps pull
vref down to 0.62 V before the kick restarted the core. ready waits for the
timer, and in the en_pulse bench it came 105.1 us after en returned at tt,
with vref 0.037 % from its settled value. Lows of 300 ns and longer are
ended by pd_h's clamps as before, and the wake-up that follows is a normal
one. On the whole macro, lows of 25 ns, 150 ns and 3 us
(``benches/review/en_pulse_widths.sp``) gave ready 105.1, 128.4 and 145.9 us
(tt), 125.4, 125.2 and 197.0 us (slow) and 119.8, 140.3 and 140.3 us (fast)
after en's return, with vref within 0.037 % of its settled value.

The power-down order (``make review-r12``, en falling on the running macro in
a clock-high phase) now gives ready and clk low 99.0 ns (tt), 211.5 ns
(slow) and 33.8 ns (fast) before vref leaves its 1 % band, against 96, 200
and 34 ns before. At fast, vref leaves its band 38.2 ns after en falls,
while pd_h's clamps turn on.

11.2 A floating node between the series pull-up devices
--------------------------------------------------------

The first cut had MPCE (gate en_h) at VDDH and MPCT (gate tm) at pg, with
nothing else on the node between them. While the macro runs both devices
are off, so that node was set by their leakage alone. The benches that take
the core's operating point from nodesets then failed: at tt the loop bench
fell through gmin and source stepping into the zero-current state, psrr and
noise found no operating point, and 29 of 30 tempco samples, 5 of 30 line
samples and 1 of 30 vco samples failed. More Newton steps and nodesets on
en_h and pd_h saved psrr and noise but not the samples. With the second
device's gate tied to VDDH the tempco deck still failed, and without the two
devices it passed. The order is now MPCT at VDDH and MPCE at pg, and MPCH holds the node
at VDDH while en is high, so no node floats in any state and the benches
find their operating points as before.

11.3 The new devices' place in the layout
-----------------------------------------

The first placement put MSE and MNEB in the clamp row beside core_ok's
pull-downs and the new PMOS devices in the middle of the last PMOS row. That
raised core_ok's coupling to en_h from 8.4 to 14.0 fF and moved hs's spine
between those of st and enb, which stay low while VDDH ramps up. In the 1 us
ramp of the start-up bench of ``signoff/refcore.toml``, core_ok then reached
0.53 of VDDH near 0.66 V, against 0.47 before, past the 0.5 that the bench
reads as a first rise, and the start-up row failed at tt and slow. MSE and
MNEB now sit in a row of the kick chain and the PMOS devices at the end of
their row, which keeps hs's spine where it was, and core_ok stays under 0.48
of VDDH. refcore grew to 14,399 um2.

11.4 Runs that the change tipped over
-------------------------------------

In the clean-clone CI run after the repair, three runs failed that had
passed before, with no fault in the design. The startup bench at tt stopped
with timestep too small at en_ctrl's node sp as core_ok rose. sp is held only
by MP3 while en is high and was the one net of the Schmitt without a wire
load, and 1 fF of cparasitic on it cured the run. The model bench's 0 C
operating point at slow and the ring_jitter bench's at slow fell into the
core's zero-current state. Nodesets that start en_ctrl's outputs and its
Schmitt (sn, nm) in the enabled state brought both back, as en_h and pd_h
already did in the vco deck. The ops of these decks depend on the path
that Newton takes, so a small change of the extracted core can move them.

11.5 Slips in the en_pulse bench
--------------------------------

The bench writes each low into the enable source while the run is paused. A
PWL source sets its next breakpoint only when the run lands on one of its
points, so in a first trial on an RC circuit the altered pulse was stepped
over without a trace. The source now carries a flat grid of points 1 us apart,
which every altered copy keeps outside the pulse. The first cut also took
ready's next fall after each low as the start of its return, so after a low
that had failed, the next one read a return that began with ready already
low. ready must now be high when en falls and fall before en has been back
for 1 us, or the low reads as failed.

11.6 Mismatch samples drawn anew
--------------------------------

The CI run of commit 0a6f175 gave a ring spread of 0.0445 at tt and 0.0437
at slow (0.0343 and 0.0389 before the repair), tempco from 16.1 to
194.7 ppm/C over 30 samples with three over 150 ppm/C (14.9 to 78.8 before)
and a vref spread of 0.0141 (0.0087). The six devices that the repair added
to startup change the order in which the extracted refcore lists its
devices, and the kit's mismatch draws follow that order, so every sample was
drawn anew. They do not reach the core at DC: sample 19 (194.7 ppm/C, vref
1.0104 V) run again with the drains of MPCE and MSE moved off pg and st,
the netlist order kept, gave the same tempco and vref to the printed digit.

Runs of 90 samples at tt, outside CI with ``signoff sim`` (tempco and vco,
``--samples 90``), on this design and on commit fa34598 before the repair,
gave the table below. Sample 66 gives no tempco in either design, because
the operating point at 0 C falls into the zero-current state after gmin
and source stepping fail; a transient of the new design's sample 66 at 0 C
with VDDH ramped in 1 us started the core (core_ok at 97.5 us, 10.3 nA,
vref 0.959 V). Its vref at 27 C is counted.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - 90 samples at tt
     - fa34598
     - 0a6f175
   * - Ring frequency, sigma over mean
     - 0.0362
     - 0.0422
   * - Tempco, 89 samples
     - 14.9 to 105.4 ppm/C
     - 14.4 to 194.7 ppm/C
   * - Tempco, median, samples over 120 ppm/C
     - 30.1 ppm/C, 0
     - 26.8 ppm/C, 5
   * - vref at 27 C, sigma over mean
     - 0.0114
     - 0.0131

The 30-sample thirds of one design differ about as much as the two designs
do (ring 0.0343, 0.0420 and 0.0328 before, 0.0445,
0.0401 and 0.0429 now; vref 0.0087, 0.0115 and 0.0137 before, 0.0141, 0.0135
and 0.0118 now). Five samples over 120 ppm/C in one set and none in
the other, from five in all, come about one time in sixteen by chance. The
largest, 194.7 ppm/C, is under the 250 ppm/C of tempco_mismatch, and the
stretch limit of 120 ppm/C binds the nominal core only.

12 Open points
==============

The core current's share of the ring's mismatch, 3.9 % from 30 samples,
stands over the 3.2 % of the hand budget, and it alone keeps the sum of the
device groups over 4 %. The CI run of commit 0a6f175 gave 0.0445 at tt and
0.0437 at slow against the 0.05 of both rows, and 90 samples at tt 0.0422
(section 11.6).

The wake-up at the slow crossing moved from 208.1 to 202.9 us with the
resized ring and reads 203.3 us in the CI run of commit 0a6f175, 9.2 us under
the 212.5 us of ready_time_slow_vddl_1v32. ``make ready-mismatch`` (30
samples there) gave a mean plus three sigma of 220.6 us against 250 us on
commit dffbec4 and was not run again after the en-low repair.

The tempco of single samples reaches 194.7 ppm/C in CI's 30 samples and in
90 samples run outside CI (section 11.6), against 250 ppm/C.

CI's clean-clone run of commit 0a6f175 took 2319 s with the machine to
itself, and its benches took 213.2 core-minutes, more than twice the 100
aimed at; the en_pulse bench added 46.2 of them. The ring_jitter bench's
trip search fails at slow on the resized ring (section 10.5).

MR is drawn as one 0.5/60 device. Its length has not been checked against the
range over which the kit's hv models were fitted. The kick limiter, once
0.5/400, is now eight 0.5/50 devices in series, and the en_ctrl flag PMOS is
20 um long.
