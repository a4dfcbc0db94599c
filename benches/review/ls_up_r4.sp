* ls_up at VDDH 3.3 V with VDDL 1.08 V, slow NMOS, 0 C
* ----------------------------------------------------------------------------
* ls_up_r4.sp   Up-shifter flip at its worst supply pair
* ----------------------------------------------------------------------------

* ---- supplies ----------------------------------------------------------------
vh  VDDH 0 {vdd}
vl  VDDL 0 {vddl}
vs  VSS  0 0

* ---- input from a standard cell on VDDL, 85 kHz ------------------------------
vsrc    src VSS pwl(0 {vddl} 2u {vddl} 2.02u 0 7.88u 0 7.9u {vddl}
+                   13.76u {vddl} 13.78u 0 19.64u 0 19.66u {vddl})
xdrv    in_l src VDDL VSS sg13g2_inv_1

* ---- run_h held high through an hv inverter ----------------------------------
vrun    run_b VSS 0
xmrun_p run_h run_b VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmrun_n run_h run_b VSS  VSS  sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* ---- core mirror gate, about 15 nA in a 4/20 diode ---------------------------
ipg     pg VSS 15n
xmpg    pg pg VDDH VDDH sg13_hv_pmos w=4u l=20u ng=1 m=1

* ---- shifter and its load ----------------------------------------------------
xdut    in_l run_h VDDL VDDH VSS out_h pg ls_up
xmld_p  load out_h VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xmld_n  load out_h VSS  VSS  sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xcld    out_h VSS cap_cmim w=8.165u l=8.165u m=1

.save v(in_l) v(out_h) i(vh)
* Gear and reltol repeat the sign-off options, which the review header lacks.
.option method=gear reltol=1e-4 chgtol=1e-18 abstol=1e-15 vntol=1e-9
.tran 10n 25u

* ---- both edges, rail to rail ------------------------------------------------
.meas tran t_up    trig v(in_l) val='vddl/2' rise=1 targ v(out_h) val='vdd/2' rise=1
.meas tran t_down  trig v(in_l) val='vddl/2' fall=1 targ v(out_h) val='vdd/2' fall=1
.meas tran v_high  find v(out_h) at=7.8u
.meas tran v_low   find v(out_h) at=13.7u
.meas tran i_vddh  avg i(vh) from=2u to=13.76u
.meas tran delay_up_ns    param='t_up * 1e9'
.meas tran delay_down_ns  param='t_down * 1e9'
.meas tran i_vddh_na      param='-i_vddh * 1e9'
.meas tran ls_up_ok       param='(v_high > 0.95 * vdd) * (v_low < 0.05 * vdd) * (t_up > 0) * (t_down > 0)'

.end
