* r2_slow_ramp.sp   Harvester rail ramping over 10 ms with en tied high
* ----------------------------------------------------------------------------

* en follows the rail through the enable driver, whose input is held low.
vvddh   vddh   0 pwl(0 0 10m {vdd})
vvddl   vddl   0 {vddl}
vvload  vload  0 pwl(0 0 10m {vdd})
vvdrive vdrive 0 pwl(0 0 10m {vdd})
ven     en_in  0 0

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.control
save v(vddh) v(vref) v(clk) v(ready)
tran 1u 10.6m

* ---- ready against the rail and the settled reference ---------------------------------
let t_rdy = -1
let vref_rdy = 0
let vddh_rdy = 0
meas tran vref_final avg v(vref) from=10.5m to=10.6m
meas tran t_rdy when v(ready)=0.8 rise=1
let r2_ok = 0
if t_rdy gt 0
  meas tran vref_rdy find v(vref) at=$&t_rdy
  meas tran vddh_rdy find v(vddh) at=$&t_rdy
  let vref_error_at_ready_pct = abs(vref_rdy - vref_final)/vref_final*100
  let clk_before = vecmax(v(clk)*(time lt t_rdy))
  let ready_after = vecmin(v(ready) + 10*(time lt (t_rdy + 1e-6)))
  let r2_ok = (vref_error_at_ready_pct le 1) * (clk_before lt 0.1*vddh_rdy) * (ready_after gt 0.9*vddh_rdy)
  let t_ready_ms = t_rdy*1e3
  print t_ready_ms vddh_rdy vref_error_at_ready_pct clk_before
end
print vref_final r2_ok
.endc

.end
