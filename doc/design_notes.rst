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
