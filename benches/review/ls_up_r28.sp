* ls_up_r28.sp   Up-shifter output with the logic rail gone
* ----------------------------------------------------------------------------

* run_h stays high and the input stays high, so only the loss of VDDL can take
* out_h low. VDDL falls to 0 V in 1 us at 10 us, stays off for 10 us and
* returns in 1 us.

* ---- supplies ----------------------------------------------------------------
vh  VDDH 0 {vdd}
vl  VDDL 0 pwl(0 {vddl} 10u {vddl} 11u 0 21u 0 22u {vddl})
vs  VSS  0 0

* ---- input high from a standard cell on VDDL ---------------------------------
vsrc    src VSS 0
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

.save v(VDDL) v(out_h) i(vh)
.option method=gear reltol=1e-4 chgtol=1e-18 abstol=1e-15 vntol=1e-9
.tran 10n 40u

* ---- out_h before, during and after the outage --------------------------------
.meas tran v_before     find v(out_h) at=9.9u
.meas tran t_low        when v(out_h)='vdd/10' fall=1
.meas tran v_off_max    max v(out_h) from=15u to=21u
.meas tran v_after      find v(out_h) at=39u
.meas tran i_vddh       avg i(vh) from=2u to=9.9u
.meas tran out_low_us   param='(t_low - 10u) * 1e6'
.meas tran i_vddh_na    param='-i_vddh * 1e9'
.meas tran ls_up_r28_ok param='(v_before > 0.95 * vdd) * (t_low > 10u) * (t_low < 15u) * (v_off_max < 0.1 * vdd) * (v_after > 0.95 * vdd)'

.end
