* r28_vddl_ramp.sp   Logic rail ramping up with en high
* ----------------------------------------------------------------------------

* VDDL ramps from 0 V to its level in 1 ms, starting after en has risen, and
* the run stops 25 us after ready, past the next ring edge at every corner.
.param t_up = 20u

vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 pwl(0 0 {t_up} 0 {t_up+1m} {vddl})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.csparam half_h     = {vdd/2}
.csparam half_l     = {vddl/2}
.csparam tenth_l    = {vddl/10}

.control
save v(vddl) v(ready) v(xdut.run_h) v(xdut.run_l) v(xdut.ready_l) v(xdut.clk_l)
save v(xdut.clk_ring) v(xdut.xen_ctrl.vddl_ok)
stop when v(ready) gt $&half_h
tran 100n 1.5m
let t_pause = vecmax(time)
let t_stop = t_pause + 25e-6
delete all
stop when time gt $&t_stop
resume

* ---- rising rail --------------------------------------------------------------------
let t_flag_up = -1
let t_run_h = -1
let t_run_l = -1
let t_ready = -1
meas tran t_flag_up when v(xdut.xen_ctrl.vddl_ok)=$&half_h rise=1 td=20u
meas tran t_run_h when v(xdut.run_h)=$&half_h rise=1 td=20u
meas tran t_run_l when v(xdut.run_l)=$&half_l rise=1 td=20u
meas tran t_ready when v(ready)=$&half_h rise=1 td=20u

let trip_rise = 0
let vddl_at_run_h = 0
let seq_at_run = 1e3
if t_flag_up gt 20e-6
  meas tran trip_rise find v(vddl) at=$&t_flag_up
end
if t_run_h gt 20e-6
  meas tran vddl_at_run_h find v(vddl) at=$&t_run_h
end
if t_run_l gt 20e-6
  let t_probe = t_run_l - 50e-9
  meas tran ready_l_at find v(xdut.ready_l) at=$&t_probe
  meas tran clk_l_at find v(xdut.clk_l) at=$&t_probe
  let seq_at_run = max(ready_l_at, clk_l_at)
end
let t_from = t_run_l
let t_to = t_ready
.include $ROOT/benches/clock_edges.inc
let count = edges

* ---- verdict ---------------------------------------------------------------------------
* run_h and the flag cross mid-rail some ns apart, so run_h is judged by the
* level of VDDL at its edge.
let r28_ramp_ok = 1
let trip_floor = trip_rise - 0.01
if t_flag_up le 20e-6
  let r28_ramp_ok = 0
end
if vddl_at_run_h lt trip_floor
  let r28_ramp_ok = 0
end
if seq_at_run gt tenth_l
  let r28_ramp_ok = 0
end
if count lt 3
  let r28_ramp_ok = 0
end
if t_ready le t_run_l
  let r28_ramp_ok = 0
end
print trip_rise vddl_at_run_h count r28_ramp_ok
.endc

.end
