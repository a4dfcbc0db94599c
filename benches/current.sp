* current.sp   Active supply current of the whole macro

* ---- supplies ---------------------------------------------------------------------
vvddh    vddh  0 pwl(0 0 2u {vdd})
vvddl    vddl  0 pwl(0 0 2u {vddl})
vvload   vload  0 pwl(0 0 2u {vdd})
vvdrive  vdrive 0 pwl(0 0 2u {vdd})

* ---- enable through an hv inverter, 20 ns edges, rising at 10 us ------------------
ven    en_in 0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

* ---- macro and its loads ------------------------------------------------------------
.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.csparam ready_trip = {vdd/2}
.csparam ring_trip = {vddl/2}

.control
save v(vddh) v(en) v(clk) v(ready) v(xdut.clk_ring) i(vvddh) i(vvddl)

* ---- run to ready, then ten ring periods -----------------------------------------
* The run pauses when ready rises and ends ten ring periods later, past the eighth
* clk edge that closes the average. The pause breakpoint is deleted before resuming,
* because ngspice would otherwise stop again on the same condition at once.
stop when v(ready) > $&ready_trip
tran 100n 420u
let t_paused = time[length(time) - 1]
let t_ring2 = -1
let t_ring4 = -1
meas tran t_ring2 when v(xdut.clk_ring)=$&ring_trip rise=2
meas tran t_ring4 when v(xdut.clk_ring)=$&ring_trip rise=4
delete all
if t_ring4 gt t_ring2
  let t_stop = t_paused + 5*(t_ring4 - t_ring2)
  stop when time > $&t_stop
end
resume

let vh = vecmax(v(vddh))
let half_h = vh/2

* ---- whole clock cycles after ready (a failed measure leaves the -1) -------------
let t_rdy = -1
let t_from = -1
let t_to = -1
meas tran t_rdy when v(ready)=$&half_h rise=1
if t_rdy gt 0
  meas tran t_from when v(clk)=$&half_h rise=3 td=$&t_rdy
  meas tran t_to when v(clk)=$&half_h rise=8 td=$&t_rdy
end

* ---- both rails averaged ----------------------------------------------------------
let i_active_ua = 1e6
if t_to gt 0
  meas tran i_vddh avg i(vvddh) from=$&t_from to=$&t_to
  meas tran i_vddl avg i(vvddl) from=$&t_from to=$&t_to
  let i_vddh_ua = -i_vddh*1e6
  let i_vddl_ua = -i_vddl*1e6
  let i_active_ua = i_vddh_ua + i_vddl_ua
  print i_vddh_ua i_vddl_ua
end
print i_active_ua
.endc

.end
