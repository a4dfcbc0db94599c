* powerdown.sp   Supply currents of the macro held in power-down

* ---- supplies ---------------------------------------------------------------------
vvddh    vddh  0 pwl(0 0 2u {vdd})
vvddl    vddl  0 pwl(0 0 2u {vddl})
vvload   vload  0 pwl(0 0 2u {vdd})
vvdrive  vdrive 0 pwl(0 0 2u {vdd})

* ---- enable held low through an hv inverter ----------------------------------------
ven    en_in 0 pwl(0 0 2u {vdd})

* ---- macro and its loads ------------------------------------------------------------
.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.control
save v(vddh) v(vref) v(clk) v(ready) i(vvddh) i(vvddl)
tran 100n 200u

let vh = vecmax(v(vddh))

* ---- currents after the supplies settle --------------------------------------------
meas tran i_vddh avg i(vvddh) from=150u to=200u
meas tran i_vddl avg i(vvddl) from=150u to=200u
let i_vddh_na = -i_vddh*1e9
let i_vddl_na = -i_vddl*1e9

* ---- outputs held low --------------------------------------------------------------
let late = time gt 150e-6
let vref_late = vecmax(v(vref)*late)
let clk_late = vecmax(v(clk)*late)
let ready_late = vecmax(v(ready)*late)
let outputs_low = 1
if vref_late gt 0.05
  let outputs_low = 0
end
if clk_late gt 0.1*vh
  let outputs_low = 0
end
if ready_late gt 0.1*vh
  let outputs_low = 0
end

print i_vddh_na i_vddl_na outputs_low
.endc

.end
