* vco frequency with the reference core's own bias current
* ----------------------------------------------------------------------------
* vco.sp   Ring frequency from the core's bias current
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice

* ---- supplies ----------------------------------------------------------------
* Both rails ramp up in 1 us from zero, so the operating point is the unpowered
* state and every latch starts defined.
vh  VDDH 0 pwl(0 0 1u {vdd})
vl  VDDL 0 pwl(0 0 1u {vddl})
vs  VSS  0 0

* ---- enable through an hv inverter on VDDH -----------------------------------
ven     en_b VSS pwl(0 0 1u {vdd} 10u {vdd} 10.02u 0)
xmen_p  en en_b VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmen_n  en en_b VSS  VSS  sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* ---- core, run path and oscillator -------------------------------------------
xen_ctrl  en core_ok pg VDDL VDDH VSS en_h pd_h run_h  en_ctrl
xrefcore  VDDH VSS en_h pd_h vref ibias core_ok pg     refcore
xls_down  run_h VDDL VSS run_l                      ls_down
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
xw_clk    clk_ring VSS cparasitic c=4f

* ---- frequency over six cycles once the core has settled ---------------------
* The run pauses at core_ok and at every ring edge after it, and stops at the
* ninth rise to save cycles that no measure reads. The first two cycles after
* core_ok are skipped while the ring's bias mirror settles.
.csparam half_h = {vdd/2}
.csparam half_l = {vddl/2}

.control
save v(clk_ring) v(core_ok)
stop when time > 10u when v(core_ok) > $&half_h
tran 0.1u 600u
let t_core_ok = time[length(time) - 1]

let rises = 0
while rises < 9
  if time[length(time) - 1] > 590e-6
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

let t_first = -1
let t_last = -1
meas tran t_first when v(clk_ring)=$&half_l rise=3 td=$&t_core_ok
meas tran t_last  when v(clk_ring)=$&half_l rise=9 td=$&t_core_ok
let f_khz = 0
if t_first > 0
  if t_last > t_first
    let f_khz = 6 / (t_last - t_first) / 1e3
  end
end
let t_core_ok_us = t_core_ok * 1e6
print t_core_ok_us
print f_khz
.endc

.end
