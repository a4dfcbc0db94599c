* r3_en_droop.sp   Enable drooping to half the harvester rail for 100 ns
* ----------------------------------------------------------------------------

* The droop comes from the enable driver's own rail, so en follows it with real edges.
vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 pwl(0 0 2u {vddl})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd} 300u {vdd} 300.02u {vdd/2} 300.1u {vdd/2} 300.12u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.control
save v(vddh) v(en) v(vref) v(clk) v(ready)
tran 100n 600u
let vh = vecmax(v(vddh))
let half_h = vh/2
let t_rdy = -1
meas tran t_rdy when v(ready)=$&half_h rise=1
meas tran vref_final avg v(vref) from=580u to=600u
meas tran en_min min v(en) from=299u to=302u

* ---- ready never stands on an unsettled reference ------------------------------------
let r3_ok = 1
if t_rdy le 0
  let r3_ok = 0
else
  let err_while_ready = vecmax(abs(v(vref) - vref_final)/vref_final*100*(v(ready) gt half_h))
  meas tran ready_min min v(ready) from=299u to=600u
  if err_while_ready gt 1
    let r3_ok = 0
  end
  print err_while_ready ready_min
end
print en_min r3_ok
.endc

.end
