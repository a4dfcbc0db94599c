
# trickle-refclock

trickle-refclock is a hard macro on IHP SG13G2 for the power-management chip of
a piezoelectric energy harvester. It contains a resistorless nanopower voltage
reference, a local clock near 80 kHz for the storage-capacitor switch, a
power-down pin and a defined wake-up. After enable it waits until its reference
core conducts with headroom, counts cycles of its own ring oscillator and only
then raises ready and opens the clock, so that ready never precedes a settled
reference.

The reference core uses four subthreshold NMOS transistors to set the
drain-source drop of a deep-triode MOS resistor, so that Vth cancels around the
loop and the resistor carries a PTAT current without a poly resistor. The same
current biases the output stack and starves the ring oscillator, so the
wake-up count slows down with the reference at the slow corners.

## 1 Block diagram

All analog blocks are sg13_hv MOS. The enable control, the reference core and
the up-shifters run on the harvester rail VDDH (1.6 to 3.3 V), and the ring
and the sequencer on the logic rail VDDL (1.08 to 1.32 V). Every pin except
VDDL is referenced to VDDH.

```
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
                                                  |   (five starved      (synchroniser,
                                                  |    stages, squarer)   counter, ready,
                                                  |                       clock gate)
 clk   <--- ls_up, low unless run_h <-------------+-- clk_gated -------------+
 ready <--- ls_up, low unless run_h <-------------+-- ready -----------------+
```

## 2 Results

The table below gives each row of the specification at the three corners of
the sign-off (tt 2.0 V 27 C VDDL 1.2 V, slow ss 1.6 V 0 C VDDL 1.08 V, fast ff
3.3 V 70 C VDDL 1.32 V). Every figure is from the `signoff run` of
`signoff/trickle_refclock.toml` in `.ci/run` on a clean clone, from the bench
named in the last column. In every bench the reference core (startup,
ptat_core, vref_stage) is its extracted layout, and the other blocks are
schematics with estimated wire loads, so the four rows that the specification
binds on extracted transistors (ready time, settling, tempco, line) are judged
on the extracted core. The power-down figures do not contain GIDL, which the
kit's models leave out.

| Row | Limit | tt | slow | fast | Bench |
|-----|-------|----|------|------|-------|
| function_typical, function (whole macro wakes, settles and clocks) | at least 1 | 1 | 1 | 1 | wakeup |
| ready_time (enable to ready) | at most 250 us | 166.2 us | 219.9 us | 157.8 us | wakeup |
| vref_settled_at_ready (vref from final at ready) | at most 1 % | 0.011 % | 0.009 % | 0.001 % | wakeup |
| startup (core starts on ramps and enable edge) | at least 1 | 1 | 1 | 1 | startup |
| tempco (box, 0 to 70 C, VDDH 2.0 V) | at most 250 ppm/C | 13.7 ppm/C | 15.6 ppm/C | 17.0 ppm/C | tempco |
| tempco_stretch | at most 120 ppm/C | 13.7 ppm/C | 15.6 ppm/C | 17.0 ppm/C | tempco |
| vref_value (27 C, VDDH 2.0 V, not bound) | reported | 0.974 V | 1.017 V | 0.930 V | tempco |
| line_sensitivity (VDDH 1.6 to 3.3 V) | at most 1 %/V | 0.49 %/V | 0.46 %/V | 0.52 %/V | line |
| psrr_100hz (stretch) | at least 40 dB | 47.1 dB | 46.6 dB | 45.4 dB | psrr |
| active_current (both rails, 2.0 V, 27 C) | at most 0.6 uA | 0.185 uA | | | current |
| powerdown_current (VDDH, 70 C) | at most 20 nA | 0.027 nA | 0.010 nA | 0.185 nA | powerdown |
| powerdown_vddl_leakage (VDDL, 70 C, not bound) | reported | 16.2 nA | 1.5 nA | 118.4 nA | powerdown |
| vco_frequency | 50 to 150 kHz | 79.1 kHz | 65.4 kHz | 79.8 kHz | vco |
| vco_mismatch (sigma/mean, 30 samples) | at most 0.05 | 0.0504, missed | | | vco |
| model_vco_agreement | at most 3 % | not built | | | model |
| logic_bench, logic_reset, flow rows | 0 failures, 0 unknowns, slack at least 0, 0 violations | not built | | | sequencer, sequencer_reset, flow |

The project's own rows of the same run follow. The 3.3 V currents show that
the active current no longer grows steeply with VDDH (0.185 uA at 2.0 V).

| Own row | Limit | Figure | Bench |
|---------|-------|--------|-------|
| active_current_3v3_tt (VDDH 3.3 V, tt, 27 C) | reported | 0.211 uA | current |
| active_current_3v3_fast (VDDH 3.3 V, ff, 70 C) | reported | 0.426 uA | current |
| ready_time_slow_vddl_1v32 (ss, 0 C, VDDH 1.6 V, VDDL 1.32 V) | at most 250 us | 230.2 us | wakeup |
| tempco_mismatch (30 samples, tt) | at most 250 ppm/C each | 13.9 to 236.1 ppm/C in 29 samples, 302.1 ppm/C in one, missed | tempco |
| line_mismatch (30 samples, tt) | at most 1 %/V each | 0.38 to 0.52 %/V | line |
| vref_spread (sigma/mean, 30 samples, tt) | reported | 0.0142 | tempco |

The reference core is judged on its own in `signoff/refcore.toml` (kind
analog), whose `signoff run` in the same `.ci/run` gave these figures: zero
DRC errors in the kit's deck, an LVS match, start-up of the extracted core on
a 1 us and a 1 ms VDDH ramp and on an enable edge at all three corners, and
0 violations of each of the project's own LU.b and wide-line spacing rows
(`scripts/layout_rules.py`). That run ends SIGNOFF PASS and catches its planted
fault (a mirror source wired to the wrong net in the layout). The run of
`signoff/trickle_refclock.toml` catches its planted fault (a start-up kick cut
off in schematic and layout) and ends SIGNOFF OPEN. What stays open is listed in
`signoff/pending`, which CI prints: the two mismatch rows above, the model,
the sequencer's Icarus bench and reset test, its OpenROAD flow, two more
planted faults, the datasheet and the drawing of three leaf schematics.

## 3 Layout of the reference core

The reference core is drawn by `layout/refcore.tcl` in Magic from the kit's
device generators (`make layout`). Its area is 9821.7 um2 (142.8 um by
68.8 um), the figure refcore.area_um2 of the same `signoff run`. The PMOS devices on the mirror gate pg form one array with dummy
ends, the loop devices M2 and M4 and the stack's MB are split into units in
common centroid, and MR has dummy ends. The plot below is made by
`make layout-plot` from the built GDS.

![refcore layout](doc/refcore_layout.png)

## 4 Commands

The main job is the whole-macro wake-up at the typical corner. It installs the
Python packages of `requirements.txt`, builds the netlists, the sequencer and
the layout, runs the wakeup bench through `signoff sim` and plots en, vref,
clk and ready to `doc/wakeup_tt.png`:

```
make wakeup
```

![Wake-up at the typical corner](doc/wakeup_tt.png)

The plot above was drawn by `.ci/run` from the tt wakeup run of the `signoff
run` that gave the tables above (extracted refcore, other blocks schematic).
en rises at 10 us, vref settles within about 40 us, the ring starts once
core_ok has risen, and ready and the clock follow once the count of five
cycles ends.

The tests that `.ci/run` calls are run by:

```
make test
```

`.ci/run` builds everything from source, runs `make test`, runs `signoff run`
on every configuration in `signoff/`, draws the wake-up plot from its own run
and prints `signoff/pending`. On a clean clone with an empty HOME it took
15 min 33 s on 8 cores. `make crossings` runs the blocks at the crossings of
the specified ranges on the extracted core, and `make review` the review runs.
Both are recorded in `doc/design_review.rst`.

## 5 Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem,
Magic, Yosys, Python 3 with the packages of `requirements.txt` (pytest, and
matplotlib for the plot), KLayout's Python module (`$PYTHON_EXE`, or
`python3` where it has one) and `signoff`, the project's sign-off command.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.
