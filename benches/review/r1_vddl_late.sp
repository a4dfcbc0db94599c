* r1_vddl_late.sp   Logic rail rising 50 us after enable
* ----------------------------------------------------------------------------

vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 pwl(0 0 60u 0 62u {vddl})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.control
save v(vddh) v(vddl) v(en) v(vref) v(clk) v(ready)
tran 100n 500u
let vh = vecmax(v(vddh))
let half_h = vh/2
let t_rdy = -1
meas tran t_rdy when v(ready)=$&half_h rise=1
meas tran vref_final avg v(vref) from=480u to=500u

* ---- ready and clk low until the count ends, ready only on a settled vref -----------
let r1_late_ok = 1
if t_rdy le 62e-6
  let r1_late_ok = 0
else
  let before = time lt (t_rdy - 1e-6)
  let clk_before = vecmax(v(clk)*before)
  let ready_before = vecmax(v(ready)*before)
  let err_while_ready = vecmax(abs(v(vref) - vref_final)/vref_final*100*(v(ready) gt half_h))
  if clk_before gt 0.1*vh
    let r1_late_ok = 0
  end
  if ready_before gt 0.1*vh
    let r1_late_ok = 0
  end
  if err_while_ready gt 1
    let r1_late_ok = 0
  end
  print clk_before ready_before err_while_ready
end
let t_ready_after_vddl_us = (t_rdy - 62e-6)*1e6
print t_ready_after_vddl_us r1_late_ok
.endc

.end
