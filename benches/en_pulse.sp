* en_pulse.sp   Short en lows on a running macro and ready's return

* ---- supplies ---------------------------------------------------------------------
vvddh    vddh   0 pwl(0 0 2u {vdd})
vvddl    vddl   0 pwl(0 0 2u {vddl})
vvload   vload  0 pwl(0 0 2u {vdd})
vvdrive  vdrive 0 pwl(0 0 2u {vdd})

* ---- enable through an hv inverter, 20 ns edges, rising at 10 us ------------------
* The lows of en are written into this source while the run is paused.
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

* ---- en low for 50 ns, 300 ns and 1 us, each once ready is high -------------------
let widths = vector(3)
let widths[0] = 50e-9
let widths[1] = 300e-9
let widths[2] = 1e-6
.include $ROOT/benches/en_pulse.inc

* ---- figures ----------------------------------------------------------------------------
let ready_back_50ns_us = t_ready_back_us[0]
let ready_back_300ns_us = t_ready_back_us[1]
let ready_back_1us_us = t_ready_back_us[2]
let vref_error_50ns_pct = vref_error_pct[0]
let vref_error_300ns_pct = vref_error_pct[1]
let vref_error_1us_pct = vref_error_pct[2]
print first_ready vref_ref vref_end
print ready_back_50ns_us ready_back_300ns_us ready_back_1us_us
print vref_error_50ns_pct vref_error_300ns_pct vref_error_1us_pct
.endc

.end
