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
waits until its reference core conducts with headroom, counts three cycles of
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
     - Schmitt buffer of en, VDDL-present comparator, run_h and pd_h
     - ``xschem/en_ctrl.sch``
   * - startup
     - VDDH
     - Kick out of the zero-current state, re-armed with the core_ok timer
       cleared on every low of en before pg is pulled up, core_ok once the
       core has headroom, dropped by a VDDH level sense or a two-way VDDH
       slew sense
     - ``xschem/startup.sch``
   * - ptat_core
     - VDDH
     - Threshold-cancelling loop, triode MOS resistor, PMOS mirror on pg
     - ``xschem/ptat_core.sch``
   * - vref_stage
     - VDDH
     - Subthreshold stack with ratioed pairs, gives vref and the gate of MR;
       its followers' drains sit on a clamped node vb held from VSS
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
     - clk and ready up to VDDH, each held low unless run_h and one input
       is high
     - ``xschem/ls_up.sch``
   * - sequencer
     - VDDL
     - Reset synchroniser, wake-up counter, ready flag, clock gate
     - ``rtl/sequencer.sv``, synthesised onto sg13g2_stdcell

1.3 Schematics
--------------

The leaf schematics follow, printed by ``make schematic-plots`` from the
xschem sources. Each device carries its size and the reason for it.

.. image:: schematics/en_ctrl.png

.. image:: schematics/startup.png

.. image:: schematics/ptat_core.png

.. image:: schematics/vref_stage.png

.. image:: schematics/vco_bias.png

.. image:: schematics/vco_stage.png

.. image:: schematics/vco_squarer.png

.. image:: schematics/ls_down.png

.. image:: schematics/ls_up.png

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
     -
     - 0.5
     - pF
   * - Load on clk and ready (hv inverter n 2/0.6, p 4/0.5, and wiring)
     -
     - 100
     -
     - fF

en is driven by an hv inverter on VDDH with 20 ns edges in every testbench.

4 Electrical characteristics
============================

The figures below come from the ``signoff run`` of
``signoff/trickle_refclock.toml`` in ``.ci/run`` on a clean clone of commit 0a6f175 of this
step, from the bench named in each row. Source E means that the
reference core is its extracted layout and every other block a schematic with
estimated wire loads, which is how every bench of that run simulates the
macro. Source S means the reference core's three schematic leaves, which the
loop bench joins itself because it breaks nets inside the drawn core. Source M
is the real-number model and source L the logic in Icarus or the OpenROAD
flow. Limits are those of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 8 18

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Bench
   * - Enable to ready
     - at most 250 us
     - 146.0 us
     - 197.4 us
     - 140.4 us
     - E
     - wakeup
   * - vref from final when ready rises
     - at most 1 %
     - 0.0095 %
     - 0.0027 %
     - 0.0075 %
     - E
     - wakeup
   * - vref within 1 % of final, from en
     -
     - 40.1 us
     - 96.0 us
     - 42.8 us
     - E
     - wakeup
   * - First ring edge, from en
     -
     - 98.5 us
     - 139.8 us
     - 89.4 us
     - E
     - wakeup
   * - Core start-up on 1 us and 1 ms ramps and on en
     - passes
     - passes
     - passes
     - passes
     - E
     - startup
   * - vref at 27 C, VDDH 2.0 V (not bound)
     -
     - 0.967 V
     - 1.009 V
     - 0.922 V
     - E
     - tempco
   * - Temperature coefficient, box method, 0 to 70 C
     - at most 250 ppm/C
     - 21.7 ppm/C
     - 18.3 ppm/C
     - 26.6 ppm/C
     - E
     - tempco
   * - Line sensitivity, VDDH 1.6 to 3.3 V
     - at most 1 %/V
     - 0.087 %/V
     - 0.080 %/V
     - 0.098 %/V
     - E
     - line
   * - PSRR at 100 Hz (stretch)
     - at least 40 dB
     - 62.2 dB
     - 59.5 dB
     - 55.1 dB
     - E
     - psrr
   * - Loop gain, vref to MR gate loop broken at vg, largest magnitude
     - at most 0.5
     - 0.316
     - 0.320
     - 0.310
     - S
     - loop_gain
   * - Loop gain, mirror loop broken at pg, largest magnitude
     - at most 0.5
     - 0.505
     - 0.509
     - 0.496
     - S
     - loop_gain
   * - Active current after ready, VDDH and VDDL summed, 2.0 V, 27 C
     - at most 0.6 uA
     - 0.214 uA
     -
     -
     - E
     - current
   * - Active current after ready at VDDH 3.3 V
     -
     - 0.247 uA
     -
     - 0.421 uA
     - E
     - current
   * - VDDH current in power-down, 70 C
     - at most 20 nA
     - 0.038 nA
     - 0.021 nA
     - 0.210 nA
     - E
     - powerdown
   * - VDDL leakage in power-down, 70 C (not bound)
     -
     - 13.3 nA
     - 1.2 nA
     - 97.6 nA
     - E
     - powerdown
   * - Ring frequency
     - 50 to 150 kHz
     - 83.6 kHz
     - 69.4 kHz
     - 77.9 kHz
     - E
     - vco
   * - Model ring frequency against the transistor ring
     - at most 3 %
     - 0.27 %
     - 0.18 %
     - 1.16 %
     - M
     - model
   * - Sequencer bench failures, unknown outputs after reset
     - 0
     - 0, 0
     -
     -
     - L
     - sequencer, sequencer_reset
   * - Sequencer setup and hold slack, worst of slow and fast, 5 % derate
     - at least 0 ns
     - 1797.9 ns, 0.118 ns
     -
     -
     - L
     - flow
   * - Routing violations of the sequencer
     - 0
     - 0
     -
     -
     - L
     - flow

The active current is the steady current after ready, averaged over whole
clock periods. From en to ready the macro draws more, because the inverter of
the core_ok timer (MPO over MNO) conducts while its input tm ramps on CT, and
the kick's inverter while st ramps on CS.

Both self-biased loops are positive-feedback loops whose gain falls 3 dB
between 20 and 30 kHz without a peak, so the worst magnitude is the DC value
and no phase margin exists to quote. The noise of vref is given in section
7.1 and the clock's period jitter, an estimate from ``.noise``, in section
8.1.

5 Wake-up
=========

The wake-up runs in four steps. en rises and en_ctrl releases the clamps of
the core. The start-up circuit kicks the core out of its zero-current state
and turns off once the core conducts. core_ok rises when the core carries its
current with headroom, and run_h then rises if VDDL is present. run_l releases
the ring and the reset synchroniser, and after the two synchroniser cycles the
counter counts three ring cycles. ready then rises, the clock gate opens on the
next clock-low phase, and the counter's clock stops.

The wake-up time is t_ready = t_core_ok + (COUNT + 2) / f with COUNT = 3. The
ring is held until core_ok, so no cycle of the start-up phase is counted, and
vref settles within 1 % before core_ok at every corner.

The times of the wake-up at the three corners follow, from the wakeup bench
of the ``signoff run`` of ``.ci/run`` and, for core_ok, from the model bench
of the same run (source E). All are counted from en rising.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event
     - tt
     - slow
     - fast
   * - vref within 1 % of final
     - 40.1 us
     - 96.0 us
     - 42.8 us
   * - core_ok
     - 95.0 us
     - 135.2 us
     - 87.1 us
   * - First ring edge
     - 98.5 us
     - 139.8 us
     - 89.4 us
   * - ready
     - 146.0 us
     - 197.4 us
     - 140.4 us

.. image:: wakeup_tt.png

The plot above is the tt wakeup run of the same ``signoff run`` (source E).
en rises at 10 us. The ring starts at core_ok, ready rises after five ring
cycles (two of the synchroniser and three counted) and clk follows from the
next clock-low phase. ready follows vref's 1 % settling by 106 us at tt,
101 us at slow and 98 us at fast. At the slowest crossing of the ranges (ss,
0 C, VDDH 1.6 V, VDDL 1.32 V), where the ring runs slowest, ready comes
203.3 us after en (own row ready_time_slow_vddl_1v32 of the same run), and
30 mismatch samples there, run on the design before the en-low repair, gave
a mean of 203.7 us, a sigma of 5.65 us and a mean plus three sigma of
220.6 us (``make ready-mismatch``, design review
section 4).

6 Power-down
============

When en falls, en_ctrl drops run_h first, so ready and clk fall on VDDH and
the sequencer is reset through ls_down. pd_h, a NOR of en_h and run_h, rises
only after run_h has fallen and then clamps every PMOS gate of the core to
VDDH, every NMOS gate to VSS and vref to VSS. The ring is clamped with its
squarer output low. No node on either rail floats in power-down.

In power-down the macro draws 0.038 nA from VDDH at tt and 70 C and
0.210 nA at fast (source E, powerdown bench, from a transient with en low).
The kit's models leave out GIDL, which these figures therefore lack. The
logic rail leaks 13.3 nA at tt and 97.6 nA at fast, mostly in the flip-flops
and the latch of the sequencer, and that figure is reported, not bound. When
en falls on a running macro, ready and clk fall 99 ns (tt), 212 ns (slow)
and 34 ns (fast) before vref leaves its 1 % band, from the power-down order
runs on the extracted core (``make review-r12``, design notes, section 11.1).

Every low of en, however short, starts a fresh wake-up. en_h clears the
kick's capacitor CS at once, which arms the kick and, through kn, clears the
core_ok timer, and only then may the start-up circuit pull pg to VDDH and
stop the core. A low that ends sooner leaves the core conducting while the
kick, the timer and the count run again. The table below gives the time from
en's return to ready, and vref's distance from its settled value as ready
rises, for lows of en given with ready high (en_pulse bench of the same
``signoff run``, source E).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Low of en
     - tt
     - slow
     - fast
   * - 50 ns
     - 105.1 us, 0.037 %
     - 125.4 us, 0.026 %
     - 126.3 us, 0.0059 %
   * - 300 ns
     - 145.3 us, 0.0013 %
     - 159.0 us, 0.0021 %
     - 140.2 us, 0.0015 %
   * - 1 us
     - 145.8 us, 0.0013 %
     - 196.8 us, 0.00030 %
     - 140.3 us, 0.0014 %

Lows of 25 ns, 150 ns and 3 us gave ready 105.1 to 197.0 us after en's
return, with vref at most 0.037 % from its settled value (``make
review-en-pulse``, source E).

7 Reference
===========

vref is set by the output stack, whose ratioed pairs add PTAT terms to one
diode-connected gate-source voltage until vref lies near the threshold voltage
extrapolated to 0 K. The curves below show vref over temperature and over
VDDH at the three corners.

.. image:: vref_temperature.png

.. image:: vref_vddh.png

Both curves come from the ``signoff run`` of ``.ci/run`` (source E). The
temperature curve is the tempco bench, the conducting operating point at each
of nine temperatures at VDDH 2.0 V, with the core current checked at each.
vref is curved with its maximum near 27 C at every corner, which is the
residue of the threshold cancellation. The VDDH curve is the line bench, a DC
sweep of VDDH from 1.6 to 3.3 V in 10 mV steps from the conducting operating
point at 1.6 V. With the followers' drains on vb the line is 0.08 to
0.10 %/V.

7.1 Noise
---------

The noise bench runs ``.noise`` on the extracted core at its operating point,
with vref loaded by its 18.26 um square MIM capacitor and the output taken at
vref (input source VDDH's). The table below gives the output noise density
at two spot frequencies and the noise integrated from 0.1 to 10 Hz, from the
``signoff run`` of ``.ci/run`` (source E, stretch rows without a limit).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Output noise of vref
     - tt
     - slow
     - fast
   * - Density at 100 Hz
     - 4948 nV/sqrt(Hz)
     - 5116 nV/sqrt(Hz)
     - 4790 nV/sqrt(Hz)
   * - Density at 1 kHz
     - 3666 nV/sqrt(Hz)
     - 3784 nV/sqrt(Hz)
     - 3568 nV/sqrt(Hz)
   * - 0.1 to 10 Hz, rms
     - 84.2 uV
     - 87.2 uV
     - 80.9 uV

The largest contributions at tt come from the nb diode M1, its mirror MP1,
and MPT and MPA2 of the stack, read from one ``.noise`` run outside the bench.

8 Oscillator
============

The ring has five identical current-starved stages on VDDL, each starved by
I_S mirrored from the core and loaded by a 3.2 um square MIM capacitor. The
NMOS starving device MNS (6.4/8.5) mirrors ibias from MNB (20/20) at a W/L
ratio of 0.75, and the PMOS starving device MPS (3.2/3.2) mirrors pbias from
the 7/14 diode, which MNM (11/20) feeds with 0.55 I_S, so the PMOS side runs
at about 1.1 I_S. The sizes put the area where the frequency's mismatch
weighs (section 9). While
run_l is low, stage 1 is held high and the other stages settle to alternate
levels behind it, so the ring always starts from one state, and the Schmitt
squarer holds clk_ring low. The period is the sum of the stage delays,
4 (t_r + t_f) + t_r1 + t_f1, where t_r and t_f are the rise and fall delays of
one stage loaded by the next at I_S, and t_r1 and t_f1 those of stage 1,
which also drives the squarer. The curves below show the ring's frequency at
tt over temperature and over VDDL.

.. image:: vco_sweep.png

The sweep comes from ``make datasheet-runs`` at tt on commit 0a6f175 (source
E, vco bench, which starts from the settled core with the ring held): the
ring runs at 80.6, 84.1 and 84.7 kHz at 0, 35 and 70 C, and at 96.1, 83.6
and 72.0 kHz with VDDL at 1.08, 1.2 and 1.32 V. The ring's swing still
follows VDDL, about -120 %/V at tt, because no local ring rail was built.
Both VDDL crossings stay inside the 50 to 150 kHz row, with 109.1 kHz at ff,
70 C, VDDL 1.08 V and 66.1 kHz at ss, 0 C, VDDL 1.32 V (``make review-r9``
on the resized ring, schematic refcore), and 106.3 and 63.9 kHz with the
extracted refcore in the same decks.

8.1 Period jitter
-----------------

ngspice's devices make no noise in a transient, so the period jitter is an
estimate from ``.noise``, not a simulated jitter. The ring_jitter bench holds
one stage at its trip point (input at the level where its output crosses
VDDL/2, biased by vco_bias from a core of its own and loaded by a second
stage) and integrates its output noise from f_low = 1/(2 pi^2 t_d) upward,
with t_d one tenth of the period, which counts the noise gathered on the
node during one stage delay and leaves out the slow wander of the frequency.
That noise over the slope of a running ring's edge at VDDL/2 gives the timing
error of one edge, and ten edges summed as independent give the period's.
The table below is from the ``signoff run`` of ``.ci/run`` (source E, ring
schematic, stretch rows).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Estimate
     - tt
     - slow
     - fast
   * - Period jitter, rms
     - 20.2 ns
     - not measured
     - 24.2 ns
   * - Relative to the period
     - 1685 ppm
     - not measured
     - 1884 ppm

Both branches conduct at the held trip point, which overstates the noise of
a switching edge. The shared bias (MNB and the core's MPB) is common to every
stage, so the sum of independent edges understates its part, which was about
30 % of the noise power at 100 kHz at tt in a run made before the ring's bias
devices were resized. The falling edges are about half as steep as the
rising ones and set most of the figure.

9 Mismatch and crossings
========================

Mismatch is simulated with the kit's statistical models and fixed seeds, 30
samples at the typical corner and, for the ring, 30 more at the slow corner,
in the ``signoff run`` of ``.ci/run`` (source E). The table gives the results
of that run, and the histograms below show the tempco and the ring frequency
of every typical sample.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Limit
     - 30 samples
   * - Ring frequency, sigma over mean, tt
     - at most 0.05
     - 0.0445 (75.2 to 94.2 kHz)
   * - Ring frequency, sigma over mean, slow (own row)
     - at most 0.05
     - 0.0437 (63.2 to 78.2 kHz)
   * - Temperature coefficient, each sample
     - at most 250 ppm/C
     - 16.1 to 194.7 ppm/C
   * - Line sensitivity, each sample
     - at most 1 %/V
     - 0.070 to 0.093 %/V
   * - vref at 27 C, sigma over mean (not bound)
     -
     - 0.0141

The ring's spread is budgeted by device group from ``make vco-contrib``,
which runs the vco bench over 30 samples at tt with one group's mismatch at
a time. The table below gives each group's share on the resized ring and
before it (design notes, section 10.4).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Group
     - Devices
     - Before
     - Now
   * - Core current I_P
     - refcore except MPB
     - 3.89 %
     - 3.91 %
   * - I_S source
     - MPB 3/20 of ptat_core
     - 1.09 %
     - 1.10 %
   * - Bias diode of both ring sides
     - MNB 20/20 (10/10)
     - 2.27 %
     - 1.14 %
   * - PMOS side of the chain
     - MNM 11/20, diode 7/14 (5/20, 5/20)
     - 1.10 %
     - 0.88 %
   * - Starving devices
     - MNS 6.4/8.5 (3.2/3.2), MPS 3.2/3.2
     - 1.73 %
     - 0.98 %
   * - Every other device
     -
     - not measured
     - 0.57 %

By hand with the kit's coefficients (7 mV um for hv NMOS and 4.5 mV um for
hv PMOS in weak inversion, the weights of the ring's chain as in the plan),
the budget is 3.96 %, against 4.62 % before the resize, with the core's
3.2 % unchanged. In the contribution runs the ring's own chain now adds
1.8 % in quadrature, against 3.1 % before, and the core current's share of
3.9 % sets the spread. The groups sum in
quadrature to 4.45 %, over the 4 % aimed at, while the run with every device
at once gave 3.43 %. Each group's 30 samples know its sigma to about 13 %. With 90 samples at tt the
core group alone gave 3.57 % and every device 3.62 %, for a sum of 4.16 %. The vco bench now draws
each sample's devices in a new order, because its run_h inverter stands
ahead of the core, so its samples differ from those of the runs before.
The quiet supply of the stack's followers took the reference's own spread at
27 C from 0.0123 to 0.0087 in the CI runs of that time.

The devices that the en-low repair added to the start-up circuit (section 6)
change the order in which the extracted core lists its devices, and the
kit's mismatch draws follow that order, so the 30 samples of this CI run are
drawn anew. The new devices carry no current into the core while it runs,
and in the sample with the largest tempco, cutting their drains from pg and
st left tempco and vref the same to the printed digit. 90 samples at tt,
run outside CI with ``signoff sim`` on this design and on the design before
the repair, give the table below (source E, design notes, section 11.6).
Sample 66 gives no tempco in either design, because its operating point at
0 C falls into the core's zero-current state; in a transient with VDDH
ramped in 1 us at 0 C its core started.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - 90 samples at tt
     - Before the repair
     - This design
   * - Ring frequency, sigma over mean
     - 0.0362
     - 0.0422
   * - Temperature coefficient, 89 samples
     - 14.9 to 105.4 ppm/C
     - 14.4 to 194.7 ppm/C
   * - Samples over 120 ppm/C
     - 0
     - 5
   * - vref at 27 C, sigma over mean
     - 0.0114
     - 0.0131

The spread of the core current is set mostly by the stack sinks MS1 to MS3,
which are therefore built as two parallel strings of two series units each.

.. image:: mismatch.png

The crossings of the specified ranges were run once outside CI with ``make
crossings`` (source E) and every run met its rows. The wake-up figures below
are from that run, made with COUNT = 5 before this step. With COUNT = 3 the
columns that bind were run again, and ready came at 182.2 us (ss, 70 C) and
122.3 us (ff, 70 C, VDDL 1.08 V) with CT at 13.5 um, and at 204.2 us (ss,
0 C, VDDL 1.32 V) in the CI run with CT back at 14 um (design notes, section
7.11). The design review records every run in full.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Crossing
     - Ring
     - vref settled
     - ready
   * - ss, 70 C, VDDH 1.6 V, VDDL 1.08 V
     - 85.0 kHz
     - 111.3 us
     - 205.7 us
   * - ff, 0 C, VDDH 1.6 V, VDDL 1.32 V
     - 71.6 kHz
     - 76.7 us
     - 179.8 us
   * - ss, 0 C, VDDH 1.6 V, VDDL 1.32 V
     - 59.9 kHz
     - 97.8 us
     - 232.7 us
   * - ff, 70 C, VDDH 3.3 V, VDDL 1.08 V
     - 105.5 kHz
     - 32.0 us
     - 141.3 us
   * - sf, VDDH 3.3 V, VDDL 1.08 V, 0 C and 70 C
     - 79.0 and 90.2 kHz
     - 39.4 and 38.9 us
     - 191.6 and 185.0 us
   * - fs, VDDH 3.3 V, VDDL 1.08 V, 0 C and 70 C
     - 94.8 and 107.9 kHz
     - 32.9 and 32.1 us
     - 142.2 and 140.1 us
   * - ss, capacitors bcs, 0 C, VDDH 1.6 V, VDDL 1.08 V
     - 78.4 kHz
     - 106.0 us
     - 204.9 us
   * - ff, capacitors wcs, 70 C, VDDH 3.3 V, VDDL 1.32 V
     - 66.8 kHz
     - 37.5 us
     - 193.1 us

With VDDH ramped to 1.6 V over 10 ms and en tied high (ss, 0 C), ready rose
at VDDH 1.53 V with vref 0.021 % from its final value. With en falling over
1 us (ff, 70 C, 3.3 V), ready fell 0.60 us after en began to fall.

10 Behavioural model
====================

The real-number model, ``model/trickle_refclock.sv``, has the macro's pins
(VDDH, VDDL, VSS and vref as real, en, clk and ready as logic) and contains
the real ``rtl/sequencer.sv``. It runs in Icarus and lints clean in Verilator
(``make lint``, with the latch style of the sequencer waived). Its equations
are listed below.

* I_S = I_S0 ((T + 273.15) / (T0 + 273.15))^k (1 + a (VDDH - VDDH0)), and
  I_P = I_S / m.
* vref = vref0 + c1 (T - T0) + c2 (T - T0)^2 + b (VDDH - VDDH0), reached
  exponentially after en with a delay and a time constant that scale as 1/I_S,
  and pulled to VSS after en falls.
* core_ok rises t_core_ok (scaled as 1/I_S) after en, lengthened by
  t_ok_low per volt of VDDH below VDDH0 and by t_ok_high per volt above it,
  run_h = en and core_ok and VDDL above its flag threshold.
* Each ring stage inverts the previous one after t_r or t_f, scaled by I_S0/I_S,
  so f = 1 / (4 (t_r + t_f) + t_r1 + t_f1), where stage 1 also drives the
  squarer. This is never taken from a DC switching level.

None of the 23 parameters is typed in. The command bench ``model``
(``scripts/model_bench.py``) simulates, at each corner, en_ctrl and the
extracted refcore through their enable transient, the vco's own bias leaf fed
by the core's ibias, and a chain of vco_stage leaves taken from the netlist
(a driver stage, the measured stage, the stage that also drives the squarer
and its load). The core is also run alone at VDDH 1.6 and 3.3 V and at the
corner's own VDDH, at 0, 35 and 70 C, and with VDDL ramped, which gives the
line terms a and b, the temperature terms and the two core_ok slopes, each
slope through the outermost point on its side (0 where the corner's VDDH is
that point). It writes the parameter file, runs the model in Icarus, runs
the transistor ring and prints the model's error on the ring frequency, which
is the row model_vco_agreement. The comparison of the wake-up costs one
whole-macro run a corner, so it is ``make model-check``, whose latest run gave
the table below (model against the wakeup bench, source M against source E,
with COUNT = 3). The last two rows take the typical parameter file to VDDH
1.6 and 3.3 V and compare the model's ring with the clock of the wakeup run.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 12 12 12 12 12

   * - Point
     - Ready, model
     - Ready, transistors
     - Difference
     - vref at ready, model
     - vref at ready, transistors
     - Ring, model
     - Ring, transistors
   * - tt
     - 147.2 us
     - 149.0 us
     - -1.22 %
     - 0.9668 V
     - 0.9670 V
     - 78.66 kHz
     - 78.35 kHz
   * - slow
     - 198.2 us
     - 201.4 us
     - -1.57 %
     - 1.0080 V
     - 1.0081 V
     - 65.10 kHz
     - 64.75 kHz
   * - fast
     - 139.9 us
     - 140.6 us
     - -0.56 %
     - 0.9217 V
     - 0.9218 V
     - 77.38 kHz
     - 76.61 kHz
   * - tt, 1.6 V
     - 169.5 us
     - 172.4 us
     - -1.70 %
     - 0.9665 V
     - 0.9665 V
     - 78.29 kHz
     - 77.92 kHz
   * - tt, 3.3 V
     - 150.4 us
     - 151.3 us
     - -0.65 %
     - 0.9679 V
     - 0.9680 V
     - 79.84 kHz
     - 79.57 kHz

core_ok's VDDH slopes are fitted at each corner from the core's own runs at
1.6 and 3.3 V. At tt the transistors' core_ok comes 24 % later at 1.6 V than
at 2.0 V and 3 % later at 3.3 V, because the headroom sense holds core_ok at
the bottom of the range, so t_ok_low is 0.58 per volt and t_ok_high 0.05 per
volt there (fitted on the design before this step). In the latest run, the
model's ready is within 1.7 % at both ends of the VDDH range and within
1.6 % at the corners, and vref and the ring follow VDDH within 0.5 %. That
run predates the en-low repair of section 6 and was not made again. Before the slopes
the model's core_ok grew as VDDH and its ready was 25.6 % early at 1.6 V and
36.6 % late at 3.3 V.

The model's stage delays carry no VDDL term, so its ring is exact only at the
VDDL of its block runs. At both VDDL crossings the model bench was run once at
that VDDL and agreed within 1.11 % (ss, 0 C, VDDL 1.32 V) and 0.57 % (ff,
70 C, VDDL 1.08 V).

11 Sequencer
============

The sequencer (``rtl/sequencer.sv``, COUNT = 3) is synthesised by Yosys onto
sg13g2_stdcell (20 cells), and the whole-macro benches simulate that netlist
as kit cells. Its registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Register
     - Bits
     - Function
   * - sync
     - 2
     - Reset synchroniser on the counter clock, cleared by run_l
   * - count
     - 3
     - Wake-up counter, holds at COUNT - 1 once ready is set
   * - ready
     - 1
     - Ready flag, set after COUNT counted cycles
   * - gate_open
     - 1
     - Clock-gate latch, follows ready while clk_ring is low, cleared by run_l

The counter's clock is clk_ring gated by the complement of gate_open, so it
stops once ready is set. Three checks were run in the ``signoff run`` of
``.ci/run`` (source L). The self-checking bench (``benches/sequencer_tb.sv``)
runs the RTL around the real-number model with its ring set to 50 kHz, the
specification's floor, and checks the count, that clk stays low before ready
and then follows clk_ring with no short pulse, that ready and clk clear within
one ring period when run_l falls in a clock-high and in a clock-low phase, a
second wake-up, and that vref is within 1 % of final at every ready. It reports
0 failures. The reset test (``benches/sequencer_reset_tb.sv``) holds clk_ring
high and run_l low from time zero and reports 0 unknown output samples on the
RTL and on the gate netlist with the kit's cell models. The kit's stock
OpenROAD flow (``scripts/flow.sh``, corners slow and fast, 5 % derate, clk_ring
constrained at 6.0 us against the fastest allowed period of 6.67 us) routes
the synthesised netlist with 0 violations, 1797.9 ns of setup slack and
0.118 ns of hold slack. The clock tree adds 17 buffers that the whole-macro
benches do not simulate.

12 Layout
=========

The reference core (startup, ptat_core and vref_stage) is drawn by
``layout/refcore.tcl`` in Magic from the kit's device generators. It measures
148.2 um by 97.2 um, 14399 um2, with the MIM capacitors over the devices.
The ``signoff run`` of ``signoff/refcore.toml`` in ``.ci/run`` found zero DRC
errors in the kit's deck and an LVS match, simulated the extracted core's
start-up at the three corners and measured zero violations of LU.b and of the
wide-line spacing rules with the project's own script, which counts a
substrate tap only where its metal reaches the VSS label. The rest of the macro
(en_ctrl, vco, level shifters, sequencer) is not drawn yet, so the macro has
no overall area.

.. image:: refcore_layout.png

13 Application notes
====================

13.1 Loads
----------

vref has no DC drive. Its source is a diode-connected stack fed by about
15 nA, so it must see only a capacitive load such as a comparator gate. The
wake-up count is set for at most 0.5 pF on vref. ready is a timer and does
not watch vref, so a larger capacitor can let ready rise before vref is
within 1 % of its final value. A resistive load of 100 Mohm would already draw about 10 nA and pull vref
down. clk and ready are CMOS outputs on VDDH that were simulated with an hv
inverter and 100 fF each.

13.2 Supply sequencing
----------------------

en should rise after VDDH has passed 1.6 V and VDDL is within its range. The
macro tolerates other orders. With en tied to VDDH during a slow VDDH ramp,
core_ok waits until the core has headroom. With VDDL arriving after en, run_h
waits for the VDDL-present flag. In both cases ready and clk stay low until
both rails and the core are in order.

13.3 Logic rail absent or lost
------------------------------

When VDDL is missing, the VDDL-present comparator in en_ctrl holds run_h low,
so ready and clk are held low on VDDH by the up-shifters while the reference
still runs. Each up-shifter also forces its output low once neither of its
inputs is high. The comparator's trip levels, measured with VDDL ramping at
about 1 mV/us on the extracted core (``make review-r28``), are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - VDDL falling
     - VDDL rising
     - en_ctrl current
   * - tt
     - 0.864 V
     - 0.894 V
     - 2.03 nA
   * - slow
     - 0.875 V
     - 0.894 V
     - 1.32 nA
   * - fast
     - 0.802 V
     - 0.848 V
     - 2.09 nA

When VDDL is lost while ready is high, ready and clk fall 0.24 us after VDDL
passes 0.95 V in a fall to 0 V in 1 us (0.25 us at slow, 0.28 us at fast),
and 0.51 us after it in a dip to 0.7 V at tt. run_h stays low until VDDL is
back above the rising trip level, so run_l holds the sequencer in reset and
the whole count is made again, about 10 us (tt), 4 us (slow) and 32 us (fast)
after VDDL returns plus the count itself. With VDDL arriving 52 us after en,
ready rose 93.7 us after VDDL, and on a 1 ms VDDL ramp run_h rose at 0.866 to
0.902 V. In power-down with VDDL held at 0 V the macro drew 4.6 pA from VDDH.
These runs are recorded in the design review.

13.4 VDDH sagging below its range
---------------------------------

VDDH is a storage capacitor and normally moves slowly. When it sags below
1.6 V with ready high, core_ok falls and run_h drops ready and clk, and when
VDDH returns the count is made again in full. The slew sense of section 13.5
catches fast falls and a level sense on the core's headroom catches slow
sags. The review runs on the extracted core (``make review-r39``, 1 us edges,
run on this step's design) gave the figures below, where the error is the
largest distance of vref from its settled value while ready was high.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Sag, from the corner's VDDH
     - ready low after
     - vref error
     - Within 1 %
   * - tt, to 1.4 V for 2 us
     - 0.94 us
     - 0.69 %
     - yes
   * - tt, to 1.0 V for 20 us
     - 0.64 us
     - 0.69 %
     - yes
   * - slow, to 1.4 V for 2 us
     - stays high
     - 0.32 %
     - yes
   * - slow, to 1.0 V for 20 us
     - 0.99 us
     - 1.06 %
     - no
   * - fast, to 1.4 V for 2 us
     - 0.40 us
     - 0.75 %
     - yes
   * - fast, to 1.0 V for 20 us
     - 0.35 us
     - 0.75 %
     - yes

At the slow corner the sag to 1.4 V, 0.2 V below the range, trips neither
sense and ready rides it out with vref within 0.32 %. Each run that dropped
ready gave it back after a fresh count. At the
slow corner a fall from 1.6 to 1.0 V in 1 us moves vref by up to 1.06 %
before ready falls, which is open in ``signoff/pending`` (brownout_slow), so
an application that samples vref while VDDH can fall that fast at low
temperature must allow 1.1 % there. The sags to 1.2 V and the 2 us sag to
1.0 V, run on the design before this step, were not run again.

13.5 VDDH ramps inside its range
--------------------------------

VDDH is a storage capacitor: a 1 uF capacitor under a 20 mA burst falls
0.02 V/us. Every PMOS mirror of the macro hangs from pg, which must follow such
a ramp, and the stack's gate nodes must not take charge from it. The macro
holds ready high with vref within 1 % of its line for rising ramps up to
0.1 V/us and falling ramps up to 0.02 V/us at every corner (0.03 V/us at tt
and fast). A slew sense in startup drops core_ok, and so ready and clk, on
faster ramps: falls trip between 0.03 and 0.05 V/us (at the slow corner a
fall of 0.03 V/us trips after 57 us, with vref 0.17 % off) and rises between
0.3 and 1 V/us. run_l then resets the sequencer, and ready returns after a
fresh count once VDDH is steady. The sense keeps no memory of an earlier ramp: 50 us after
an opposite ramp at 0.1 V/us the same ramps trip or hold as from a settled
rail, with vref's error within 0.1 % of the settled case (``make
review-slew``).

The table below gives vref's largest distance from its line (the settled vref
at the same VDDH) while core_ok was high, for ramps between 1.6 and 3.3 V,
and the time from the ramp's start to the trip where core_ok fell. It comes
from ``make slew-curve`` on the extracted refcore with en_ctrl and the two
ls_up gates on pg (refcore-only runs, core_ok standing in for ready, which
follows it within the sequencer's reset path). The run was made on the
design of commit 97a475c, the one of the CI run.

.. image:: vref_slew.png

The plot is drawn from the same run (``make slew-plot``); filled points held
ready, hollow points tripped the sense.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Ramp
     - tt
     - slow
     - fast
   * - rise, 0.01 V/us
     - 0.07 %, held
     - 0.07 %, held
     - 0.08 %, held
   * - rise, 0.03 V/us
     - 0.29 %, held
     - 0.30 %, held
     - 0.30 %, held
   * - rise, 0.1 V/us
     - 0.82 %, held
     - 0.85 %, held
     - 0.82 %, held
   * - rise, 0.3 V/us
     - 1.12 %, held
     - 1.20 %, held
     - 1.10 %, held
   * - rise, 1 V/us
     - 0.95 %, trip at 1.4 us
     - 1.00 %, trip at 1.6 us
     - 0.89 %, trip at 1.2 us
   * - fall, 0.01 V/us
     - 0.05 %, held
     - 0.04 %, held
     - 0.07 %, held
   * - fall, 0.03 V/us
     - 0.23 %, held
     - 0.17 %, trip at 57.1 us
     - 0.15 %, held
   * - fall, 0.1 V/us
     - 0.46 %, trip at 5.3 us
     - 0.44 %, trip at 5.1 us
     - 0.48 %, trip at 5.4 us
   * - fall, 0.3 V/us
     - 0.61 %, trip at 1.6 us
     - 0.55 %, trip at 1.6 us
     - 0.67 %, trip at 1.6 us
   * - fall, 1 V/us
     - 0.60 %, trip at 0.6 us
     - 0.52 %, trip at 0.6 us
     - 0.68 %, trip at 0.6 us

Rises between about 0.2 and 1 V/us move vref 1.0 to 1.2 % before the rise
sense drops ready, which is open in ``signoff/pending`` (vddh_rise_miss), so
an application that samples vref while VDDH can rise that fast must allow
1.2 %. Falls of any slew up to 1 V/us trip with vref within 0.7 %. The own
CI row vddh_slew_ok runs the whole macro at tt through a rise at 0.1 V/us
and a fall at 0.02 V/us with ready high, and a rise at 1 V/us that must drop
ready before vref leaves 1 % and be followed by a fresh count.

14 Limitations
==============

Every row is met in the ``signoff run`` of ``.ci/run`` of this step except
loop_gain_pg at tt and slow, and ``signoff/pending`` lists it with the open
findings of the design review. The following is not modelled or not done.

* Only the reference core is drawn and extracted. en_ctrl, the vco, the level
  shifters and the routed sequencer are simulated as schematics or gate
  netlists with estimated wire loads, and the macro has no top-level layout.
* The kit's models leave out GIDL, so the power-down figures lack it.
* The period jitter is an estimate from ``.noise`` of one held stage
  (section 8.1), because ngspice's devices make no noise in a transient.
* The ring's frequency follows VDDL (about -110 %/V at tt).
* A fall of VDDH from 1.6 to 1.0 V in 1 us at the slow corner moves vref up
  to 1.06 % from its settled value before ready falls (section 13.4).
* Rising VDDH ramps between about 0.2 and 1 V/us move vref 1.0 to 1.2 % from
  its line before ready falls (section 13.5).
* refcore's area (14,399 um2) is over the 12,134 um2 of the macro's
  floorplan sketch since the follower supply, the two-way slew sense, the
  pg shield tracks and the en-low re-arm were added, and the macro's area
  is judged only when the top is placed.
* The mirror loop's gain at pg is 0.505 at tt and 0.509 at slow, over the
  0.5 that both self-biased loops must keep (section 4), on the schematic
  leaves. Both loop gains are measured on the schematic leaves only.
* The model's stage delays have no VDDL term. It is exact at the VDDL of its
  block runs and warns when run at another.
* The length of the triode resistor MR (60 um) has not been checked against
  the range over which the kit's hv models were fitted.
