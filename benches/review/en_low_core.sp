* en_low_core.sp   Reference core and en_ctrl through lows of en of 50 and 300 ns
* ----------------------------------------------------------------------------

* refcore comes from the run's header, schematic or extracted. ibias feeds a
* diode in place of the ring's bias, and en falls for 50 ns at 150 us and for
* 300 ns at 300 us, each measured from the start of its edge at the driver.
.param t_a = 150u  t_b = 300u

vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 pwl(0 0 2u {vddl})
vvdrive vdrive 0 pwl(0 0 2u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0
+                    {t_a} 0 {t_a+20n} {vdd} {t_a+50n} {vdd} {t_a+70n} 0
+                    {t_b} 0 {t_b+20n} {vdd} {t_b+300n} {vdd} {t_b+320n} 0)

.subckt hv_inverter in out vdd vss
xmp out in vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xmn out in vss vss sg13_hv_nmos w=2u l=0.6u ng=1
.ends hv_inverter

xdrive  en_in en vdrive 0 hv_inverter
xen     en core_ok pg vddl vddh 0 en_h pd_h run_h en_ctrl
xref    vddh 0 en_h pd_h vref ibias core_ok pg refcore
xcvref  vref 0 cap_cmim w=18.3u l=18.3u
xdiode  ibias ibias 0 0 sg13_hv_nmos w=2u l=20u

.csparam half_h = {vdd/2}
.csparam t_a_s  = {t_a}
.csparam t_b_s  = {t_b}

.control
save v(pd_h) v(vref) v(xref.xstartup_st) v(xref.xstartup_kn) v(xref.xstartup_tm)
tran 20n 450u

* ---- each low: st cleared, pd_h then, kn and the timer, vref's excursion ------
let lows = vector(2)
let lows[0] = t_a_s
let lows[1] = t_b_s
let k = 0
while k lt 2
  let t0 = lows[k]
  let t_ref = t0 - 10e-6
  let t_ref_end = t0 - 0.1e-6
  let t_end = t0 + 140e-6
  let t_st = -1
  let t_kn = -1
  let t_tm = -1
  let vref_ref = 0
  let pd_h_at_st = -1
  let vref_peak = -1
  let vref_low = -1
  let t_out = -1
  meas tran t_st when v(xref.xstartup_st)=0.1 fall=1 td=$&t0
  meas tran t_kn when v(xref.xstartup_kn)=$&half_h rise=1 td=$&t0
  meas tran t_tm when v(xref.xstartup_tm)=0.1 fall=1 td=$&t0
  meas tran vref_ref avg v(vref) from=$&t_ref to=$&t_ref_end
  meas tran vref_peak max v(vref) from=$&t0 to=$&t_end
  meas tran vref_low min v(vref) from=$&t0 to=$&t_end
  if t_st gt t0
    meas tran pd_h_at_st find v(pd_h) at=$&t_st
  end
  if vref_ref gt 0.1
    let vref_dev_pct = abs(v(vref) - vref_ref)/vref_ref*100*(time lt t_end)
    meas tran t_out when vref_dev_pct=1 fall=last
  end
  let st_clear_ns = (t_st - t0)*1e9
  let kn_mid_ns = (t_kn - t0)*1e9
  let timer_clear_ns = (t_tm - t0)*1e9
  let vref_peak_pct = (vref_peak/vref_ref - 1)*100
  let vref_back_us = (t_out - t0)*1e6
  print k st_clear_ns pd_h_at_st kn_mid_ns timer_clear_ns
  print vref_ref vref_peak_pct vref_low vref_back_us
  let k = k + 1
end
.endc

.end
