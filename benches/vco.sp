* vco frequency with the reference core's own bias current
* ----------------------------------------------------------------------------
* vco.sp   Ring frequency from the core's bias current
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice

* ---- supplies ----------------------------------------------------------------
* Both rails ramp up in 1 us from zero. At 3.3 V and 70 C no DC operating point
* is found with the sequencer in place, while the ramp from zero always starts.
vh  VDDH 0 pwl(0 0 1u {vdd})
vl  VDDL 0 pwl(0 0 1u {vddl})
vs  VSS  0 0

* ---- enable through an hv inverter on VDDH -----------------------------------
ven     en_b VSS pwl(0 0 1u {vdd} 10u {vdd} 10.02u 0)
xmen_p  en en_b VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmen_n  en en_b VSS  VSS  sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* ---- core, run path, oscillator and its load ---------------------------------
xen_ctrl  en core_ok pg VDDL VDDH VSS en_h pd_h run_h  en_ctrl
xrefcore  VDDH VSS en_h pd_h vref ibias core_ok pg     refcore
xls_down  run_h VDDL VSS run_l                      ls_down
xvco      ibias run_l VDDL VDDH VSS clk_ring        vco
xseq      clk_ring run_l ready clk_gated VDDL VSS   sequencer

* ---- loads and estimated wiring ----------------------------------------------
xcvref    vref VSS cap_cmim w=18.26u l=18.26u m=1
xw_ibias  ibias    VSS cparasitic c=6f
xw_run_l  run_l    VSS cparasitic c=4f
xw_clk    clk_ring VSS cparasitic c=4f

.save v(clk_ring)
.tran 0.1u 350u

* ---- frequency over ten whole cycles once the core has settled ---------------
.meas tran t_first when v(clk_ring)='vddl/2' rise=1  td=150u
.meas tran t_last  when v(clk_ring)='vddl/2' rise=11 td=150u
.meas tran f_khz   param='10 / (t_last - t_first) / 1e3'

.end
