* vco frequency with the reference core's own bias current
* ----------------------------------------------------------------------------
* vco.sp   Ring frequency from a settled core
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice

* ---- supplies ----------------------------------------------------------------
* Both rails and en stand at their final levels, so the operating point is the
* settled core with the ring held and its bias mirror charged.
vh  VDDH 0 {vdd}
vl  VDDL 0 {vddl}
vs  VSS  0 0

* ---- enable through an hv inverter on VDDH -----------------------------------
ven     en_b VSS 0
xmen_p  en en_b VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmen_n  en en_b VSS  VSS  sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* ---- run_h through an hv inverter on VDDH ------------------------------------
* The bench releases the ring 1 us into the run, in place of en_ctrl's run_h,
* which in a settled core would already be high at the operating point.
vrun    run_drive VSS pwl(0 {vdd} 1u {vdd} 1.02u 0)
xmrun_p run_h run_drive VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
xmrun_n run_h run_drive VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1

* ---- core, run path and oscillator -------------------------------------------
xen_ctrl  en core_ok pg VDDL VDDH VSS en_h pd_h run_h_ctrl  en_ctrl
xrefcore  VDDH VSS en_h pd_h vref ibias core_ok pg          refcore
xls_down  run_h VDDL VSS run_l                           ls_down
xvco      ibias run_l VDDL VDDH VSS clk_ring        vco

* ---- clk_ring load ------------------------------------------------------------
* These are the three kit cells on clk_ring in the synthesised sequencer. Their
* other inputs are held as during the count, with gate_open and ready low and
* the latch reset on run_l.
xload_nor   clk_count VSS clk_ring VDDL VSS        sg13g2_nor2b_1
xload_and   clk_gated clk_ring VSS VDDL VSS        sg13g2_and2_1
xload_latch gate_open VSS clk_ring run_l VDDL VSS  sg13g2_dllrq_1

* ---- loads and estimated wiring ----------------------------------------------
xcvref    vref VSS cap_cmim w=18.26u l=18.26u m=1
xw_ibias  ibias    VSS cparasitic c=6f
xw_run_l  run_l    VSS cparasitic c=4f
xw_run_h  run_h    VSS cparasitic c=4f
xw_run_hc run_h_ctrl VSS cparasitic c=4f
xw_clk    clk_ring VSS cparasitic c=4f

* ---- conducting state --------------------------------------------------------
* The operating point is steered away from the core's zero-current state, and
* the run counts only if vref and core_ok show a conducting core at time zero.
* The logic levels are set too, and the operating point gets more Newton steps
* than the default, because under mismatch the solver failed to find the held
* state of the ring and its kit-cell loads in about one sample in ten.
.nodeset v(pg)={vdd-0.68} v(xrefcore.vg)=1.06 v(xrefcore.nb)=0.55 v(vref)=0.98
.nodeset v(en_h)={vdd} v(pd_h)=0 v(core_ok)={vdd} v(run_h)=0 v(run_h_ctrl)={vdd}
.nodeset v(xen_ctrl.vddl_ok)={vdd} v(xen_ctrl.q)=0 v(xen_ctrl.p)={vdd}
.nodeset v(run_l)=0 v(xls_down.run_b)={vddl} v(clk_ring)=0
.nodeset v(xvco.n1)={vddl} v(xvco.n2)=0 v(xvco.n3)={vddl} v(xvco.n4)=0 v(xvco.n5)={vddl}
.option itl1=1000 itl6=1000

* ---- frequency over two cycles once the ring runs ----------------------------
* The run stops at the fourth rise of clk_ring after run_l. The first cycle is
* skipped, because stage 1 starts from its held level.
.csparam half_h = {vdd/2}
.csparam half_l = {vddl/2}

.control
save v(clk_ring) v(core_ok) v(run_l) v(vref)
stop when time > 0.5u when v(run_l) > $&half_l
tran 0.1u 200u
let t_run = time[length(time) - 1]

let rises = 0
while rises < 4
  if time[length(time) - 1] > 190e-6
    break
  end
  delete all
  stop when v(clk_ring) < $&half_l
  resume
  delete all
  stop when v(clk_ring) > $&half_l
  resume
  let rises = rises + 1
end
delete all

let vref_start = v(vref)[0]
let core_ok_start = v(core_ok)[0]
let t_first = -1
let t_last = -1
meas tran t_first when v(clk_ring)=$&half_l rise=2 td=$&t_run
meas tran t_last  when v(clk_ring)=$&half_l rise=4 td=$&t_run
let conducting = (vref_start gt 0.5) * (core_ok_start gt $&half_h)
let f_khz = 0
if t_first > 0
  if t_last > t_first
    let f_khz = conducting * 2 / (t_last - t_first) / 1e3
  end
end
let t_run_us = t_run * 1e6
print vref_start core_ok_start t_run_us
print f_khz
.endc

.end
