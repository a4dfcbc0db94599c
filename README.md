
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

The analog blocks are sg13_hv MOS on the harvester rail VDDH (1.6 to 3.3 V),
the ring and the sequencer run on the logic rail VDDL (1.08 to 1.32 V).

```
          VDDH domain                                     VDDL domain
   +----------------------------------------------+   +---------------------------+
   |                                              |   |                           |
en-+->[en_ctrl]--en_h, pd_h---+                   |   |                           |
   |   Schmitt, VDDL flag     |                   |   |                           |
   |   run_h = en.core_ok.    v                   |   |                           |
   |           VDDL_ok   [refcore]----------------+---+-> vref                    |
   |      ^      |       startup, ptat_core,      |   |                           |
   |      |      |       vref_stage               |   |                           |
   |   core_ok   |          |ibias (I_S)          |   |                           |
   |      +------+----------+                     |   |                           |
   |             |run_h     +---------------------+-->[vco]--clk_ring-->[sequencer]
   |             +-->[ls_down]--run_l-------------+-->  ^ 5 starved      |  |      |
   |                                              |   |   stages         |  |      |
   |   clk   <--[ls_up]<--clk_gated---------------+---+------------------+  |      |
   |   ready <--[ls_up]<--ready-------------------+---+---------------------+      |
   +----------------------------------------------+   +---------------------------+
```

## 2 Results

The table below gives each row of the specification at the three corners of
the sign-off (tt 2.0 V 27 C VDDL 1.2 V, slow ss 1.6 V 0 C VDDL 1.08 V, fast ff
3.3 V 70 C VDDL 1.32 V). Every figure comes from the schematic netlists
(first-cut transistors, estimated wire loads) in the `signoff run` of
`.ci/run`, from the bench named in the last column. No layout has been
extracted yet.

| Row | Limit | tt | slow | fast | Bench (schematic) |
|-----|-------|----|------|------|-------------------|
| function_typical, function | 1 | RESULTS | | | wakeup |

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## 3 Commands

The main job is the whole-macro wake-up at the typical corner. It builds the
netlists and the sequencer, runs the wakeup bench through `signoff sim` and
plots en, vref, clk and ready to `doc/wakeup_tt.png`:

```
make wakeup
```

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
