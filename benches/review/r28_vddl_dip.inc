* ----------------------------------------------------------------------------
* r28_vddl_dip.inc    Dips of the logic rail on a running macro
* ----------------------------------------------------------------------------

* The including deck sets vvddl, the starts of its dips t1 to t4 (s, in order,
* 0 where unused), dips (their number, 1 to 4) and t_stop (s, the end of the
* run). Each dip is judged from its start: ready and clk low within 1 us of
* VDDL passing the top of the trip window, no clock or ready until a fresh
* count, run_l low when VDDL is back, the sequencer reset when run_l rises,
* and the same count as the first wake-up.

vvddh   vddh   0 pwl(0 0 2u {vdd})
vvload  vload  0 pwl(0 0 2u {vdd})
vvdrive vdrive 0 pwl(0 0 2u {vdd})
ven     en_in  0 pwl(0 0 2u {vdd} 10u {vdd} 10.02u 0)

* Paths are taken from this file's folder. refcore comes from the run's
* header, schematic or extracted.
.include ../../spice/vco.spice
.include ../../spice/trickle_refclock.spice
.include ../macro_loads.inc

.csparam half_h  = {vdd/2}
.csparam tenth_h = {vdd/10}
.csparam half_l  = {vddl/2}
.csparam tenth_l = {vddl/10}
.csparam t_end   = {t_stop}
.csparam n_dips  = {dips}
.csparam start_1 = {t1}
.csparam start_2 = {t2}
.csparam start_3 = {t3}
.csparam start_4 = {t4}

* Delays run from VDDL passing the top of the stated trip window, the
* earliest point at which the flag may fall.
.csparam vtrip_top = 0.95

.control
save v(vddl) v(clk) v(ready) v(xdut.run_l) v(xdut.ready_l) v(xdut.clk_l) v(xdut.clk_ring)
tran 100n $&t_end
compose starts values $&start_1 $&start_2 $&start_3 $&start_4

* ---- first wake-up gives the reference count ----------------------------------
let t_run0 = -1
let t_rdy0 = -1
meas tran t_run0 when v(xdut.run_l)=$&half_l rise=1
meas tran t_rdy0 when v(ready)=$&half_h rise=1
let t_from = t_run0
let t_to = t_rdy0
.include ../clock_edges.inc
let count_first = edges
let r28_ok = 1
if t_rdy0 le 0
  let r28_ok = 0
end

* ---- each dip -------------------------------------------------------------------
let dip = 0
while dip lt n_dips
  let t_start = starts[dip]
  let t_cross = -1
  let t_ready_low = -1
  let t_back = -1
  let t_run = -1
  let t_ready = -1
  meas tran t_cross when v(vddl)=$&vtrip_top fall=1 td=$&t_start
  meas tran t_ready_low when v(ready)=$&tenth_h fall=1 td=$&t_start
  meas tran t_back when v(vddl)=$&vtrip_top rise=1 td=$&t_start
  meas tran t_ready when v(ready)=$&half_h rise=1 td=$&t_start

* run_l can follow VDDL up for a moment as the rail returns, so the release
* is taken after VDDL is back in range, and run_l must be low there.
  let run_at_back = 1e3
  if t_back gt t_start
    meas tran t_run when v(xdut.run_l)=$&half_l rise=1 td=$&t_back
    meas tran run_at_back find v(xdut.run_l) at=$&t_back
  end

  let fall_us = 1e3
  let run_after_us = -1e3
  let vddl_at_run = 0
  let seq_at_run = 1e3
  let clk_max = 1e3
  let ready_max = 1e3
  let count = 0
  if t_cross gt t_start
    if t_ready_low gt t_cross
      let fall_us = (t_ready_low - t_cross)*1e6
    end
  end
  if t_run gt t_back
    if t_back gt t_start
      let run_after_us = (t_run - t_back)*1e6
      meas tran vddl_at_run find v(vddl) at=$&t_run
      let t_probe = t_run - 50e-9
      meas tran ready_l_at find v(xdut.ready_l) at=$&t_probe
      meas tran clk_l_at find v(xdut.clk_l) at=$&t_probe
      let seq_at_run = max(ready_l_at, clk_l_at)
    end
  end
  if t_ready gt t_run
    let t_hold = t_cross + 1e-6
    let t_rearm = t_ready - 1e-6
    let window = (time gt t_hold) * (time lt t_rearm)
    let clk_max = vecmax(v(clk)*window)
    let ready_max = vecmax(v(ready)*window)
    let t_from = t_run
    let t_to = t_ready
.include ../clock_edges.inc
    let count = edges
  end

  if fall_us gt 1
    let r28_ok = 0
  end
  if clk_max gt tenth_h
    let r28_ok = 0
  end
  if ready_max gt tenth_h
    let r28_ok = 0
  end
  if run_after_us le 0
    let r28_ok = 0
  end
  if seq_at_run gt tenth_l
    let r28_ok = 0
  end
  if run_at_back gt tenth_l
    let r28_ok = 0
  end
  if count ne count_first
    let r28_ok = 0
  end
  let n = dip + 1
  set n = "$&n"
  let fall_us_$n = fall_us
  let run_after_us_$n = run_after_us
  let vddl_at_run_$n = vddl_at_run
  let count_$n = count
  let clk_max_$n = clk_max
  let ready_max_$n = ready_max
  print fall_us_$n run_after_us_$n vddl_at_run_$n count_$n clk_max_$n ready_max_$n
  let dip = dip + 1
end

print count_first r28_ok
.endc
