* ----------------------------------------------------------------------------
* r39_vddh_sag.inc    VDDH sagging below its range with ready high
* ----------------------------------------------------------------------------

* The including deck sets sag_level (V) and sag_time (s). The sag starts at
* 260 us, after ready at every corner, with 1 us edges. The run ends once a
* fresh count has had time to finish, which takes longest at the slow corner:
* a trip of the slew sense restarts the core_ok delay as well as the count.
.param t_sag = 260u
.param t_back = {t_sag + 1u + sag_time}
.param t_stop = {t_back + 1u + (vdd < 1.7 ? 300u : 220u)}

vvddh   vddh   0 pwl(0 0 2u {vdd} {t_sag} {vdd} {t_sag+1u} {sag_level} {t_back} {sag_level} {t_back+1u} {vdd})
vvddl   vddl   0 pwl(0 0 2u {vddl})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd} {t_sag} {vdd} {t_sag+1u} {sag_level} {t_back} {sag_level} {t_back+1u} {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

* Paths are taken from this file's folder. refcore comes from the run's
* header, schematic or extracted.
.include ../../spice/vco.spice
.include ../../spice/trickle_refclock.spice
.include ../macro_loads.inc

.csparam half_h   = {vdd/2}
.csparam t_sag_s  = {t_sag}
.csparam t_back_s = {t_back}
.csparam t_stop_s = {t_stop}

.control
save v(vddh) v(vref) v(clk) v(ready) v(xdut.core_ok) v(xdut.run_h)
tran 100n $&t_stop_s

* ---- before the sag ------------------------------------------------------------
* core_ok and run_h swing with VDDH, so each is judged against half of it.
let ok_rel = v(xdut.core_ok) - v(vddh)/2
let run_rel = v(xdut.run_h) - v(vddh)/2
let t_before = t_sag_s - 20u
let t_just = t_sag_s - 100n
let vref_ref = 0
let t_run_up = -1
let t_ready_up = -1
meas tran vref_ref avg v(vref) from=$&t_before to=$&t_just
meas tran t_run_up when run_rel=0 rise=1 td=20u
meas tran t_ready_up when v(ready)=$&half_h rise=1

* ---- trip, fall and return --------------------------------------------------------
* Each edge is looked for only where its signal crosses, so a sag that ready
* rides out gives no failed measure.
let ready_rel = v(ready) - v(vddh)/2
let after = time gt t_sag_s
let ok_lowest = vecmin(ok_rel * after + (1 - after))
let ready_lowest = vecmin(ready_rel * after + (1 - after))
let t_ok_low = -1
let t_ready_low = -1
let t_run_back = -1
let t_ready_back = -1
let vddh_trip = 0
if ok_lowest lt 0
  meas tran t_ok_low when ok_rel=0 fall=1 td=$&t_sag_s
  meas tran vddh_trip find v(vddh) at=t_ok_low
end
if ready_lowest lt 0
  meas tran t_ready_low when ready_rel=0 fall=1 td=$&t_sag_s
  meas tran t_run_back when run_rel=0 rise=1 td=$&t_sag_s
  meas tran t_ready_back when ready_rel=0 rise=1 td=$&t_sag_s
end

* ---- vref while ready is high ----------------------------------------------------
let window = time gt t_before
let high = ready_rel gt 0
let vref_error_pct = abs(v(vref) - vref_ref) / (vref_ref + 1e-9) * 100
let error_ready = vref_error_pct * high * window
let err_while_ready = 0
meas tran err_while_ready max error_ready
let err_max = vecmax(vref_error_pct * window)

* ---- figures ---------------------------------------------------------------------
* A fresh count holds ready low after run_h returns as long as the first count
* did after run_h first rose. A sequencer left counting gives ready back at once.
* A sag that ready rides out passes on vref alone.
let ready_low_ns = 1e9
let count_ratio = 0
if t_ready_low gt 0
  let ready_low_ns = (t_ready_low - t_sag_s) * 1e9
end
if (t_run_up gt 0) * (t_ready_up gt t_run_up) * (t_run_back gt 0) * (t_ready_back gt t_run_back)
  let count_ratio = (t_ready_back - t_run_back) / (t_ready_up - t_run_up)
end
let ready_was_high = t_ready_up gt 0
let rode_out = t_ready_low lt 0
let restarted = (t_ready_back gt t_back_s) * (count_ratio gt 0.9)
let r39_ok = ready_was_high * (err_while_ready le 1) * ((rode_out + restarted) gt 0)
print vddh_trip ready_low_ns err_while_ready err_max count_ratio r39_ok
.endc
