.. ----------------------------------------------------------------------------
.. datasheet.rst      trickle-refclock hard macro datasheet
.. ----------------------------------------------------------------------------

==========================
trickle-refclock datasheet
==========================

1 Description
=============

trickle-refclock is a hard macro on IHP SG13G2 for the power-management chip
of a piezoelectric energy harvester. It contains a resistorless nanopower
voltage reference and a local clock of about 80 kHz for the storage-capacitor
switch, with a power-down pin and a defined wake-up. After en rises the macro
waits until its reference core conducts with headroom, counts five cycles of
its own ring oscillator and only then raises ready and opens the clock, so
that ready never precedes a settled reference.

The reference core sets the drain-source drop of a deep-triode MOS resistor
with four subthreshold NMOS transistors, so that the threshold voltage cancels
around the loop and the resistor carries a PTAT current without a poly
resistor. The gate of the triode resistor is driven from the output stack,
which tracks the threshold. The same current, mirrored, biases the output
stack and starves the ring oscillator. When the reference settles slowly, the
ring runs slowly too, so one cycle count serves every corner.

Every analog device is an sg13_hv MOS. Capacitors are the kit's MIM
capacitors, and no resistor is used. Nothing is trimmed, and every figure in
this datasheet is untrimmed.

1.1 Block diagram
-----------------

The enable control, the reference core and the up-shifters run on the
harvester rail VDDH. The ring oscillator and the sequencer run on the logic
rail VDDL. Every pin except VDDL is referenced to VDDH.

.. code-block:: text

               harvester rail VDDH                 |        logic rail VDDL
                                                   |
  en ---> en_ctrl ---- en_h, pd_h ---> refcore --> vref
          Schmitt buffer               startup     |
          VDDL-present flag            ptat_core   |
          run_h = en_h and core_ok     vref_stage  |
              and VDDL present          |  |  |    |
          pd_h = not (en_h or run_h)    |  |  |    |
            ^        core_ok, pg        |  |  |    |
            +---------------------------+  |  |    |
                                              +-- ibias (I_S) --> vco
  run_h --> ls_down -------------------------------+-- run_l ---> vco, sequencer
                                                   |
                                                   |   vco -- clk_ring --> sequencer
                                                   |   (bias, five starved (synchroniser,
                                                   |    stages, squarer)   counter, ready,
                                                   |                       clock gate)
  clk   <--- ls_up, low unless run_h <-------------+-- clk_gated -------------+
  ready <--- ls_up, low unless run_h <-------------+-- ready -----------------+

1.2 Blocks
----------

The blocks are listed below with their sources. Leaf cells are xschem
schematics, and the levels above them are SPICE subcircuits.

.. list-table::
   :header-rows: 1
   :widths: 16 10 44 30

   * - Block
     - Rail
     - Function
     - Source
   * - en_ctrl
     - VDDH
     - Schmitt buffer of en, VDDL-present flag, run_h and pd_h
     - ``xschem/en_ctrl.sch``
   * - startup
     - VDDH
     - Kick out of the zero-current state, core_ok once the core has headroom
     - ``xschem/startup.sch``
   * - ptat_core
     - VDDH
     - Threshold-cancelling loop, triode MOS resistor, PMOS mirror on pg
     - ``xschem/ptat_core.sch``
   * - vref_stage
     - VDDH
     - Subthreshold stack with ratioed pairs, gives vref and the gate of MR
     - ``xschem/vref_stage.sch``
   * - refcore
     - VDDH
     - startup, ptat_core and vref_stage, drawn as one layout
     - ``spice/refcore.spice``, ``layout/refcore.tcl``
   * - vco
     - VDDL
     - Bias mirror, five starved stages, Schmitt squarer
     - ``spice/vco.spice`` over ``xschem/vco_bias.sch``,
       ``xschem/vco_stage.sch``, ``xschem/vco_squarer.sch``
   * - ls_down
     - VDDL
     - run_h down to run_l
     - ``xschem/ls_down.sch``
   * - ls_up
     - VDDH
     - clk and ready up to VDDH, each held low unless run_h
     - ``xschem/ls_up.sch``
   * - sequencer
     - VDDL
     - Reset synchroniser, wake-up counter, ready flag, clock gate
     - ``rtl/sequencer.sv``, synthesised onto sg13g2_stdcell

2 Pins
======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDH
     - supply
     -
     - Harvester rail, 1.6 to 3.3 V
   * - VDDL
     - supply
     -
     - Logic rail, 1.08 to 1.32 V
   * - VSS
     - ground
     -
     - Common ground and substrate
   * - en
     - input
     - VDDH
     - High runs the macro, low is power-down
   * - vref
     - output
     - VDDH
     - Reference voltage, pulled to VSS in power-down
   * - clk
     - output
     - VDDH
     - Low until ready, then the ring clock
   * - ready
     - output
     - VDDH
     - High once the wake-up count has ended, low in power-down and
       whenever either rail is missing

3 Operating conditions
======================

The macro is specified over the conditions below. The three sign-off corners
are tt (VDDH 2.0 V, 27 C, VDDL 1.2 V), slow (ss, 1.6 V, 0 C, VDDL 1.08 V,
capacitors wcs) and fast (ff, 3.3 V, 70 C, VDDL 1.32 V, capacitors bcs).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDH
     - 1.6
     - 2.0
     - 3.3
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Load on vref (MIM capacitor, no DC load)
     -
     - 0.5
     -
     - pF
   * - Load on clk and ready (hv inverter n 2/0.6, p 4/0.5, and wiring)
     -
     - 100
     -
     - fF

en is driven by an hv inverter on VDDH with 20 ns edges in every testbench.

4 Electrical characteristics
============================

@ELECTRICAL@

5 Wake-up
=========

The wake-up runs in four steps. en rises and en_ctrl releases the clamps of
the core. The start-up circuit kicks the core out of its zero-current state
and turns off once the core conducts. core_ok rises when the core carries its
current with headroom, and run_h then rises if VDDL is present. run_l releases
the ring and the reset synchroniser, and after the two synchroniser cycles the
counter counts five ring cycles. ready then rises, the clock gate opens on the
next clock-low phase, and the counter's clock stops.

The wake-up time is t_ready = t_core_ok + (COUNT + 2) / f with COUNT = 5. The
ring is held until core_ok, so no cycle of the start-up phase is counted, and
vref settles within 1 % before core_ok at every corner.

.. image:: wakeup_tt.png

@WAKEUP@

6 Power-down
============

When en falls, en_ctrl drops run_h first, so ready and clk fall on VDDH and
the sequencer is reset through ls_down. pd_h, a NOR of en_h and run_h, rises
only after run_h has fallen and then clamps every PMOS gate of the core to
VDDH, every NMOS gate to VSS and vref to VSS. The ring is clamped with its
squarer output low. No node on either rail floats in power-down.

@POWERDOWN@

7 Reference
===========

vref is set by the output stack, whose ratioed pairs add PTAT terms to one
diode-connected gate-source voltage until vref lies near the threshold voltage
extrapolated to 0 K. The curves below show vref over temperature and over
VDDH at the three corners.

.. image:: vref_temperature.png

.. image:: vref_vddh.png

@REFERENCE@

8 Oscillator
============

The ring has five identical current-starved stages on VDDL, each starved by
I_S mirrored from the core and loaded by a 3.2 um square MIM capacitor. Each
stage holds its output high while run_l is low, and the Schmitt squarer then
holds clk_ring low. The frequency is f = 1 / (5 (t_r + t_f)), where t_r and
t_f are the rise and fall times of one loaded stage at I_S. The curves below
show the ring's frequency at tt over temperature and over VDDL.

.. image:: vco_sweep.png

@OSCILLATOR@

9 Mismatch and crossings
========================

@MISMATCH@

.. image:: mismatch.png

@CROSSINGS@

10 Behavioural model
====================

@MODEL@

11 Sequencer
============

@SEQUENCER@

12 Layout
=========

@LAYOUT@

.. image:: refcore_layout.png

13 Application notes
====================

13.1 Loads
----------

vref has no DC drive. Its source is a diode-connected stack fed by about
15 nA, so it must see only a capacitive load such as a comparator gate. The
macro was simulated with 0.5 pF on vref, which also filters the supply.
A resistive load of 100 Mohm would already draw about 10 nA and pull vref
down. clk and ready are CMOS outputs on VDDH that were simulated with an hv
inverter and 100 fF each.

13.2 Supply sequencing
----------------------

en should rise after VDDH has passed 1.6 V and VDDL is within its range. The
macro tolerates other orders. With en tied to VDDH during a slow VDDH ramp,
core_ok waits until the core has headroom. With VDDL arriving after en, run_h
waits for the VDDL-present flag. In both cases ready and clk stay low until
both rails and the core are in order.

13.3 Logic rail absent
----------------------

When VDDL is missing, the VDDL-present flag holds run_h low, so ready and clk
are held low on VDDH by the up-shifters while the reference still runs. When
VDDL is lost during operation, ready and clk fall and the count restarts once
VDDL returns. In power-down with VDDL off, the macro draws only leakage from
VDDH.

14 Limitations
==============

@LIMITATIONS@
