* r1_vddl_off.sp   Logic rail off, in power-down and then enabled
* ----------------------------------------------------------------------------

* With VDDL at zero nothing on the logic rail switches, so the usual tolerances
* serve. The tight ones that the logic edges need make this run crawl.
.option abstol=1e-12 chgtol=1e-14 vntol=1e-6

vvddh   vddh   0 pwl(0 0 2u {vdd})
vvddl   vddl   0 0
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 60u {vdd} 60.02u 0)

.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.control
save v(vddh) v(en) v(clk) v(ready) i(vvddh)
tran 100n 160u
let vh = vecmax(v(vddh))
meas tran i_pd avg i(vvddh) from=40u to=60u
let i_vddh_pd_na = -i_pd*1e9
let window = time gt 20e-6
let clk_max = vecmax(v(clk)*window)
let ready_max = vecmax(v(ready)*window)
let r1_off_ok = 1
if clk_max gt 0.1*vh
  let r1_off_ok = 0
end
if ready_max gt 0.1*vh
  let r1_off_ok = 0
end
print i_vddh_pd_na clk_max ready_max r1_off_ok
.endc

.end
