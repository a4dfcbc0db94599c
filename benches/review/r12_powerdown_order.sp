* r12_powerdown_order.sp   Enable falling on a running macro, clock high
* ----------------------------------------------------------------------------

.param t_fall = 320u

vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 pwl(0 0 2u {vddl})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0 {t_fall} 0 {t_fall+20n} {vdd})

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.csparam half_h  = {vdd/2}
.csparam tenth_h = {vdd/10}

.control
save v(en) v(vref) v(clk) v(ready) v(xdut.run_h) v(xdut.pd_h)

* ---- first run finds a clock-high phase after ready ---------------------------
* A second full run places the fall. Moving the edge with alter in a paused
* run reset the sequencer some 6 ns before the edge began.
tran 100n 340u
let t_rise = -1
let t_fall_high = -1
meas tran t_rise when v(clk)=$&half_h rise=2
meas tran t_fall_high when v(clk)=$&half_h fall=1 td=$&t_rise
let found = (t_rise gt 0) * (t_fall_high gt t_rise)
if found = 0
  let t_rise = 250e-6
  let t_fall_high = 250e-6
end
let t_fall_at = t_rise + (t_fall_high - t_rise)/2
let t_stop = t_fall_at + 10e-6
set found = "$&found"
set stop_s = "$&t_stop"
alterparam t_fall = $&t_fall_at
reset

* ---- second run drops en in the middle of that phase --------------------------
tran 100n $stop_s
let t_en = -1
let vref_ref = 0
let t_ready_low = -1
let t_clk_low = -1
let t_run_low = -1
let t_pd_high = -1
let t_vref_out = -1
meas tran t_en when v(en)=$&half_h fall=1 td=20u
let t_before = t_en - 5e-6
let t_just = t_en - 100e-9
if t_en gt 20e-6
  meas tran vref_ref avg v(vref) from=$&t_before to=$&t_just
  meas tran t_ready_low when v(ready)=$&tenth_h fall=1 td=$&t_before
  meas tran t_clk_low when v(clk)=$&tenth_h fall=1 td=$&t_before
  meas tran t_run_low when v(xdut.run_h)=$&half_h fall=1 td=$&t_before
  meas tran t_pd_high when v(xdut.pd_h)=$&half_h rise=1 td=$&t_before
end
if vref_ref gt 0.1
  let vref_error_pct = abs(v(vref) - vref_ref)/vref_ref*100
  meas tran t_vref_out when vref_error_pct=1 rise=1 td=$&t_before
end

* ---- times from en falling and the order ---------------------------------------
* A missing edge reads as never for ready and clk, and as the window end for
* vref, which then passes only if both outputs fell inside the window.
let t_ready_low_ns = 1e9
let t_clk_low_ns = 1e9
let t_vref_out_ns = ($stop_s - t_en)*1e9
let t_run_low_ns = (t_run_low - t_en)*1e9
let t_pd_high_ns = (t_pd_high - t_en)*1e9
if t_ready_low gt 0
  let t_ready_low_ns = (t_ready_low - t_en)*1e9
end
if t_clk_low gt 0
  let t_clk_low_ns = (t_clk_low - t_en)*1e9
end
if t_vref_out gt 0
  let t_vref_out_ns = (t_vref_out - t_en)*1e9
end
let outputs_low_ns = t_ready_low_ns
if t_clk_low_ns gt outputs_low_ns
  let outputs_low_ns = t_clk_low_ns
end
let margin_ns = t_vref_out_ns - outputs_low_ns
let t_en_us = t_en*1e6
let clock_found = $found
let r12_ok = $found * (t_en gt 20e-6) * (vref_ref gt 0.1) * (margin_ns gt 0)
print clock_found t_en_us vref_ref
print t_run_low_ns t_pd_high_ns
print t_ready_low_ns t_clk_low_ns t_vref_out_ns margin_ns
print r12_ok
.endc

.end
