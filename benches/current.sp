* current.sp   Active supply current of the whole macro

* ---- loads and drivers -----------------------------------------------------------
.subckt hv_inverter in out vdd vss
xmp out in vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xmn out in vss vss sg13_hv_nmos w=2u l=0.6u ng=1
.ends hv_inverter

* ---- supplies ---------------------------------------------------------------------
vvddh    vddh  0 pwl(0 0 2u {vdd})
vvddl    vddl  0 pwl(0 0 2u {vddl})
vvddload vload 0 pwl(0 0 2u {vdd})

* ---- enable through an hv inverter, 20 ns edges, rising at 10 us ------------------
ven    en_in 0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)
xdrive en_in en vload 0 hv_inverter

* ---- macro --------------------------------------------------------------------------
.include $ROOT/spice/refcore.spice
.include $ROOT/spice/trickle_refclock.spice
xdut vddh vddl 0 en vref clk ready trickle_refclock

* ---- output loads -------------------------------------------------------------------
xcvref  vref  0 cap_cmim w=18.3u l=18.3u
xclkinv clk   clk_next   vload 0 hv_inverter
xclkcap clk   0 cap_cmim w=7.9u l=7.9u
xrdyinv ready ready_next vload 0 hv_inverter
xrdycap ready 0 cap_cmim w=7.9u l=7.9u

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
