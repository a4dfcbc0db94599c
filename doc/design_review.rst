.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the design review and their coverage
.. ----------------------------------------------------------------------------

==============================
trickle-refclock design review
==============================

1 Findings
==========

The plan was reviewed by reading and hand calculation before any design work,
and a second reading added S1. A second round (R11 to R20) came from reading
the first cut's netlists and runs, and a third (R21 to R26) from building the
model, the logic benches and the flow. A fourth round (R27 to R39, m7 to m9)
came from reading the landed netlists and layout and from running cases that
no bench ran, such as a lost logic rail and a sagging VDDH, and R40, R41 and
m10 from ramping VDDH inside its range on the drawn core. R42 to R44 and m11
came from the mismatch and run times of the supply-loss step's CI run and from
a floorplan sketch of the macro. Each finding below
gives the failing case, its severity, the fix (or the reason for none) and the
test or run that covers it. Runs named ``make review-*`` are whole-macro runs
recorded in section 2, and ``make crossings`` runs the blocks at the crossings
of section 3. Where a finding is not covered yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - VDDL late or missing while en is high: the sequencer is never reset
       and the up-shifters keep any state, so ready can be high in power-down.
     - Serious
     - en_ctrl gives a VDDL-present flag on VDDH, run_h needs it, and each
       ls_up forces its output low unless run_h.
     - ``make review-r1`` (VDDL 50 us after en, VDDL off): both passed, see
       section 2
   * - R2
     - Slow VDDH ramp (10 ms, ss, 0 C) with en tied high: the count ends
       while the core lacks headroom and ready rises on a low vref.
     - Serious
     - core_ok from the start-up sense and a two-diode headroom replica holds
       the ring and the synchroniser.
     - startup bench (1 ms ramp with en tied high, every corner) and the
       10 ms whole-macro ramp of section 3 (r2_slow_ramp).
   * - R3
     - en droops to about 2 V for 100 ns at ff, 70 C, 3.3 V: the core clamps
       and the down-shifter see different thresholds, so vref collapses
       while ready stays high.
     - Serious
     - One Schmitt-buffered enable net (en_h, pd_h) drives every clamp and
       run_h.
     - ``make review-r3`` (droop to VDDH/2 for 100 ns, tt): passed, en reached 1.0 V, en_h did not trip and ready stayed high on a settled vref.
       The 1 us falling edge at ff, 70 C, 3.3 V passed (section 3,
       r3_en_slow_fall).
   * - R4
     - ls_up at VDDH 3.3 V with VDDL 1.08 V, ss or sf, 0 C: the latch never
       flips and clk sticks.
     - Serious
     - ls_up sized at that pair with long cross-coupled PMOS.
     - ``make review-ls-up`` (VDDH 3.3 V, VDDL 1.08 V, 0 C): flips at ss and
       sf, see section 2
   * - R5
     - en falls during a clock-high phase: a latch gate holds its enable and
       a ring clamped high leaves clk high through power-down.
     - Serious
     - The ring clamp leaves the squarer low, the clock-gate latch is reset
       by run_l and its output is ANDed with the clock.
     - ``make review-r5``: passed, clk and ready held low from 1 us after en
       fell until the next ready. The Icarus reset test (sequencer_reset,
       clock held high and run_l low from time zero, on the RTL and on the
       gate netlist) reads 0 unknown outputs, and the sequencer bench clears
       ready and clk within one ring period in a clock-high and a clock-low
       phase.
   * - R6
     - Bias nodes of the ring charged by I_S alone at the slow corner push
       ready to 290 to 330 us.
     - Serious
     - Small starving devices, matching area in the bias diodes, bias
       diodes never clamped, count started at core_ok.
     - wakeup prints the first ring edge (t_first_edge_us) and ready_time at
       every corner.
   * - R7
     - Cycles counted during start-up at the fast corner bring ready close to
       vref settling.
     - Serious
     - The ring and the synchroniser are held until core_ok.
     - startup and refcore_startup (core current within 10 % of final when
       core_ok rises) and vref_settled_at_ready at every corner, on the
       extracted refcore.
   * - R8
     - A model built on a DC switching level reads 30 to 40 % high at ss,
       0 C.
     - Serious
     - The model takes t_r and t_f of one stage driven by a stage of its own
       kind and loaded by the next, from a transient block run at each
       corner with the core's own I_S (``scripts/model_bench.py``).
     - model_vco_agreement at every corner in CI, and the same bench once
       at both VDDL crossings: 1.11 % at ss, 0 C, VDDL 1.32 V and 0.57 % at
       ff, 70 C, VDDL 1.08 V.
   * - R9
     - A ring whose swing follows VDDL runs at 157 to 165 kHz at ff, 70 C,
       VDDL 1.08 V, so one count cannot fit every corner.
     - Serious
     - Oscillator centred near 82 kHz and COUNT set to 6. The ring's swing
       still follows VDDL (about -107 %/V at tt), so this fix is only partly
       built.
     - vco at the three corners in CI, and vco and wakeup at both VDDL
       crossings on the extracted refcore (section 3). COUNT is now 5
       (design notes, section 5.6), and the slow crossing is kept as the row
       ready_time_slow_vddl_1v32.
   * - R10
     - Core mismatch with VDS(MR) of 50 mV and 50 um2 loop devices puts one
       seed set in three over 5 %.
     - Serious
     - VDS(MR) of 80 to 99 mV over the corners and loop devices near
       100 um2.
     - vco_mismatch, 30 samples at the typical corner on the extracted
       core. It read 0.057 and then 0.050. With the stack sinks built as two
       strings of two units (design notes, section 5.7) it reads 0.038.
   * - m1
     - An hv device with VDDH on its gate and a short channel exceeds the
       kit's gate rating.
     - Minor
     - Every device whose gate can see VDDH, bench loads included, has L of
       at least 0.6 um (NMOS) or 0.5 um (PMOS). Devices whose gates only
       see VDDL use 0.45 um.
     - Read from the netlists. No script checks it yet.
   * - m2
     - A loop sized by n VT ln K for a source-voltage difference runs about
       30 % low.
     - Minor
     - Loop sizes were set from simulation.
     - startup and tempco benches give I_S and vref.
   * - m3
     - The plan's first wake-up table did not match its own formula.
     - Minor
     - The table was rebuilt. Nothing in the design depends on it.
     - None needed.
   * - m4
     - ls_up and the sequencer ran over their current lines.
     - Minor
     - Lines raised to 40 and 30 nA, the counter clock stops after ready.
     - active_current at the typical corner.
   * - m5
     - A whole-macro deck tied to a 1 ns print step would take about
       35 minutes a run.
     - Minor
     - Decks leave the step to ngspice. The tight current tolerances that
       the kit cells need still make one wakeup run about 7 minutes.
     - CI time of ``.ci/run``.
   * - m6
     - The kit's models leave out GIDL, so the power-down figure lacks it.
     - Minor
     - The 20 nA limit is held against a much smaller simulated figure, and
       the datasheet will say that GIDL is not modelled.
     - powerdown at every corner.
   * - S1
     - Rows that the specification binds on extracted transistors (ready
       time, settling before ready, tempco, line) are judged only on the
       schematic. 20 % more wiring capacitance on refcore's nanoampere nodes
       can move settling after ready at ff, 70 C, VDDL 1.08 V.
     - Serious
     - refcore is drawn in Magic Tcl and judged in ``signoff/refcore.toml``
       (DRC, LVS, extraction, its own start-up bench). Every bench of the
       macro now simulates the extracted refcore, so those four rows and
       startup are judged on it.
     - ``signoff run`` of both configurations in CI, and the crossings of
       section 3.
   * - R11
     - VDDH 3.3 V with VDDL present: the flag PMOS with VDDL on its gate
       conducts once VDDH - VDDL passes its threshold, so en_ctrl draws
       150 nA and the macro's active current nearly doubles.
     - Serious
     - The flag's pull-up is a 0.5/20 copy of the core mirror on pg (about
       2.7 nA at any VDDH), a PMOS on en_h holds the flag high in
       power-down, and the flag capacitor returns to VDDH so that the flag
       follows a ramp before the core conducts.
     - Stretch rows active_current_3v3_tt and active_current_3v3_fast
       (0.211 and 0.426 uA in CI, against 0.185 uA at 2.0 V). en_ctrl alone
       draws 2.66 nA at 2.0 V and 2.74 nA at 3.3 V (tt, DC).
       ``make review-r1``: both runs passed again.
   * - R12
     - en falls on a running macro: vref leaves its band 2.8 ns after en
       and ready falls 1.6 ns later.
     - Serious
     - pd_h is a NOR of en_h and run_h. MP5 is in series with a 0.5/20
       pull-up gated by run_h, and a 0.5/0.6 NMOS on run_h is in parallel
       with MN5, so the clamps engage only after run_h has fallen.
     - ``make review-r12`` on the extracted refcore, section 2. Before the
       fix the margins were -2.6, -3.7 and -1.8 ns (tt, slow, fast), after
       it +83.7, +172.3 and +29.6 ns, and on the present core +99.0,
       +211.5 and +33.8 ns.
   * - R13
     - The startup bench probed device currents, whose names die in
       extraction, so its runs would be voided on the extracted refcore.
     - Serious
     - The start-up branch is judged from nets (st, tm, kn) labelled in the
       layout's top cell.
     - startup and refcore_startup on the extracted refcore.
   * - R14
     - startup_kick_open patched only the schematic, so it changed nothing
       simulated once refcore ran from its layout.
     - Serious
     - The patch also moves the kick drain in ``layout/refcore.tcl``, and its
       build remakes netlists and layout.
     - The faults check of ``signoff/trickle_refclock.toml`` in CI.
   * - R15
     - A ring fault moves the model and the transistors together, so it
       cannot fail model_vco_agreement.
     - Serious
     - The fault vco_stage_cap_large (stage capacitors 4.2 um square) is
       aimed at vco_frequency, which it takes to 41.2 kHz at the slow
       corner.
     - The faults check in CI. On the patched copy the model bench at the
       slow corner gave 42.41 kHz against 41.15 kHz for the ring (3.04 %),
       so the model moved with the ring.
   * - R16
     - CI near 49 minutes once the layout, mismatch and faults are added,
       16 of its 22 minutes in vco runs of 230 s.
     - Serious
     - The vco bench loads the ring with the three kit cells that clk_ring
       drives and counts seven cycles once core_ok has risen, which takes 37
       to 47 s a run against 187 to 229 s, with f_khz within 0.15 %.
     - Measured CI time in the README. The model bench compares frequency
       only, and its ready-time and vref comparison is ``make model-check``,
       recorded in the datasheet.
   * - R17
     - Crossings run on the schematic would miss the extraction.
     - Serious
     - Crossings run after the layout on the extracted refcore (``make
       crossings``).
     - Section 3.
   * - R18
     - A miss of an extraction-bound row could slip into pending with CI
       green.
     - Serious
     - ready_time, vref_settled_at_ready, tempco and line_sensitivity are
       not in pending and are met on the extracted refcore.
     - CI.
   * - R19
     - The leaf schematics were grids of devices joined by net labels.
     - Minor
     - Every leaf is drawn and wired. The vco is split into vco_bias,
       vco_stage and vco_squarer under ``spice/vco.spice``. en_ctrl, the
       three vco leaves, ls_up and ls_down are written by committed scripts
       with placements chosen by hand.
     - Reading the schematics, and the PNGs of ``make schematic-plots`` in
       the datasheet. ls_up and ls_down net out device by device as before.
   * - R20
     - ``make wakeup`` failed on a clean machine for want of matplotlib.
     - Serious
     - ``requirements.txt`` is installed by ``make setup``, on which both
       ``make wakeup`` and ``.ci/run`` depend, and CI draws the wake-up plot
       from its own run.
     - ``.ci/run``.
   * - R21
     - The clock-gate latch made transparent while clk_ring is high: clk
       rises in the same high phase that set ready, as a short pulse.
     - Serious
     - The latch follows ready only while clk_ring is low. The slip is
       planted as the fault sequencer_gate_open_high.
     - Sequencer bench (check gate_phase, 3 failures with the fault), and
       the faults check in CI.
   * - R22
     - A clock-gate latch cleared only through its data while clk_ring is
       held high in reset leaves clk_gated unknown.
     - Serious
     - The latch keeps its own reset on run_l (sg13g2_dllrq_1).
     - sequencer_reset on the RTL and on the gate netlist. A copy without
       the latch reset gave 400 unknown samples.
   * - R23
     - With the ring at the specification's floor of 50 kHz and the slow
       corner's core timing, ready comes 249.94 us after en in the model,
       next to the 250 us limit.
     - Minor
     - None. 50 kHz is a bound, not a corner figure. The transistor ring
       runs at 65.5 kHz at the slow corner and ready_time is judged on
       transistors, where it reads 221 us. vref is within 1 % at every
       ready of the 50 kHz case.
     - Sequencer bench (check vref_at_ready) and ready_time at every
       corner.
   * - R24
     - With the run_l hold in every ring stage, the ring is released from all
       nodes high. At the fast corner the squarer drops the first 1.7 us
       pulse and ready comes one cycle late, 6 % after the model's.
     - Minor
     - The hold devices take their own pin hold_l, run_l on stage 1 and VDDL
       on the others, so the held ring sits at alternate levels behind
       stage 1 and starts from one state (design notes, section 6.2).
     - vco and wakeup at every corner in CI, and ``make model-check``
       (model against transistors within 0.9 % at fast).
   * - R25
     - The review runs read every file in ``build/netlist``, and ngspice
       keeps the first definition of a subcircuit, so a stale netlist could
       silently replace a new one.
     - Minor
     - ``scripts/review_run.sh`` reads one netlist for each schematic in
       ``xschem``.
     - ``scripts/review_run.sh benches/vco.sp`` at tt.
   * - R26
     - The routed sequencer contains 17 cells that the clock tree added
       (eight clock buffers, eight delay buffers, one dummy load) and that the
       whole-macro decks do not simulate.
     - Minor
     - The flow starts from the netlist of ``scripts/synth.tcl``, so both
       come from one synthesis, and no logic cell is resized or removed.
       ``scripts/flow.sh`` prints the difference on every run.
     - flow bench in CI.
   * - R27
     - The NMOS guard rings of refcore carry Metal1 and nothing else, so 46
       of its 84 N+ areas lie more than 20 um from a tap joined to VSS. The
       rule script read LU.b as 0 because it counted any p+ outside a well
       as a tie.
     - Serious
     - Every NMOS ring is wired to VSS in ``layout/refcore.tcl``.
       ``scripts/layout_rules.py`` counts a tap only where KLayout's
       LayoutToNetlist traces its metal to a VSS label, and now finds 85 of
       85 taps tied and 0 violations.
     - LU.b row of ``signoff/refcore.toml``, and
       ``tests/test_layout_rules.py`` (a floating ring beside an N+ area
       fails, the same ring wired or joined through a via passes).
   * - R28
     - tt, ready high, VDDL to 0 V for 10 us: the flag node reached only
       0.64 V through its 2.7 nA pull-up, ls_up held clk and ready with
       both inputs low, and the sequencer powered up without reset. On a
       slow VDDL ramp run_h rose at VDDL 0.61 V.
     - Serious
     - The flag is a comparator of VDDL against a threshold-plus-PTAT
       level, falling at 0.80 to 0.88 V and rising at 0.85 to 0.90 V, and
       run_h stays low until it rises, so run_l resets the sequencer on
       every return. ls_up forces its output low when neither input is
       high.
     - ``make review-r28`` at the three corners (section 2) and the own row
       supply_loss_ok in CI.
   * - R29
     - Only the start-up of the self-biased loops is shown, not their
       stability.
     - Serious
     - Judged by the magnitude of the loop gain as in R36.
       ``benches/loop_gain.sp`` breaks both loops by Tian's method on the
       schematic leaves. The vg loop reads 0.316, 0.320 and 0.310 (tt, slow,
       fast). The mirror loop at pg reads 0.505, 0.509 and 0.496, over
       0.5 at tt and slow (design notes, section 10.3).
     - Own rows loop_gain_vg and loop_gain_pg at the three corners in CI.
       loop_gain_pg is open in ``signoff/pending``.
   * - R30
     - Mismatch of the ring was judged only at the typical corner, while
       I_S spreads most at ss, 0 C, 1.6 V (4.4 % against 3.2 %).
     - Serious
     - Own row vco_mismatch_slow, 30 fixed-seed samples at the slow
       corner, at most 0.05.
     - vco_mismatch_slow in CI.
   * - R31
     - tt, VDDH stepping 1.6 to 3.3 V in 2 us with ready high: vref 8 % over
       its settled value and core_ok low for 18 us. In 10 us ready stays
       high while vref moves 7.3 % up and 2.9 % down.
     - Serious
     - The followers' drains moved to a quiet node vb, pg shielded by VDDH
       tracks, slew compensation MCNB on nb, and a slew sense in both
       directions (R40, R41). ready holds with vref within 1 % for rises up
       to 0.1 V/us and falls up to 0.02 V/us at every corner, and faster
       ramps drop it, except rises of about 0.2 to 1 V/us, which move vref
       1.0 to 1.2 % first (open as vddh_rise_miss).
     - ``make slew-curve`` (datasheet section 13.5), the fast-rise runs
       ``make review-slew`` and the own row vddh_slew_ok in CI.
   * - R32
     - A clean clone took 40 min 26 s, because the three whole-macro own
       rows started last and took 11 to 14 min each.
     - Minor
     - The configurations run side by side, the whole-macro own rows come
       ahead of the mismatch rows, and the wakeup and current decks end
       eight and ten ring periods after ready rather than at 420 us.
     - The time of ``.ci/run`` stated in the README.
   * - R33
     - ``make setup`` stopped with "externally-managed-environment" on a
       distribution's own python3.
     - Serious
     - make creates ``.venv`` (python3-venv, installed by ``.ci/run``),
       installs the packages there and puts its bin first on PATH for every
       recipe and for signoff's command benches.
     - ``.ci/run``, and ``make setup`` with ``/usr/bin`` first on PATH and
       an empty HOME.
   * - R34
     - The sequencer's flow runs on a 120 x 120 um die, which with refcore's
       11,371 um2 alone passes the 25,000 um2 of the macro.
     - Serious
     - A power grid of the flow's own on the low metals and a die of about
       45 x 45 um, built in the next step with each block's area recorded
       before the top is placed.
     - Open. Listed in ``signoff/pending`` as macro-area.
   * - R35
     - With COUNT at 5, ready came at 223.3 us at slow and 232.7 us at ss,
       0 C, 1.6 V, VDDL 1.32 V, outside 212.5 us (15 % under 250 us). The
       spread of I_S there moves ready by about 10 us per sigma.
     - Serious
     - COUNT cut to 3, because vref has settled long before core_ok at
       every column. Own rows ready_time_margin (every corner) and
       ready_time_slow_vddl_1v32 hold 212.5 us. ``make ready-mismatch`` runs
       the slowest crossing over 30 fixed-seed samples (section 4).
     - ready_time_margin and ready_time_slow_vddl_1v32 in CI, and
       ``make ready-mismatch``.
   * - R36
     - The vref to MR gate loop is a positive-feedback loop with a return
       ratio of +0.31 at DC that never crosses unity, so a phase-margin row
       has no figure.
     - Minor
     - Both self-biased loops are judged by the magnitude of their loop
       gain, 0.5 or less at every frequency and corner, broken in the
       schematic leaves because vg and pg are internal to the drawn core.
       Neither loop peaks, so the worst magnitude is the DC value, and
       both fall 3 dB between 20 and 30 kHz.
     - The loop bench in CI, as in R29.
   * - R37
     - The routed sequencer holds 17 clock-tree cells more than the netlist
       converted to SPICE, so LVS of the assembled macro against it would
       mismatch, and the flow empties its work folder while a build step
       could read it.
     - Serious
     - The flow's final Verilog is converted to SPICE and copied out of the
       work folder with the routed GDS at build time. Built in the next
       step, with the macro's layout.
     - Open. Listed in ``signoff/pending`` as macro-lvs.
   * - R38
     - One step holding the outage repair, ties, loops, mismatch and three
       drawn blocks needed 75 to 100 minutes of runs before any design work.
     - Minor
     - Split into two steps of the work order. This step holds the outage,
       brown-out, ties, margin and CI.
     - None needed.
   * - R39
     - tt, ready high, VDDH sagging below 1.6 V for some microseconds: ready
       stayed high while vref stood about 2 % from its settled value during
       the sag and just after it.
     - Serious
     - A dip sense in startup (MPHD, its source held on CH) drives its own
       node hd, read near Vtn by MNN3 on core_ok, so run_h falls 0.5 to
       0.9 us after a 1 us fall begins, and the level sense on hs catches
       slow sags. run_l then resets the sequencer, so the count restarts.
       At fast, a sag to 1.4 V in 1 us (1.9 V/us) still moved vref 1.31 %
       before ready fell. The two-way slew sense of R40 replaced the dip
       sense: the fast sags now stay within 0.75 %, while the slow sag to
       1.0 V reads 1.06 %.
     - ``make review-r39`` (section 2) and the own row supply_loss_ok in
       CI. The slow sag to 1.0 V is open in ``signoff/pending`` as
       brownout_slow.
   * - R40
     - The dip sense missed rises, tripped on harmless 0.3 V falls at
       0.05 V/us, and its hold node hh, recharged through 2 nA, lagged VDDH
       by 0.85 V 50 us after a 17 us rise, so a fall then was sensed late.
     - Serious
     - A slew sense in both directions replaces it. CF (7x7) pulls f below
       VSS on a fall and MFD, its source on f, pulls fo down, read by the
       wide PMOS MPFI; CR (8x8) pushes r up on a rise and MRD lets MPRU and
       CRO pull ro up. Both act on core_ok only, so run_l resets the
       sequencer and the count starts afresh, and neither holds charge from
       one ramp to the next beyond a few microseconds (MFK and MRK clear f
       and r during the kick).
     - ``make slew-curve``, ``make review-r39`` and ``make review-slew``
       (section 2), and the own row vddh_slew_ok in CI.
   * - R41
     - pg could not follow VDDH: the review put the lag on C_pg,VSS S / gm
       (100 fF, 0.95 uS), and the drawn core moved vref 3.3 % at 0.05 V/us
       with ready high.
     - Serious
     - On the schematic leaves the larger term was the followers' gate-drain
       charge from VDDH into g1 and g2 (design notes 9.1); in the drawn core
       it was pg's wiring and couplings into the stack gates (9.2). Fixed by
       vb, the track order with VDDH tracks beside pg, spine spacing, the
       kick's enable at its foot, CPG's bottom plate on VDDH and the
       compensation MCNB (9.4). pg's raised current was not used: every
       extra leg into pg is mirrored from pg and gives back its gain through
       the loop.
     - ``make slew-curve`` at the three corners, recorded in datasheet
       section 13.5.
   * - R42
     - The ring's frequency mismatch sat at 4.6 % by hand budget against
       the 5 % row, and every device added ahead of the ring re-draws the
       samples, so the row would pass or fail by the seed set.
     - Serious
     - Area where the weight is: MNB 20/20, MNM 11/20 feeding the PMOS
       diode 7/14 at I_S/2, and the NMOS starving devices 6.4/8.5, for a
       hand budget of 3.96 % against 4.62 %. The contribution runs (``make vco-contrib``, 30 samples at tt with one
       group's mismatch at a time) took the ring chain's share from
       3.1 % to 1.8 %, while the core's own share,
       3.9 %, is unchanged, so the sum is 4.45 %, over the 4 %
       aimed at (4.16 % with the core's share from 90 samples, 3.57 %;
       design notes, section 10.4).
     - vco_mismatch and vco_mismatch_slow in CI (0.0445 and
       0.0437 on samples drawn anew, design notes 11.6), and
       ``make vco-contrib``.
   * - R43
     - CI took 44 minutes where the supply-loss step was made, and 160
       core-minutes of spec runs, 67 of them in the 60 vco mismatch
       samples, each running the core through its start-up and core_ok
       timer.
     - Serious
     - The vco bench starts from the settled core with the ring held and
       times two periods, the tempco and line benches take operating
       points, and the model bench idles its stage chain
       (design notes, sections 10.1 and 10.2). ``make core-minutes`` reads
       each bench's core time from the run folders.
     - The README's core-minutes table from the clean-clone run it names:
       213.2 core-minutes in all and 2319 s on a clean clone with the
       machine to itself. 100 core-minutes and 30 minutes are not shown
       yet.
   * - R44
     - The area budget did not close: refcore stood at 12,134 um2 against
       its 11,400 line, and the blocks and rails did not fit the die.
     - Minor
     - Re-budgeted from a floorplan sketch at 26,500 um2, refcore counted
       as drawn. refcore has since grown to 14,399 um2 (97.2 um tall) for
       the slew sense, the pg shield tracks and the en-low re-arm, so the
       sketch must be checked again when the top is placed.
     - The macro's area figure, when the top is drawn. Open in
       ``signoff/pending`` under macro_layout.
   * - R45
     - en low 50 ns on the running macro: core stopped, kick disarmed,
       timer kept, ready never returned.
     - Serious
     - MSE clears st at every en low, and pg is pulled up only after kn
       clears the timer.
     - en_pulse rows, ``make review-en-pulse``.
   * - R46
     - More than 0.5 pF on vref: ready, a timer, can rise before vref is
       within 1 %.
     - Minor
     - The datasheet gives 0.5 pF as the largest load.
     - None. Every bench loads vref with 0.5 pF.
   * - m10
     - pg ran from refcore to en_ctrl and both ls_up with no wire load.
     - Minor
     - spice/trickle_refclock.spice gives pg 2 fF to VSS and 9 fF to VDDH
       (150 um on Metal3 between VDDH tracks, as inside refcore); the other
       nets between blocks had loads already.
     - Every whole-macro bench in CI.
   * - m7
     - Once the ring is drawn, the model bench's schematic stages no longer
       match it, and about 1 fF more per ring node moves the frequency 4 to
       5 %.
     - Minor
     - The model will take its stage timing from the extracted ring with
       the stage nodes labelled, in the step that draws the ring.
     - Open. Listed in ``signoff/pending`` as model-stage-cells.
   * - m8
     - A dip of VDDL to 0.7 V leaves ls_up's inputs driven, so the flag
       alone must act, and the first flag needed 1.1 to 1.9 us to reach
       mid-rail.
     - Minor
     - The flag's delay is measured from VDDL crossing 0.95 V, the top of
       its trip window, and MPQ follows the comparator node near its
       threshold.
     - r28_dips_tt: ready falls 0.51 us after VDDL passes 0.95 V in the
       dips to 0.7 V.
   * - m11
     - Ten samples of ``make ready-mismatch`` know sigma to about 24 %, so
       their 221.3 us was no mean-plus-three-sigma bound.
     - Minor
     - 30 fixed-seed samples at ss, 0 C, VDDH 1.6 V, VDDL 1.32 V.
     - ``make ready-mismatch``: mean 203.7 us, sigma 5.65 us, mean
       plus three sigma 220.6 us against 250 us.
   * - m9
     - Only the macro configuration simulates the whole extraction, so
       rows bound on extracted transistors must be judged there.
     - Minor
     - The macro configuration binds ready_time and vref_settled_at_ready
       with the specification's limits, on the extracted refcore.
     - ready_time and vref_settled_at_ready at every corner in CI.

2 Review runs
=============

The runs below were made with ``scripts/review_run.sh`` on the schematic
netlists at the typical corner (tt, VDDH 2.0 V, VDDL 1.2 V, 27 C) unless the
row says otherwise. Failures are kept as they were seen.

The figures of each run are those its deck prints. Every run below passed
except where the last column says otherwise. The runs marked third run,
r28_dips_tt, the r28 ramps and x_r2_slow_ramp were made with the first dip
sense, which drove hs, before it moved to its own node hd, and the other r28
runs before any dip sense. The move changed only how core_ok senses a falling
VDDH, and CT by 0.2 um a side. CT then went back from 13.5 to 14 um a side
(design notes, section 7.11); the rows marked CT 14 um were run after that.

.. list-table::
   :header-rows: 1
   :widths: 22 18 40 20

   * - Run
     - Make target
     - Result
     - Finding
   * - r1_vddl_late
     - review-r1
     - VDDL rises 52 us after en. clk and ready stay under 33 mV until the
       count ends, ready rises 122.7 us after VDDL with vref 0.003 % from
       final (r1_late_ok = 1).
     - R1
   * - r1_vddl_off
     - review-r1
     - VDDL held at 0 V, en low until 60 us and then high until 160 us.
       VDDH draws 4.6 pA in power-down, and clk and ready stay under 0.1 uV
       throughout (r1_off_ok = 1).
     - R1
   * - r3_en_droop
     - review-r3
     - en droops to 1.0 V for 100 ns at 300 us. en_h does not trip, ready
       stays at 2.0 V and vref stays within 0.015 % (r3_ok = 1).
     - R3
   * - r5_en_fall_clk_high
     - review-r5
     - en falls at 201.9 us inside a clock-high phase and returns 60 us
       later. clk and ready stay under 0.1 mV from 1 us after the fall until
       the second ready at 407.1 us (r5_ok = 1).
     - R5
   * - ls_up_r4_ss, ls_up_r4_sf
     - review-ls-up
     - ls_up alone at VDDH 3.3 V, VDDL 1.08 V, 0 C flips both ways
       (ls_up_ok = 1). Delays up and down are 6.3 and 3.5 ns at ss, 5.6 and
       2.9 ns at sf, with 68 and 70 nA from VDDH including the load.
     - R4
   * - vco_ff_70c_vddl_1v08, vco_ss_0c_vddl_1v32
     - review-r9
     - vco bench at the two VDDL crossings gives 107.9 kHz (ff, 3.3 V,
       70 C, VDDL 1.08 V) and 61.4 kHz (ss, 1.6 V, 0 C, VDDL 1.32 V).
     - R9
   * - a_r1_late, a_r1_off
     - review-r1
     - Run again on the R11 en_ctrl (schematic refcore, COUNT 6, before the
       R12 change). VDDL late: ready rises 130.5 us after VDDL, clk and
       ready under 33 mV before that (r1_late_ok = 1). VDDL off: 3.7 pA from
       VDDH in power-down, clk and ready under 53 nV (r1_off_ok = 1).
     - R1, R11
   * - b_r12_tt, b_r12_slow, b_r12_fast
     - review-r12
     - Before the fix, on the extracted refcore: vref leaves its 1 % band
       3.6, 6.3 and 1.9 ns after en falls, and ready and clk are low at
       6.2, 10.0 and 3.7 ns (margins -2.6, -3.7, -1.8 ns, r12_ok = 0). These
       runs failed.
     - R12
   * - c_r12_tt, c_r12_slow, c_r12_fast
     - review-r12
     - After the fix, on the extracted refcore: ready and clk are low at 6.7,
       10.8 and 4.0 ns, vref leaves its band at 90.4, 183.1 and 33.6 ns
       (margins +83.7, +172.3, +29.6 ns, r12_ok = 1).
     - R12
   * - c_r5
     - review-r5
     - Run again after the R12 fix on the extracted refcore: en falls at
       229.3 us inside a clock-high phase, clk and ready stay under 21 uV
       until the second ready at 455.2 us (r5_ok = 1).
     - R5, R12
   * - r12_tt, r12_slow, r12_fast
     - review-r12
     - Run again on the extracted refcore with the stack sinks in two
       strings of two units and the ring held at stage 1 only: ready and clk
       are low at 6.7, 10.8 and 4.0 ns, vref leaves its band at 102.4, 210.9
       and 37.8 ns (margins +95.7, +200.1, +33.8 ns, r12_ok = 1).
     - R12
   * - r28_dips_tt
     - review-r28
     - Extracted refcore, COUNT 3. VDDL dips to 0 V for 1 us and 10 us and
       to 0.7 V for 1 us and 10 us while ready is high (1 us edges). ready
       and clk fall 0.24 us (dips to 0 V) and 0.51 us (dips to 0.7 V) after
       VDDL passes 0.95 V and stay under 4 uV until the count is redone.
       run_l is released 10.4 to 11.4 us after VDDL is back above 0.95 V,
       with the sequencer's outputs low, and every recovery counts the same
       five clock edges as the first wake-up (r28_ok = 1).
     - R28, m8
   * - r28_dip_slow, r28_dip_fast
     - review-r28
     - Extracted refcore, COUNT 5, before the merge with the count change.
       VDDL to 0 V for 10 us: ready and clk fall 0.25 us (slow) and 0.28 us
       (fast) after VDDL passes 0.95 V, run_l is released 4.3 and 31.6 us
       after VDDL returns, and the recovery counts the same seven edges as
       the first wake-up (r28_ok = 1).
     - R28
   * - r28_dips_tt (CT 14 um)
     - review-r28
     - Run again with the shared include: ready and clk fall 0.24 us (dips
       to 0 V) and 0.51 us (dips to 0.7 V) after VDDL passes 0.95 V and stay
       under 4 uV until the count is redone, run_l is released 10.4 to
       11.4 us after VDDL is back, and every recovery counts the same five
       edges as the first wake-up (r28_ok = 1).
     - R28, m8
   * - r28_dip_slow, r28_dip_fast (CT 14 um)
     - review-r28
     - Extracted refcore, COUNT 3, the deck's measurement moved into the
       include ``benches/review/r28_vddl_dip.inc`` that r28_dips_tt shares.
       VDDL to 0 V for 10 us: ready and clk fall 0.24 us (slow) and 0.28 us
       (fast) after VDDL passes 0.95 V and stay under 5 uV until the count
       is redone, run_l is released 4.3 and 31.6 us after VDDL returns, and
       the recovery counts the same five edges as the first wake-up
       (r28_ok = 1).
     - R28
   * - r28_ramp_tt, r28_ramp_slow, r28_ramp_fast
     - review-r28
     - Extracted refcore, COUNT 3. VDDL ramps from 0 V in 1 ms with en high.
       The flag and run_h rise at VDDL 0.902 V (tt), 0.899 V (slow) and
       0.866 V (fast), the sequencer is in reset when run_l is released,
       and five edges are counted before ready (r28_ramp_ok = 1).
     - R28
   * - r28_trip_tt, r28_trip_slow, r28_trip_fast
     - review-r28
     - Extracted refcore. VDDL ramps down and up at about 1 mV/us. The flag
       falls at 0.864, 0.875 and 0.802 V and rises at 0.894, 0.894 and
       0.848 V (tt, slow, fast), and en_ctrl draws 2.03, 1.32 and 2.09 nA
       from VDDH with VDDL present.
     - R28
   * - r12_tt, r12_slow, r12_fast (third run)
     - review-r12
     - Run again on the extracted refcore with the new flag and ls_up. ready
       and clk are low at 6.8, 10.9 and 4.1 ns after en falls, and vref
       leaves its band at 106.3, 219.9 and 38.9 ns (margins +99.5, +209.0,
       +34.8 ns, r12_ok = 1).
     - R12
   * - r1_vddl_late, r3_en_droop, r5_en_fall_clk_high (third run)
     - review-r1, review-r3, review-r5
     - Schematic refcore, new flag and ls_up, COUNT 3. VDDL 52 us late:
       ready rises 93.7 us after VDDL, clk and ready under 38 mV before
       (r1_late_ok = 1). en droop to 1.0 V for 100 ns: ready stays at
       2.0 V and vref within 0.019 % (r3_ok = 1). en falling in a
       clock-high phase at 178.0 us: clk and ready stay under 10 uV until the
       second ready at 354.7 us (r5_ok = 1).
     - R1, R3, R5
   * - r39_tt_1v4_2us, r39_tt_1v2_2us, r39_tt_1v0_2us, r39_tt_1v0_20us
     - review-r39
     - Extracted refcore with the dip sense on hd, COUNT 3. VDDH falls from
       2.0 V in 1 us to 1.4 V (2 us), 1.2 V (2 us), 1.0 V (2 us) and 1.0 V
       (20 us) with ready high. ready falls 0.86, 0.70, 0.61 and 0.61 us
       after the fall begins, vref is at most 0.90, 0.89, 0.88 and 0.88 %
       from its settled value while ready is high, and ready returns after
       a fresh count (r39_ok = 1).
     - R39
   * - r39_tt_1v4_20us, r39_tt_1v2_20us (earlier dip sense)
     - review-r39
     - Run only with the first dip sense on hs: ready fell 1.20 and 0.99 us
       after the fall began, with vref 1.55 and 1.61 % off (r39_ok = 0).
       Not run again on the final design.
     - R39
   * - r39_tt_1v4_20us, r39_tt_1v2_20us (CT 14 um)
     - review-r39
     - Run again on the final design: ready falls 0.86 and 0.70 us after
       the fall begins, VDDH at 1.49 and 1.44 V, vref at most 0.90 and
       0.89 % from its settled value while ready is high, and ready returns
       after a fresh count (r39_ok = 1).
     - R39
   * - r39_slow_1v4_2us, r39_slow_1v0_20us
     - review-r39
     - ss, 1.6 V, 0 C. The sag to 1.4 V trips only the level sense, and
       ready falls 3.19 us after the fall begins with vref at most 0.56 %
       off. The sag to 1.0 V drops ready after 0.83 us with vref at most
       0.78 % off. Both return after a fresh count (r39_ok = 1).
     - R39
   * - r39_fast_1v4_2us, r39_fast_1v0_20us
     - review-r39
     - ff, 3.3 V, 70 C. ready falls 0.49 and 0.44 us after the fall begins,
       but vref is already 1.31 and 1.36 % from its settled value
       (r39_ok = 0). These runs failed and the case is open.
     - R39
   * - r39_tt_1v4_2us, r39_tt_1v0_20us, r39_slow_1v4_2us, r39_slow_1v0_20us, r39_fast_1v4_2us, r39_fast_1v0_20us (slew sense)
     - review-r39
     - Extracted refcore with the two-way slew sense (R40). ready falls
       0.94, 0.64, 0.99, 0.40 and 0.35 us after the fall begins in all but
       the slow sag to 1.4 V, which ready rides out, with vref at most 0.69,
       0.69, 0.32, 1.06, 0.75 and 0.75 % from its settled value while ready
       is high, and returns after a fresh count. The slow sag to 1.0 V
       failed (r39_ok = 0) and is open.
     - R39, R40
   * - slew curve (extracted refcore)
     - slew-curve
     - Refcore with en_ctrl, VDDH ramping between 1.6 and 3.3 V at 0.01,
       0.03, 0.1, 0.3 and 1 V/us both ways at the three corners (datasheet
       section 13.5). Rises up to 0.1 V/us hold ready with vref within
       0.86 %; rises at 0.3 V/us hold it with vref 1.10 to 1.20 % off
       (failed); rises at 1 V/us trip after 1.2 to 1.6 us with 0.89 to
       1.00 %. Falls at 0.03 V/us hold (slow trips after 57 us, 0.17 %),
       faster falls trip with vref within 0.68 %.
     - R31, R40, R41
   * - slew review (extracted refcore)
     - review-slew
     - Falls at 0.05 and 0.1 V/us and rises at 0.1 and 0.3 V/us at the
       three corners, from a settled rail and 50 us after an opposite ramp
       at 0.1 V/us. Every fall trips (after 5.1 to 23.5 us) with vref within
       0.49 %, and the ramp after an opposite one reads within 0.1 % of the
       settled case; rises at 0.1 V/us hold (at most 0.86 %) and at 0.3 V/us
       hold with 1.05 to 1.20 % (the open rise miss).
     - R40
   * - vddh_slew at tt
     - CI row vddh_slew_ok
     - Whole macro, extracted refcore: after ready VDDH rises from 2.0 to
       3.3 V at 0.1 V/us and falls back at 0.02 V/us with ready high and
       vref within 0.59 % of its line, then rises at 1 V/us: ready falls
       1.15 us into the rise with vref 0.74 % off, and returns after a
       count 0.92 times as long as the first (vddh_slew_ok = 1,
       ``signoff sim`` at tt).
     - R31, R40
   * - supply_loss at tt
     - CI row supply_loss_ok
     - After the first ready VDDL drops to 0 V for 10 us and later VDDH
       sags to 1.2 V for 20 us. ready falls 0.24 us after VDDL passes
       0.95 V, each recovery counts the same five edges, and vref stays
       within 0.89 % while ready is high (supply_loss_ok = 1, ``signoff sim``
       at tt).
     - R28, R39
   * - x_r2_slow_ramp (third run)
     - crossings r2_slow_ramp
     - Extracted refcore with the new flag and ls_up, COUNT 3 and the first
       dip sense on hs. 10 ms VDDH ramp to 1.6 V with en tied high, ss,
       0 C: ready rises 9.369 ms into the ramp at VDDH 1.50 V with vref
       0.022 % from its final value, and clk stays under 17 mV before it
       (r2_ok = 1).
     - R2

3 Crossings
===========

The crossings below were run with ``make crossings`` on the extracted refcore
and the schematics of the other blocks with their estimated wire loads, once
more after the stack sinks became two strings of two units and the ring's hold
moved to stage 1 alone, with COUNT at 5. Runs at a lock corner with one value
moved use ``signoff sim`` with ``--at``, and the others (sf, fs and passives
against transistors) use ``scripts/review_run.sh`` with REFCORE=extracted.
Every run met its rows. Times of the wake-up runs are from en rising. The
earlier round, before those two changes, also passed every run.

The table below was made with COUNT at 5, before the count was cut to 3 and
before the new flag, ls_up and dip sense. The wake-up columns that bind the
margin were run again with COUNT at 3 (``signoff sim`` of the wakeup bench,
extracted refcore, before the flag and dip-sense changes), and every one met
ready_time, ready_time_margin and vref_settled_at_ready.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Column, COUNT 3
     - ready
     - vref settled
     - Clock
     - Margin after settling
   * - slow (ss, 1.6 V, 0 C, VDDL 1.08 V)
     - 192.7 us
     - 97.8 us
     - 65.5 kHz
     - 97.0 %
   * - ss, 1.6 V, 0 C, VDDL 1.32 V
     - 199.3 us
     - 97.8 us
     - 59.9 kHz
     - 103.8 %
   * - ss, 1.6 V, 70 C, VDDL 1.08 V
     - 182.2 us
     - 111.4 us
     - 85.1 kHz
     - 63.6 %
   * - fast (ff, 3.3 V, 70 C, VDDL 1.32 V)
     - 135.5 us
     - 32.0 us
     - 78.9 kHz
     - 323 %
   * - ff, 3.3 V, 70 C, VDDL 1.08 V
     - 122.3 us
     - 32.3 us
     - 105.2 kHz
     - 279 %

With the new flag and ls_up merged, the slowest crossing (ss, 0 C, 1.6 V,
VDDL 1.32 V) gave ready at 200.1 us, and with the dip sense as well
199.5 us, with vref settled at 110.6 us.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Crossing
     - Benches
     - Result
   * - ss, 70 C, VDDH 1.6 V, VDDL 1.08 V
     - startup, line, vco, wakeup
     - startup_ok = 1 (core_ok 129.9 us after en, current at core_ok 99.9 %
       of final). Line 0.479 %/V. vco 85.0 kHz. ready 205.7 us, vref
       settled at 111.3 us, 0.027 % from final at ready. With VDDL 1.32 V
       ready came at 225.9 us.
   * - ff, 0 C, VDDH 1.6 V, VDDL 1.32 V
     - startup, line, vco, wakeup
     - startup_ok = 1 (core_ok 91.1 us, current 99.8 %). Line 0.506 %/V
       (VDDH swept 1.6 to 3.3 V). vco 71.6 kHz. ready 179.8 us, vref
       settled at 76.7 us, 0.001 % from final at ready.
   * - ss, 0 C, VDDH 1.6 V, VDDL 1.32 V
     - vco, wakeup
     - vco 59.9 kHz. ready 232.7 us (7 % under 250 us), vref settled at
       97.8 us, 0.004 % at ready. Kept as the row ready_time_slow_vddl_1v32.
       With COUNT at 6 this crossing gave 247.0 us in the earlier round.
   * - ff, 70 C, VDDH 3.3 V, VDDL 1.08 V
     - vco, wakeup
     - vco 105.5 kHz. ready 141.3 us, vref settled at 32.0 us, 0.001 % at
       ready.
   * - sf, VDDH 3.3 V, VDDL 1.08 V, 0 and 70 C
     - ls_up, wakeup
     - ls_up flips both ways, delays up and down 5.6 and 2.9 ns (0 C), 6.9
       and 3.2 ns (70 C). ready 191.6 us (0 C) and 185.0 us (70 C), vref
       settled at 39.4 and 38.9 us.
   * - fs, VDDH 3.3 V, VDDL 1.08 V, 0 and 70 C
     - ls_up, wakeup
     - ls_up flips both ways, 5.2 and 2.5 ns (0 C), 6.2 and 2.8 ns (70 C).
       ready 142.2 us (0 C) and 140.1 us (70 C), vref settled at 32.9 and
       32.1 us.
   * - ss with cap and res bcs, 0 C, VDDH 1.6 V, VDDL 1.08 V
     - vco, wakeup
     - vco 78.4 kHz. ready 204.9 us, vref settled at 106.0 us, 0.012 % at
       ready.
   * - ff with cap and res wcs, 70 C, VDDH 3.3 V, VDDL 1.32 V
     - vco, wakeup
     - vco 66.8 kHz. ready 193.1 us, vref settled at 37.5 us, 0.010 % at
       ready.
   * - 10 ms VDDH ramp to 1.6 V, en tied high, ss, 0 C (R2)
     - r2_slow_ramp
     - ready rises 9.558 ms into the ramp, at VDDH 1.53 V, with vref
       0.021 % from its final value, and clk stays low before it
       (r2_ok = 1).
   * - en falling in 1 us, ff, 70 C, VDDH 3.3 V (R3)
     - r3_en_slow_fall
     - ready falls 0.60 us after en starts to fall. While ready was high,
       vref stayed within 0.65 % of its final value, and clk and ready end
       low (r3_slow_ok = 1).

4 Wake-up time under mismatch
=============================

``make ready-mismatch`` runs the whole macro at the slowest crossing (ss,
0 C, VDDH 1.6 V, VDDL 1.32 V) with the extracted refcore over 30 fixed-seed
mismatch samples and takes mean, sigma and mean plus three sigma of
ready_time. Its latest run was made on the design of commit dffbec4 (the
ring's bias resized), three samples at a time beside other runs, in about 95 minutes. The run
before, ten samples on the VDDH-slew step's design, gave a mean of 207.7 us,
a sigma of 4.53 us and 221.3 us for mean plus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Nominal ready
     - 202.9 us
   * - Samples, lowest to highest
     - 191.8 to 217.1 us
   * - Mean
     - 203.7 us
   * - Sigma
     - 5.65 us
   * - Mean plus three sigma
     - 220.6 us, 29.4 us under the 250 us limit
   * - Mean less three sigma
     - 186.8 us

At the slow corner the ring's sigma over mean was 0.0389 over 30 samples of
the vco bench in the CI run of commit dffbec4 (own row vco_mismatch_slow,
limit 0.05), against 0.0452 in the VDDH-slew step's run before the ring's
bias was resized, and 0.0437 in the CI run of commit 0a6f175, whose samples
are drawn anew (datasheet, section 9).

