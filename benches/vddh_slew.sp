* VDDH ramps on the running macro: a held slew in both directions, then a fast rise
* ----------------------------------------------------------------------------
* vddh_slew.sp     VDDH ramps after ready, whole macro
* ----------------------------------------------------------------------------

* After ready VDDH (with the loads and the enable driver, which share the rail)
* rises from the corner's VDDH to 3.3 V at 0.1 V/us, the slew that the macro
* holds, stays there, falls back at 0.02 V/us, and then rises to 3.3 V at
* 1 V/us, faster than the rise sense's trip. ready must stay high with vref
* within 1 % of its line through the two held ramps, fall before vref leaves
* 1 % on the fast rise, and come back after a fresh count.
.param t_up = 220u  t_dn = 300u  t_fast = 420u  v_top = 3.3
.param t_up_end = {t_up + (v_top - vdd) / 0.1e6}
.param t_dn_end = {t_dn + (v_top - vdd) / 0.02e6}
.param t_fast_end = {t_fast + (v_top - vdd) / 1e6}

* ---- supplies ---------------------------------------------------------------------
vvddh   vddh   0 pwl(0 0 2u {vdd} {t_up} {vdd} {t_up_end} {v_top} {t_dn} {v_top} {t_dn_end} {vdd} {t_fast} {vdd} {t_fast_end} {v_top})
vvddl   vddl   0 pwl(0 0 2u {vddl})
vvload  vload  0 pwl(0 0 2u {vdd} {t_up} {vdd} {t_up_end} {v_top} {t_dn} {v_top} {t_dn_end} {vdd} {t_fast} {vdd} {t_fast_end} {v_top})
vvdrive vdrive 0 pwl(0 0 2u {vdd} {t_up} {vdd} {t_up_end} {v_top} {t_dn} {v_top} {t_dn_end} {vdd} {t_fast} {vdd} {t_fast_end} {v_top})

* ---- enable through an hv inverter, 20 ns edges, rising at 10 us ------------------
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

* ---- macro and its loads ------------------------------------------------------------
.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.csparam half_l    = {vddl/2}
.csparam vlow      = {vdd}
.csparam vtop      = {v_top}
.csparam up_start  = {t_up}
.csparam dn_start  = {t_dn}
.csparam fast_start = {t_fast}
.csparam fast_end  = {t_fast_end}

.control
save v(vddh) v(vref) v(ready) v(xdut.run_l) v(xdut.core_ok)

* ---- run until ready returns after the fast rise, then 20 us ----------------------
stop when v(ready) gt 1.65 when time gt $&fast_end
tran 100n 900u
let t_pause = vecmax(time)
let t_stop = t_pause + 20e-6
delete all
stop when time gt $&t_stop
resume

* ready and run_l swing with their rails, so each is judged against half of it.
let ready_rel = v(ready) - v(vddh) / 2
let run_rel = v(xdut.run_l) - half_l

* ---- first wake-up ----------------------------------------------------------------------
let t_run0 = -1
let t_rdy0 = -1
meas tran t_run0 when run_rel=0 rise=1
meas tran t_rdy0 when ready_rel=0 rise=1

* ---- the line: vref settled at the low and the top VDDH --------------------------
let t_a0 = up_start - 20e-6
let t_b0 = dn_start - 20e-6
let vref_low = 0
let vref_top = 0
meas tran vref_low avg v(vref) from=$&t_a0 to=$&up_start
meas tran vref_top avg v(vref) from=$&t_b0 to=$&dn_start
let line = vref_low + (vref_top - vref_low) * (v(vddh) - vlow) / (vtop - vlow)
let err = abs(v(vref) - line) / (line + 1e-9) * 100

* ---- held ramps: ready high and vref within 1 % from the rise to the fast rise -----
let held = (time gt up_start) * (time lt fast_start)
let ready_min_held = vecmin(ready_rel * held + (1 - held))
let err_held = vecmax(err * held)

* ---- fast rise: ready falls, vref read until it does ----------------------------
let t_ready_low = -1
let t_run1 = -1
let t_rdy1 = -1
meas tran t_ready_low when ready_rel=0 fall=1 td=$&fast_start
let err_fast = 100
let ready_low_ns = 1e9
if t_ready_low gt fast_start
  let before = (time gt fast_start) * (time lt t_ready_low)
  let err_fast = vecmax(err * before)
  let ready_low_ns = (t_ready_low - fast_start) * 1e9
  meas tran t_run1 when run_rel=0 rise=1 td=$&t_ready_low
  meas tran t_rdy1 when ready_rel=0 rise=1 td=$&t_ready_low
end

* ---- fresh count: ready returns as long after run_l as it first did ---------------
let count_ratio = 0
if (t_rdy0 gt t_run0) * (t_run0 gt 0) * (t_run1 gt 0) * (t_rdy1 gt t_run1)
  let count_ratio = (t_rdy1 - t_run1) / (t_rdy0 - t_run0)
end

let held_ok = (t_rdy0 gt 0) * (t_rdy0 lt up_start) * (ready_min_held gt 0) * (err_held le 1)
let fast_ok = (err_fast le 1) * (count_ratio gt 0.9)
let vddh_slew_ok = held_ok * fast_ok
print err_held ready_min_held err_fast ready_low_ns count_ratio vddh_slew_ok
.endc
.end
