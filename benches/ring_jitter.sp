* Ring period jitter estimated from the noise of one stage
* ----------------------------------------------------------------------------
* ring_jitter.sp      Stage noise at its trip point, ring edge slopes
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice

* ngspice's devices make no noise in a transient, so the period jitter is an
* estimate. The deck writes the output noise of one stage held at its trip
* point (.noise) and the period and edge slopes of a running ring
* (transient), and scripts/ring_jitter.py combines them.

* ---- supplies ----------------------------------------------------------------
vh  VDDH 0 {vdd}
vl  VDDL 0 {vddl}
vs  VSS  0 0

* ---- enable through an hv inverter on VDDH -----------------------------------
ven     en_b VSS 0
xmen_p  en en_b VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmen_n  en en_b VSS  VSS  sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* ---- held stage on a core of its own ------------------------------------------
* The stage is biased as stages 2 to 5 of the ring (hold_l on VDDL, run_l
* high) and loaded by the next stage. Its input is held by a DC source,
* because .noise must see that node as an AC ground so that only this stage's
* own noise is counted. The stage ahead adds its noise at its own edge.
xen_s     en core_ok_s pg_s VDDL VDDH VSS en_h_s pd_h_s run_h_s         en_ctrl
xref_s    VDDH VSS en_h_s pd_h_s vref_s ibias_s core_ok_s pg_s          refcore
xcvref_s  vref_s VSS cap_cmim w=18.26u l=18.26u m=1
vm_s      ibias_s ibias_b 0
xbias_s   ibias_b VDDL VDDL VSS pbias_s run_b_s                          vco_bias
xstage_s  in_s out_s ibias_b pbias_s VDDL run_b_s VDDL VDDL VSS          vco_stage
xnext_s   out_s next_s ibias_b pbias_s VDDL run_b_s VDDL VDDL VSS        vco_stage
* bias lines wired as the ring's
xw_ibs    ibias_b VSS cparasitic c=11f
xw_pbs    pbias_s VSS cparasitic c=5f
vin       in_s VSS dc {vddl/2} ac 1

* ---- running ring, as in benches/vco.sp ----------------------------------------
* The ring is held at the operating point and released 1 us into the run.
vrun    run_drive VSS pwl(0 {vdd} 1u {vdd} 1.02u 0)
xmrun_p run_h run_drive VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
xmrun_n run_h run_drive VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1

xen_ctrl  en core_ok pg VDDL VDDH VSS en_h pd_h run_h_ctrl  en_ctrl
xrefcore  VDDH VSS en_h pd_h vref ibias core_ok pg          refcore
xls_down  run_h VDDL VSS run_l                           ls_down
xvco      ibias run_l VDDL VDDH VSS clk_ring             vco

xload_nor   clk_count VSS clk_ring VDDL VSS        sg13g2_nor2b_1
xload_and   clk_gated clk_ring VSS VDDL VSS        sg13g2_and2_1
xload_latch gate_open VSS clk_ring run_l VDDL VSS  sg13g2_dllrq_1

xcvref    vref VSS cap_cmim w=18.26u l=18.26u m=1
xw_ibias  ibias      VSS cparasitic c=6f
xw_run_l  run_l      VSS cparasitic c=4f
xw_run_h  run_h      VSS cparasitic c=4f
xw_run_hc run_h_ctrl VSS cparasitic c=4f
xw_clk    clk_ring   VSS cparasitic c=4f

* ---- conducting state --------------------------------------------------------
.nodeset v(pg)={vdd-0.68} v(xrefcore.vg)=1.06 v(xrefcore.nb)=0.55 v(vref)=0.98
.nodeset v(pg_s)={vdd-0.68} v(xref_s.vg)=1.06 v(xref_s.nb)=0.55 v(vref_s)=0.98
* en_ctrl and its Schmitt start enabled, without which the slow corner's
* operating point fell into the zero-current state.
.nodeset v(en_h)={vdd} v(pd_h)=0 v(xen_ctrl.sn)=0 v(xen_ctrl.nm)=0
.nodeset v(en_h_s)={vdd} v(pd_h_s)=0 v(xen_s.sn)=0 v(xen_s.nm)=0
.nodeset v(out_s)={vddl/2}

* The held stage has a gain of several tens at its trip point, so each
* operating point there gets more Newton steps than the default.
.option itl1=1000

* KLU gives wrong .noise results in this ngspice, so Sparse is set here.
.option sparse

.csparam half_h = {vdd/2}
.csparam half_l = {vddl/2}
.csparam vddl_top = {vddl}

.control
op
let conducting = (i(vm_s) gt 2n) * (v(vref_s) gt 0.5) * (v(vref) gt 0.5) * (v(core_ok) gt $&half_h)
let i_s_na = i(vm_s) * 1e9
print conducting i_s_na
set keep_conducting = "$&conducting"

* ---- trip point of the held stage ----------------------------------------------
let v_from = 0.2 * vddl_top
let v_to = 0.9 * vddl_top
let v_trip = 0
dc vin $&v_from $&v_to 2m
meas dc v_trip when v(out_s)=$&half_l cross=1
set keep_v_trip = "$&v_trip"
alter vin dc = $&v_trip
op
let out_trip = v(out_s)
set keep_out_trip = "$&out_trip"

* ---- stage noise at the trip point ---------------------------------------------
noise v(out_s) vin dec 20 1 10g
setplot previous
wrdata ring_jitter_stage.dat onoise_spectrum

* ---- period and slopes at VDDL/2 of a ring node -------------------------------
* The run stops at the third rise of n3 after run_l. The first cycle is
* skipped, because stage 1 starts from its held level.
save v(xvco.n3) v(run_l)
stop when time > 1u when v(run_l) > $&half_l
tran 0.1u 300u
let t_run = time[length(time) - 1]
let rises = 0
while rises < 3
  if time[length(time) - 1] > 290e-6
    break
  end
  delete all
  stop when v(xvco.n3) < $&half_l
  resume
  delete all
  stop when v(xvco.n3) > $&half_l
  resume
  let rises = rises + 1
end
delete all

* Each slope is taken between 45 % and 55 % of VDDL on one edge.
let low_l = 0.45 * vddl_top
let high_l = 0.55 * vddl_top
let t_rise_45 = 0
let t_rise_50 = 0
let t_rise_55 = 0
let t_rise_next = 0
let t_fall_55 = 0
let t_fall_50 = 0
let t_fall_45 = 0
meas tran t_rise_45 when v(xvco.n3)=$&low_l rise=2 td=$&t_run
meas tran t_rise_50 when v(xvco.n3)=$&half_l rise=2 td=$&t_run
meas tran t_rise_55 when v(xvco.n3)=$&high_l rise=2 td=$&t_run
meas tran t_rise_next when v(xvco.n3)=$&half_l rise=3 td=$&t_run
meas tran t_fall_55 when v(xvco.n3)=$&high_l fall=2 td=$&t_run
meas tran t_fall_50 when v(xvco.n3)=$&half_l fall=2 td=$&t_run
meas tran t_fall_45 when v(xvco.n3)=$&low_l fall=2 td=$&t_run

* ---- figures for scripts/ring_jitter.py ------------------------------------------
let conducting = $keep_conducting
let vddl_v = vddl_top
let v_trip = $keep_v_trip
let out_trip = $keep_out_trip
print conducting vddl_v v_trip out_trip > ring_jitter_edges.txt
print t_rise_45 t_rise_50 t_rise_55 t_rise_next >> ring_jitter_edges.txt
print t_fall_55 t_fall_50 t_fall_45 >> ring_jitter_edges.txt
.endc

.end
