* r3_en_slow_fall.sp   Enable falling over 1 us on a running macro
* ----------------------------------------------------------------------------

* The enable driver's own rail falls over 1 us, so en follows it down slowly.
vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 pwl(0 0 2u {vddl})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd} 300u {vdd} 301u 0)
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.control
save v(vddh) v(en) v(vref) v(clk) v(ready)
tran 100n 330u
let vh = vecmax(v(vddh))
let half_h = vh/2
let t_rdy = -1
let t_off = -1
meas tran t_rdy when v(ready)=$&half_h rise=1
meas tran vref_final avg v(vref) from=280u to=300u

* ---- ready falls while the reference still holds --------------------------------------
let r3_slow_ok = 0
if t_rdy gt 0
  meas tran t_off when v(ready)=$&half_h fall=1
  let err_while_ready = vecmax(abs(v(vref) - vref_final)/vref_final*100*(v(ready) gt 0.1*vh))
  meas tran clk_end max v(clk) from=305u to=330u
  meas tran ready_end max v(ready) from=305u to=330u
  let r3_slow_ok = (t_off gt 300u) * (t_off lt 302u) * (err_while_ready le 1) * (clk_end lt 0.1*vh) * (ready_end lt 0.1*vh)
  let t_ready_off_us = (t_off - 300u)*1e6
  print t_ready_off_us err_while_ready clk_end ready_end
end
print r3_slow_ok
.endc

.end
