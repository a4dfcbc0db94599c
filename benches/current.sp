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

.control
save v(vddh) v(en) v(clk) v(ready) i(vvddh) i(vvddl)
tran 100n 420u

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
