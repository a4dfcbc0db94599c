
# trickle-refclock

trickle-refclock is a hard macro on IHP SG13G2 for the power-management chip of
a piezoelectric energy harvester. It contains a resistorless nanopower voltage
reference, a local clock near 85 kHz for the storage-capacitor switch, a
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
             and VDDL present          |     |    |
           ^                 core_ok   |     |    |
           +---------------------------+     |    |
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
3.3 V 70 C VDDL 1.32 V). Every figure comes from the schematic netlists
(first-cut transistors, estimated wire loads) in the `signoff run` of
`.ci/run`, from the bench named in the last column. No layout has been
extracted yet, so the rows that the specification binds on extracted
transistors (ready time, settling, tempco, line) are still open on that
account. The power-down figures do not contain GIDL, which the kit's models
leave out.

| Row | Limit | tt | slow | fast | Bench in `signoff run` (schematic) |
|-----|-------|----|------|------|-------------------|
| function_typical, function (whole macro wakes, settles and clocks) | at least 1 | 1 | 1 | 1 | wakeup |
| ready_time (enable to ready) | at most 250 us | 153.9 us | 202.3 us | 145.9 us | wakeup |
| vref_settled_at_ready (vref from final at ready) | at most 1 % | 0.011 % | 0.004 % | 0.022 % | wakeup |
| startup (core starts on ramps and enable edge) | at least 1 | 1 | 1 | 1 | startup |
| tempco (box, 0 to 70 C, VDDH 2.0 V) | at most 250 ppm/C | 20.4 ppm/C | 17.1 ppm/C | 24.6 ppm/C | tempco |
| tempco_stretch | at most 120 ppm/C | 20.4 ppm/C | 17.1 ppm/C | 24.6 ppm/C | tempco |
| vref_value (27 C, VDDH 2.0 V, not bound) | reported | 0.979 V | 1.021 V | 0.934 V | tempco |
| line_sensitivity (VDDH 1.6 to 3.3 V) | at most 1 %/V | 0.46 %/V | 0.44 %/V | 0.49 %/V | line |
| psrr_100hz (stretch) | at least 40 dB | 47.3 dB | 46.7 dB | 45.6 dB | psrr |
| active_current (both rails, 2.0 V, 27 C) | at most 0.6 uA | 0.190 uA | | | current |
| powerdown_current (VDDH, 70 C) | at most 20 nA | 0.028 nA | 0.042 nA | 0.287 nA | powerdown |
| powerdown_vddl_leakage (VDDL, 70 C, not bound) | reported | 16.2 nA | 1.5 nA | 118.9 nA | powerdown |
| vco_frequency | 50 to 150 kHz | 81.5 kHz | 67.5 kHz | 81.7 kHz | vco |
| vco_mismatch (sigma/mean, 30 samples) | at most 0.05 | 0.035 | | | vco |
| model_vco_agreement | at most 3 % | not built | | | model |
| logic_bench, logic_reset, flow rows | 0 failures, 0 unknowns, slack at least 0, 0 violations | not built | | | sequencer, sequencer_reset, flow |

The `signoff run` in `.ci/run` ends SIGNOFF OPEN. Every transistor row above
is met on the schematic, and what stays open is listed in `signoff/pending`,
which CI prints: the model, the sequencer's Icarus bench and reset test, its
OpenROAD flow, the refcore layout with the extraction-bound rows, and three
more planted faults.

## 3 Commands

The main job is the whole-macro wake-up at the typical corner. It builds the
netlists and the sequencer, runs the wakeup bench through `signoff sim` and
plots en, vref, clk and ready to `doc/wakeup_tt.png`:

```
make wakeup
```

![Wake-up at the typical corner](doc/wakeup_tt.png)

The plot shows en, vref, clk and ready of the wakeup bench at the typical
corner on the schematic netlists, from the tt run of the `signoff run` that
gave the table above. `make wakeup` makes the same plot through `signoff sim`. en rises at 10 us, vref settles within about 40 us, and
ready and the clock follow once the count ends.

The tests that `.ci/run` calls are run by:

```
make test
```

`.ci/run` builds everything from source, runs `make test`, runs `signoff run`
on every configuration in `signoff/` and prints `signoff/pending`.

## 4 Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Yosys,
Python 3 with pytest (and matplotlib for the plot) and `signoff`, the project's
sign-off command. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.
