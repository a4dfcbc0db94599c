* ----------------------------------------------------------------------------
* vddh_slew_core.inc  Device under test, loads and the judgement of a ramp
* ----------------------------------------------------------------------------

* Shared by vddh_slew.inc and vddh_slew_after.inc, which set the VDDH source
* vh and the parameters t_settle, t_ramp, t_end, v_from and v_to. vref before
* the ramp is read over the 10 us before it starts.

* ---- enable driver through an hv inverter from a driver rail ----------------
ve  ein 0 0
xdp en ein vddh vddh sg13_hv_pmos w=4u l=0.5u
xdn en ein 0    0    sg13_hv_nmos w=2u l=0.6u

* ---- device under test ----------------------------------------------------------
* en_ctrl, the two ls_up gates and their wiring load pg as in the macro.
xen  en ok pg vddl vddh 0 enh pdh run en_ctrl
xdut vddh 0 enh pdh vref ib ok pg refcore
xlc  0 run vddl vddh 0 clkh pg ls_up
xlr  0 run vddl vddh 0 rdyh pg ls_up
xwpg pg 0 cparasitic c=2f
xwph pg vddh cparasitic c=6f

* ---- loads --------------------------------------------------------------------
* The vref load of the macro benches, and an hv diode on ibias that stands in
* for the oscillator bias diode.
xcv  vref 0 cap_cmim w=18.26e-6 l=18.26e-6
vm   ib bd 0
xbd  bd bd 0 0 sg13_hv_nmos w=2u l=20u

.csparam ts = {t_settle}
.csparam tr = {t_ramp}
.csparam te = {t_end}
.csparam vf = {v_from}
.csparam vt = {v_to}

.control
save v(vddh) v(vref) v(ok) v(pg)
let tstep = tr / 200
if tstep gt 200n
  let tstep = 200n
end
tran $&tstep $&te
let t_a = ts - 10u
let t_z = te - 10u
meas tran vref_a avg v(vref) from=$&t_a to=$&ts
meas tran vref_z avg v(vref) from=$&t_z to=$&te
let line = vref_a + (vref_z - vref_a) * (v(vddh) - vf) / (vt - vf)
let err = (v(vref) - line) / line * 100
let okr = v(ok) / (v(vddh) + 1m)
let after = time gt ts
* ok_held: core_ok stayed above half of VDDH from the ramp's start to the end.
let ok_min = vecmin(okr * after + (1 - after))
let ok_held = ok_min gt 0.5
* ok_before: core_ok was high when the ramp began, else the run judges nothing.
meas tran ok_at_ramp find okr at=$&ts
let ok_before = ok_at_ramp gt 0.5
* The error is read while core_ok is high; a trip ends the window.
let t_trip = te
if ok_min lt 0.5
  meas tran t_trip_m when okr=0.5 fall=1 td=$&ts
  let t_trip = t_trip_m
end
let win = after * (time lt t_trip)
let err_hi = vecmax(err * win)
let err_lo = vecmin(err * win)
let err_abs = vecmax(abs(err) * win)
let trip_us = (t_trip - ts) * 1e6
let vh_trip = vf + (vt - vf) * (t_trip - ts) / tr
print vref_a vref_z err_hi err_lo err_abs ok_before ok_held trip_us vh_trip
.endc
