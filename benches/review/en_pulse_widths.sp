* en_pulse_widths.sp   Lows of en for 25 ns, 150 ns and 3 us on the running macro
* ----------------------------------------------------------------------------

* The CI bench en_pulse gives 50 ns, 300 ns and 1 us. Here a low of 25 ns,
* near the shortest that the driver's 20 ns edges allow, one between, and one
* long enough for pd_h to finish at every corner.

* ---- supplies ---------------------------------------------------------------------
vvddh    vddh   0 pwl(0 0 2u {vdd})
vvddl    vddl   0 pwl(0 0 2u {vddl})
vvload   vload  0 pwl(0 0 2u {vdd})
vvdrive  vdrive 0 pwl(0 0 2u {vdd})

* ---- enable through an hv inverter, 20 ns edges, rising at 10 us ------------------
ven      en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

* ---- macro and its loads ------------------------------------------------------------
.include $ROOT/spice/refcore.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/trickle_refclock.spice
.include $ROOT/benches/macro_loads.inc

.csparam vdd_v      = {vdd}
.csparam ready_trip = {vdd/2}

.control
save v(en) v(vref) v(ready)

let widths = vector(3)
let widths[0] = 25e-9
let widths[1] = 150e-9
let widths[2] = 3e-6
.include $ROOT/benches/en_pulse.inc

print first_ready vref_ref vref_end
print widths ready_fell t_ready_back_us vref_error_pct
.endc

.end
