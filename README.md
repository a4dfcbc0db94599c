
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
                                                  |   (bias, five        (synchroniser,
                                                  |    starved stages,    counter, ready,
                                                  |    squarer)           clock gate)
 clk   <--- ls_up, low unless run_h <-------------+-- clk_gated -------------+
 ready <--- ls_up, low unless run_h <-------------+-- ready -----------------+
```

## 2 Results

The table below gives each row of the specification at the three corners of
the sign-off (tt 2.0 V 27 C VDDL 1.2 V, slow ss 1.6 V 0 C VDDL 1.08 V, fast ff
3.3 V 70 C VDDL 1.32 V). The figures are from the benches of the `signoff run`
of `signoff/trickle_refclock.toml` in `.ci/run` on a clean clone of commit
0a6f175, read from the bench named in the last column. In every bench the
reference core (startup, ptat_core, vref_stage) is its extracted layout, and
the other blocks are schematics with estimated wire loads, so the four rows
that the specification binds on extracted transistors (ready time, settling,
tempco, line) are judged on the extracted core. The model row compares the
real-number model with the transistor ring, and the logic rows come from
Icarus and the OpenROAD flow. The power-down figures do not contain GIDL,
which the kit's models leave out. Every row of the specification is met. Of
the project's own rows, loop_gain_pg (the mirror loop's gain at pg) reads
0.505 at tt and 0.509 at slow against 0.5, so the macro's configuration ended
SIGNOFF OPEN with that row listed in `signoff/pending`, and the reference
core's configuration SIGNOFF PASS. The other open findings of the design
review are listed there too, among them rising VDDH ramps of about 0.2 to
1 V/us and a 1 us sag to 1.0 V at the slow corner that move vref 1.0 to 1.2 %
before ready falls, against the 1 % that ready stands for. The datasheet,
`doc/datasheet.rst`, gives the figures with the curves, and its section 13.5
the error of vref against VDDH slew (`make slew-curve`): ready holds with vref
within 1 % for rises up to 0.1 V/us and falls up to 0.02 V/us at every corner.

| Row | Limit | tt | slow | fast | Bench |
|-----|-------|----|------|------|-------|
| function_typical, function (whole macro wakes, settles and clocks) | at least 1 | 1 | 1 | 1 | wakeup |
| ready_time (enable to ready) | at most 250 us | 146.0 us | 197.4 us | 140.4 us | wakeup |
| vref_settled_at_ready (vref from final at ready) | at most 1 % | 0.0095 % | 0.0027 % | 0.0075 % | wakeup |
| startup (core starts on ramps and enable edge) | at least 1 | 1 | 1 | 1 | startup |
| tempco (box, 0 to 70 C, VDDH 2.0 V) | at most 250 ppm/C | 21.7 ppm/C | 18.3 ppm/C | 26.6 ppm/C | tempco |
| tempco_stretch | at most 120 ppm/C | 21.7 ppm/C | 18.3 ppm/C | 26.6 ppm/C | tempco |
| vref_value (27 C, VDDH 2.0 V, not bound) | reported | 0.967 V | 1.009 V | 0.922 V | tempco |
| line_sensitivity (VDDH 1.6 to 3.3 V) | at most 1 %/V | 0.087 %/V | 0.080 %/V | 0.098 %/V | line |
| psrr_100hz (stretch) | at least 40 dB | 62.2 dB | 59.5 dB | 55.1 dB | psrr |
| active_current (both rails after ready, 2.0 V, 27 C) | at most 0.6 uA | 0.214 uA | | | current |
| powerdown_current (VDDH, 70 C) | at most 20 nA | 0.038 nA | 0.021 nA | 0.210 nA | powerdown |
| powerdown_vddl_leakage (VDDL, 70 C, not bound) | reported | 13.3 nA | 1.2 nA | 97.6 nA | powerdown |
| vco_frequency | 50 to 150 kHz | 83.6 kHz | 69.4 kHz | 77.9 kHz | vco |
| model_vco_agreement (model against transistor ring) | at most 3 % | 0.27 % | 0.18 % | 1.16 % | model |
| logic_bench (sequencer bench failures) | 0 | 0 | | | sequencer |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | sequencer_reset |
| flow_setup_slack (worst of slow and fast, 5 % derate) | at least 0 ns | 1797.9 ns | | | flow |
| flow_hold_slack (worst of slow and fast, 5 % derate) | at least 0 ns | 0.118 ns | | | flow |
| flow_violations (routed sequencer) | 0 | 0 | | | flow |
| vco_mismatch (sigma/mean, 30 samples) | at most 0.05 | 0.0445 | | | vco |

The project's own rows follow, from the same CI run except the last, which is
`make ready-mismatch` run outside CI on the design of commit dffbec4, before
the en-low repair, and not made again since.

| Own row | Limit | Figure | Bench |
|---------|-------|--------|-------|
| en_pulse_ready_50ns, _300ns, _1us (ready after a low of en on the running macro, tt) | at most 250 us | 105.1, 145.3, 145.8 us | en_pulse |
| the same at slow | at most 250 us | 125.4, 159.0, 196.8 us | en_pulse |
| the same at fast | at most 250 us | 126.3, 140.2, 140.3 us | en_pulse |
| en_pulse_vref_50ns, _300ns, _1us (vref from final as ready rises, worst corner) | at most 1 % | 0.037, 0.0021, 0.0014 % | en_pulse |
| active_current_3v3_tt (after ready, VDDH 3.3 V, tt, 27 C) | reported | 0.247 uA | current |
| active_current_3v3_fast (after ready, VDDH 3.3 V, ff, 70 C) | reported | 0.421 uA | current |
| ready_time_slow_vddl_1v32 (ss, 0 C, VDDH 1.6 V, VDDL 1.32 V) | at most 212.5 us | 203.3 us | wakeup |
| ready_time_margin (every corner of the wakeup bench) | at most 212.5 us | 197.4 us worst | wakeup |
| supply_loss_ok (VDDL outage and VDDH sag at tt) | at least 1 | 1 | supply_loss |
| vddh_slew_ok (VDDH ramps held at 0.1 V/us up and 0.02 V/us down, a 1 V/us rise drops ready, tt) | at least 1 | 1 | vddh_slew |
| vco_mismatch_slow (sigma/mean, 30 samples, slow) | at most 0.05 | 0.0437 | vco |
| loop_gain_vg (vref to MR gate loop, schematic leaves, tt, slow, fast) | at most 0.5 | 0.316, 0.320, 0.310 | loop_gain |
| loop_gain_pg (mirror loop at pg, schematic leaves, tt, slow, fast) | at most 0.5 | 0.505, 0.509, 0.496 (not met at tt and slow) | loop_gain |
| vref noise at 100 Hz and 1 kHz (tt) | reported | 4.95 and 3.67 uV/sqrt(Hz) | noise |
| vref noise, 0.1 to 10 Hz, rms (tt, slow, fast) | reported | 84.2, 87.2, 80.9 uV | noise |
| ring period jitter, estimate from .noise (tt, fast; slow not measured) | reported | 20.2, 24.2 ns rms | ring_jitter |
| tempco_mismatch (each of 30 samples, tt, VDDH 2.0 V) | at most 250 ppm/C | 16.1 to 194.7 ppm/C | tempco |
| line_mismatch (each of 30 samples, tt) | at most 1 %/V | 0.070 to 0.093 %/V | line |
| vref_spread (sigma/mean, 30 samples, tt, 27 C) | reported | 0.0141 | tempco |
| ready time under mismatch, slowest crossing, 30 samples | mean + 3 sigma at most 250 us | 220.6 us (`make ready-mismatch`) | wakeup |

The reference core is judged on its own in `signoff/refcore.toml` (kind
analog), whose `signoff run` in the same `.ci/run` gave these figures: zero
DRC errors in the kit's deck, an LVS match, start-up of the extracted core on
a 1 us and a 1 ms VDDH ramp and on an enable edge at all three corners, and
0 violations of each of the project's own LU.b and wide-line spacing rows
(`scripts/layout_rules.py`, which counts a substrate tap only where its metal
reaches the VSS label). That run ended SIGNOFF PASS in about three minutes and
caught its planted fault (a mirror source wired to the wrong net in the
layout). The run of `signoff/trickle_refclock.toml` ended SIGNOFF OPEN on
loop_gain_pg alone and caught its three planted faults (a start-up kick cut off in schematic and
layout, ring stage capacitors drawn 4.2 um square, and the clock-gate latch
made transparent while the clock is high). `signoff/pending`, which CI
prints, lists the open findings of the design review.

## 3 Layout of the reference core

The reference core is drawn by `layout/refcore.tcl` in Magic from the kit's
device generators (`make layout`). Its area is 14399 um2 (148.2 um by
97.2 um), the figure refcore.area_um2 of the same `signoff run`. Every NMOS
guard ring is wired to VSS and every PMOS ring to VDDH, and the project's
LU.b script counts a tap only where its metal reaches the VSS label. The PMOS
devices on the mirror gate pg form one array with dummy ends, the loop devices
M2 and M4 and the stack's MB are split into units in common centroid, the
stack sinks MS1 to MS3 are two strings of two units each in two mirrored rows,
and MR has dummy ends. The plot below is made by `make layout-plot` from the
built GDS.

![refcore layout](doc/refcore_layout.png)

## 4 Commands

The main job is the whole-macro wake-up at the typical corner. It creates the
virtual environment `.venv` with the Python packages of `requirements.txt`
(make puts its bin first on PATH, so a distribution's own python3 serves),
builds the netlists, the sequencer and
the layout, runs the wakeup bench through `signoff sim` at tt with VDDL
1.2 V and plots en, vref, clk and ready to `build/wakeup_tt.png`:

```
make wakeup
```

![Wake-up at the typical corner](doc/wakeup_tt.png)

The plot above was drawn by `make datasheet-plots` (`scripts/plot_wakeup.py`)
from the tt wakeup run of the `signoff run` that gave the tables above (extracted refcore, other
blocks schematic). en rises at 10 us, vref settles within 1 % 40.1 us
after it, the ring starts
once core_ok has risen, and ready and the clock follow once the count of three
cycles ends.

The tests that `.ci/run` calls are run by:

```
make test
```

`.ci/run` builds everything from source, runs `make test` and `make lint`
(the model in Verilator and Icarus), runs `signoff run` on the macro's
configuration on seven cores side by side with the other configurations on
the eighth, draws the wake-up plot from its own run and prints
`signoff/pending`. Its last clean-clone run, of commit 0a6f175 with an empty
HOME on this machine's eight cores and no other run on the machine, took
2319 s (39 minutes) and exited 0. signoff's last line is the verdict, and only
SIGNOFF PASS is signed off.

The table below gives each bench's simulation time in core-minutes in that
run, read from its run folders by `make core-minutes` (`scripts/core_minutes.py`,
the time from each run's log being opened to its folder's last write, one core
a run and two for the flow; the planted faults' reruns are not counted).
Seven simulations shared seven cores for most of the run. The total of
213.2 is more than twice the 100 core-minutes aimed at; the en_pulse bench,
three whole-macro runs of 0.56 to 0.70 ms each, added 46.2 of it.

| Bench | Runs | Core-minutes |
|-------|-----:|-------------:|
| en_pulse | 3 | 46.2 |
| vco (3 corners and 60 mismatch samples) | 63 | 39.9 |
| wakeup | 4 | 33.8 |
| current | 3 | 23.8 |
| vddh_slew | 1 | 17.1 |
| supply_loss | 1 | 16.6 |
| model | 3 | 13.4 |
| ring_jitter | 3 | 9.4 |
| tempco (3 corners and 30 samples) | 33 | 4.0 |
| startup | 3 | 2.8 |
| powerdown | 3 | 2.3 |
| flow | 1 | 2.2 |
| line (3 corners and 30 samples) | 33 | 1.2 |
| loop_gain | 3 | 0.2 |
| noise | 3 | 0.1 |
| psrr | 3 | 0.1 |
| sequencer, sequencer_reset | 2 | 0.0 |
| total | 165 | 213.2 |

Longer runs are make targets whose results are recorded:
`make model-check` (the model's wake-up against the transistors at each
corner, in the datasheet), `make slew-curve` and `make review-slew` (vref's
error against VDDH slew and the slew sense's trips at the three corners, in
the datasheet and the design review), `make ready-mismatch` (the whole macro at the
slowest crossing over 30 mismatch samples, in the design review), `make vco-contrib`
(the ring's mismatch by device group, in the design notes), `make crossings` and `make review` (the blocks at
the crossings of the specified ranges and the review runs, in
`doc/design_review.rst`), `make datasheet-runs` and `make datasheet-plots`
(the datasheet's curves) and `make schematic-plots` (the leaf schematics as
PNGs). `make flow` runs the OpenROAD flow of the sequencer alone.

## 5 Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem,
Magic, Yosys, Icarus Verilog 13 (version 12 compiles the model and passes
`make test`, but the sequencer's logic benches need 13),
Verilator, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default
`/opt/orfs/flow`) and KLayout, Python 3 with its venv module (Debian package
python3-venv), in which `make setup` installs the packages of
`requirements.txt` (pytest, and matplotlib for the plots),
KLayout's Python module (`$PYTHON_EXE`, or `python3` where it has one) and
`signoff`, the project's sign-off command. `make schematic-plots` also needs
`rsvg-convert` (Debian package librsvg2-bin), because xschem writes only SVG
without an X server. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.
