* supply_loss.sp   Logic rail outage and harvester rail sag after ready
* ----------------------------------------------------------------------------

* VDDL drops to 0 V for 10 us at t_out. VDDH, the loads and the enable driver
* sag together to 1.2 V for 20 us at t_sag, because they share the one rail.
.param t_out = 220u  t_sag = 380u  sag = 1.2

* ---- supplies ---------------------------------------------------------------------
vvddh   vddh   0 pwl(0 0 2u {vdd} {t_sag} {vdd} {t_sag+1u} {sag} {t_sag+21u} {sag} {t_sag+22u} {vdd})
vvddl   vddl   0 pwl(0 0 2u {vddl} {t_out} {vddl} {t_out+1u} 0 {t_out+11u} 0 {t_out+12u} {vddl})
vvload  vload  0 pwl(0 0 2u {vdd} {t_sag} {vdd} {t_sag+1u} {sag} {t_sag+21u} {sag} {t_sag+22u} {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd} {t_sag} {vdd} {t_sag+1u} {sag} {t_sag+21u} {sag} {t_sag+22u} {vdd})

* ---- enable through an hv inverter, 20 ns edges, rising at 10 us ------------------
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

* ---- macro and its loads ------------------------------------------------------------
.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.csparam half_h    = {vdd/2}
.csparam tenth_h   = {vdd/10}
.csparam half_l    = {vddl/2}
.csparam out_start = {t_out}
.csparam sag_start = {t_sag}
.csparam sag_end   = {t_sag + 22u}

* The outage delay runs from VDDL passing the top of the flag's stated trip
* window, the earliest point at which the flag may fall.
.csparam vtrip_top = 0.95

.control
save v(vddl) v(vref) v(clk) v(ready) v(xdut.run_l) v(xdut.clk_ring)

* ---- run until ready returns after the sag, then four clock periods ---------------
* The deck stops at a fixed number of cycles after the last ready, so its length
* follows the corner rather than a worst-case time.
stop when v(ready) gt $&half_h when time gt $&sag_end
tran 100n 900u
let t_pause = vecmax(time)
let t_stop = t_pause + 48e-6
delete all
stop when time gt $&t_stop
resume

* ---- first wake-up ----------------------------------------------------------------------
let t_run0 = -1
let t_rdy0 = -1
meas tran t_run0 when v(xdut.run_l)=$&half_l rise=1
meas tran t_rdy0 when v(ready)=$&half_h rise=1

* ---- clock edges from run_l to ready, the fresh count --------------------------------
let windows_from = vector(3)
let windows_to = vector(3)
let counts = vector(3)
let windows_from[0] = t_run0
let windows_to[0] = t_rdy0

* ---- outage of VDDL ----------------------------------------------------------------
* run_l can follow VDDL up for a moment as the rail returns, so its release is
* taken after VDDL is back in range.
let t_cross = -1
let t_ready_low = -1
let t_run1 = -1
let t_rdy1 = -1
meas tran t_cross when v(vddl)=$&vtrip_top fall=1 td=$&out_start
meas tran t_ready_low when v(ready)=$&tenth_h fall=1 td=$&out_start
let t_back = -1
meas tran t_back when v(vddl)=$&vtrip_top rise=1 td=$&out_start
if t_back gt out_start
  meas tran t_run1 when v(xdut.run_l)=$&half_l rise=1 td=$&t_back
end
meas tran t_rdy1 when v(ready)=$&half_h rise=1 td=$&out_start
let windows_from[1] = t_run1
let windows_to[1] = t_rdy1

let vddl_fall_us = 1e3
let clk_max_out = 1e3
let ready_max_out = 1e3
if t_cross gt out_start
  if t_ready_low gt t_cross
    let vddl_fall_us = (t_ready_low - t_cross)*1e6
  end
  if t_rdy1 gt t_cross
    let t_hold = t_cross + 1e-6
    let t_rearm = t_rdy1 - 1e-6
    let window = (time gt t_hold) * (time lt t_rearm)
    let clk_max_out = vecmax(v(clk)*window)
    let ready_max_out = vecmax(v(ready)*window)
  end
end

* ---- sag of VDDH --------------------------------------------------------------------
let t_ready_sag = -1
let t_run2 = -1
let t_rdy2 = -1
meas tran t_ready_sag when v(ready)=$&half_h fall=1 td=$&sag_start
meas tran t_run2 when v(xdut.run_l)=$&half_l rise=1 td=$&sag_start
meas tran t_rdy2 when v(ready)=$&half_h rise=1 td=$&sag_start
let windows_from[2] = t_run2
let windows_to[2] = t_rdy2

* ---- counts --------------------------------------------------------------------------
let w = 0
while w lt 3
  let t_from = windows_from[w]
  let t_to = windows_to[w]
.include $ROOT/benches/clock_edges.inc
  let counts[w] = edges
  let w = w + 1
end
let count_first = counts[0]
let count_vddl = counts[1]
let count_vddh = counts[2]

* ---- reference while ready is high -----------------------------------------------------
let vref_settled = 0
let vref_error_pct = 100
if t_rdy0 gt 0
  let t_before = out_start - 20e-6
  meas tran vref_settled avg v(vref) from=$&t_before to=$&out_start
  let ready_high = v(ready) gt half_h
  let vref_error_pct = vecmax(abs(v(vref) - vref_settled)*ready_high)/vref_settled*100
end

* ---- verdict ------------------------------------------------------------------------------
let vddl_ok = 1
if vddl_fall_us gt 1
  let vddl_ok = 0
end
if clk_max_out gt tenth_h
  let vddl_ok = 0
end
if ready_max_out gt tenth_h
  let vddl_ok = 0
end
if count_first lt 1
  let vddl_ok = 0
end
if count_vddl ne count_first
  let vddl_ok = 0
end
let vddh_ok = 1
if t_ready_sag le sag_start
  let vddh_ok = 0
end
if count_vddh ne count_first
  let vddh_ok = 0
end
let supply_loss_ok = vddl_ok * vddh_ok
if vref_error_pct gt 1
  let supply_loss_ok = 0
end

print supply_loss_ok vddl_ok vddh_ok vddl_fall_us vref_error_pct
print count_first count_vddl count_vddh vref_settled
.endc

.end
