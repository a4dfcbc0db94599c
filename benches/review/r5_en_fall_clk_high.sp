* r5_en_fall_clk_high.sp   Enable falling during a clock-high phase
* ----------------------------------------------------------------------------

.param t_fall = 300u
.param t_back = 350u

vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 pwl(0 0 2u {vddl})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0 {t_fall} 0 {t_fall+20n} {vdd} {t_back} {vdd} {t_back+20n} 0)

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.control
save v(vddh) v(en) v(vref) v(clk) v(ready)

* ---- first run finds a clock-high phase after ready -------------------------------
tran 100n 300u
let vh = vecmax(v(vddh))
let half_h = vh/2
let t_rise = -1
let t_fall_high = -1
meas tran t_rise when v(clk)=$&half_h rise=4
meas tran t_fall_high when v(clk)=$&half_h fall=1 td=$&t_rise
let t_fall_at = t_rise + (t_fall_high - t_rise)/2
let t_back_at = t_fall_at + 60e-6
let t_stop = t_back_at + 300e-6
let t_fall_us = t_fall_at*1e6
set fall_us = "$&t_fall_us"
alterparam t_fall = $&t_fall_at
alterparam t_back = $&t_back_at
reset

* ---- second run drops en there and enables again -----------------------------------
tran 100n $&t_stop
let vh = vecmax(v(vddh))
let half_h = vh/2
let t_en_low = -1
let t_ready2 = -1
meas tran t_en_low when v(en)=$&half_h fall=1
meas tran t_ready2 when v(ready)=$&half_h rise=2
let r5_ok = 1
if t_ready2 le 0
  let r5_ok = 0
else
  let hold = (time gt (t_en_low + 1e-6)) * (time lt (t_ready2 - 1e-6))
  let clk_held = vecmax(v(clk)*hold)
  let ready_held = vecmax(v(ready)*hold)
  if clk_held gt 0.1*vh
    let r5_ok = 0
  end
  if ready_held gt 0.1*vh
    let r5_ok = 0
  end
  print clk_held ready_held
end
let t_fall_us = $fall_us
let t_ready2_us = t_ready2*1e6
print t_fall_us t_ready2_us r5_ok
.endc

.end
