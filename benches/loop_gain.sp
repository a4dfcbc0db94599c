* Loop gain of the two self-biased loops of the reference core
* ----------------------------------------------------------------------------
* loop_gain.sp        Return ratios at vg and pg, Tian's method
* ----------------------------------------------------------------------------

* ---- schematic leaves of refcore ---------------------------------------------
* Both breaks lie on nets inside refcore, and signoff puts refcore's extraction
* in for refcore in this configuration. The core is therefore joined here from
* its three schematic leaves, as in spice/refcore.spice, under their own names.
* The leaves are netlisted from xschem/ and carry no wire loads, since refcore
* is drawn. ptat_core comes from build/netlist/ptat_core_pgm.spice, the copy
* that make netlists writes with the mirror gates MP1, MP3 and MPB on a port
* pgm of their own, so that pg can be broken.
.include $ROOT/build/netlist/startup.spice
.include $ROOT/build/netlist/ptat_core_pgm.spice
.include $ROOT/build/netlist/vref_stage.spice

* ---- supplies and enable ---------------------------------------------------
vh vddh 0 {vdd}
vl vddl 0 {vddl}
xdp en 0 vddh vddh sg13_hv_pmos w=4u l=0.5u
xdn en 0 0    0    sg13_hv_nmos w=2u l=0.6u

* ---- core from its leaves ----------------------------------------------------
* vg is the one wire between MR's gate (vg_core, in ptat_core) and its gate
* diode MTG (vg_stage, in vref_stage), so the whole vref to MR gate loop passes
* the vg break. pg keeps the mirror diodes MP2A/B and the drains of M2 and M4,
* and pgm takes every mirror gate, en_ctrl's included, so every loop through
* the mirror passes the pg break. The start-up leaf sits on pgm, because its
* drains on pg, the kick chain and the en-low pull-up, are off while the core
* conducts.
xen      en core_ok pgm vddl vddh 0 en_h pd_h run_h              en_ctrl
xstartup vddh 0 en_h pd_h pgm core_ok                          startup
xcore    vddh 0 pd_h vg_core pg nb ib pgm                      ptat_core_pgm
xstack   vddh 0 pd_h pgm nb vref vg_stage                      vref_stage

* ---- loads -------------------------------------------------------------------
xcv  vref 0 cap_cmim w=18.26e-6 l=18.26e-6
vm   ib bd 0
xbd  bd bd 0 0 sg13_hv_nmos w=2u l=20u

* ---- probes ------------------------------------------------------------------
* Each break is a 0 V source in the net and a current source into its + side.
* With both AC magnitudes at zero a probe is a plain wire.
vpg  pg pgm             dc 0 ac 0
ipg  0  pg              dc 0 ac 0
vvg  vg_stage vg_core   dc 0 ac 0
ivg  0  vg_stage        dc 0 ac 0

* ---- conducting state ------------------------------------------------------
* The operating point is steered away from the zero-current state of the
* core, and the bench checks the core current it landed on.
.nodeset v(pg)={vdd-0.68} v(pgm)={vdd-0.68} v(vg_core)=1.06 v(vg_stage)=1.06
.nodeset v(nb)=0.55 v(xcore.c)=0.55 v(xcore.x)=0.09
.nodeset v(xstack.g1)=0.58 v(xstack.g2)=0.79
.nodeset v(xstack.q1)=0.16 v(xstack.q2)=0.32 v(xstack.q3)=0.33 v(vref)=0.98
.nodeset v(xstartup.st)={vdd} v(xstartup.tm)={vdd} v(xstartup.hr)=0.86

.control
op
let i_s_na = i(vm) * 1e9
let vref_op_v = v(vref)
let conducting = i(vm) gt 2n
print conducting i_s_na vref_op_v
print conducting > loop_gain_op.txt

* ---- voltage and current injection at each break ------------------------------
* scripts/loop_gain.py turns each pair of runs into the loop gain.
alter @vvg[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_vg_v.dat v(vg_stage) i(vvg)
alter @vvg[acmag] = 0
alter @ivg[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_vg_i.dat v(vg_stage) i(vvg)
alter @ivg[acmag] = 0

alter @vpg[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_pg_v.dat v(pg) i(vpg)
alter @vpg[acmag] = 0
alter @ipg[acmag] = 1
ac dec 20 0.1 10meg
wrdata loop_pg_i.dat v(pg) i(vpg)
.endc
.end
