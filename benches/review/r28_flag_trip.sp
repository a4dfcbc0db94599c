* r28_flag_trip.sp   Trip levels of the VDDL-present flag
* ----------------------------------------------------------------------------

* refcore and en_ctrl alone. Once the core has settled, VDDL ramps from its
* level down to 0.5 V in 1 ms and back up in 1 ms, so both trip levels are read
* at a slope of about 1 mV/us.
.param t_down = 200u

vh   vddh 0 {vdd}
vl   vddl 0 pwl(0 {vddl} {t_down} {vddl} {t_down+1m} 0.5 {t_down+2m} {vddl})
vein ein  0 pwl(0 {vdd} 10u {vdd} 10.02u 0)

* ---- enable through an hv inverter -------------------------------------------
xdp  en ein vddh vddh sg13_hv_pmos w=4u l=0.5u
xdn  en ein 0    0    sg13_hv_nmos w=2u l=0.6u

* ---- devices under test and their loads -----------------------------------------
.include $ROOT/spice/refcore.spice
vmen vddh vddh_en 0
xen  en core_ok pg vddl vddh_en 0 en_h pd_h run_h en_ctrl
xdut vddh 0 en_h pd_h vref ibias core_ok pg refcore
xcv  vref 0 cap_cmim w=18.26e-6 l=18.26e-6
xbd  ibias ibias 0 0 sg13_hv_nmos w=2u l=20u

.csparam half_h = {vdd/2}
.csparam t_mid  = {t_down + 1m}

.control
save v(vddl) v(xen.vddl_ok) v(run_h) i(vmen)
tran 200n 2.25m
let t_fall = -1
let t_rise = -1
let t_run = -1
meas tran t_fall when v(xen.vddl_ok)=$&half_h fall=1 td=100u
meas tran t_rise when v(xen.vddl_ok)=$&half_h rise=1 td=$&t_mid
meas tran t_run when v(run_h)=$&half_h rise=1 td=$&t_mid
let trip_fall = 0
let trip_rise = 0
let vddl_at_run_h = 0
if t_fall gt 0
  meas tran trip_fall find v(vddl) at=$&t_fall
end
if t_rise gt 0
  meas tran trip_rise find v(vddl) at=$&t_rise
end
if t_run gt 0
  meas tran vddl_at_run_h find v(vddl) at=$&t_run
end
meas tran i_avg avg i(vmen) from=150u to=200u
let i_en_ctrl_na = i_avg*1e9
let hysteresis_mv = (trip_rise - trip_fall)*1e3
print trip_fall trip_rise hysteresis_mv vddl_at_run_h i_en_ctrl_na
.endc

.end
