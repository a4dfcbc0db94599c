* ----------------------------------------------------------------------------
* en_pulse.inc        Three short lows of en on the running macro
* ----------------------------------------------------------------------------

* Included inside a .control section before any analysis. The including deck
* sets widths (three lows of en, s, each 25 ns or more between the mid-points
* of the 20 ns edges at the driver's input), the .csparam vdd_v and
* ready_trip, saves v(en), v(vref) and v(ready), and drives en through the
* source ven. It gets t_ready_back_us (ready's return after en's),
* vref_error_pct (vref from its settled value as ready rises) and ready_fell
* for each low, and first_ready, vref_ref and vref_end.

let t_low = 0*vector(3)
let t_wait = 255e-6
let t_end = 1.1e-3

* ---- breakpoint grid --------------------------------------------------------------
* A PWL source sets its next breakpoint only when the run lands on one of its
* points, so a pulse altered into a paused run is skipped unless the source
* already has a point just ahead. A flat grid of points 1 us apart from 20 us
* on gives it one, and every altered copy keeps the grid outside the pulse.
let n_grid = 1090
let pw = 0*vector(8 + 2*n_grid)
let pw[2] = 2e-6
let pw[3] = vdd_v
let pw[4] = 10e-6
let pw[5] = vdd_v
let pw[6] = 10.02e-6
let j = 0
while j lt n_grid
  let pw[8 + 2*j] = 20e-6 + j*1e-6
  let j = j + 1
end
alter @ven[pwl] = pw

* ---- first wake-up ------------------------------------------------------------------
stop when v(ready) > $&ready_trip
stop when time > 260u
tran 100n $&t_end
delete all
let t_now = time[length(time) - 1]
let first_ready = v(ready)[length(time) - 1] gt ready_trip

* ---- pulses ---------------------------------------------------------------------------
* Each low starts 2 us after the pause. The run then waits for ready to rise
* again, or for 255 us after en returns, and pauses there for the next one.
let k = 0
while k lt 3
  if first_ready eq 0
    break
  end
  let w = widths[k]
  let ta = t_now + 2e-6
  let t_low[k] = ta
  let pulse = 0*vector(8)
  let pulse[0] = ta
  let pulse[2] = ta + 20e-9
  let pulse[3] = vdd_v
  let pulse[4] = ta + w
  let pulse[5] = vdd_v
  let pulse[6] = ta + w + 20e-9
  let m = length(pw)/2
  let np = 0*vector(length(pw) + 8)
  let i = 0
  let o = 0
  let placed = 0
  while i lt m
    let t_point = pw[2*i]
    if (t_point gt ta) and (placed eq 0)
      let q = 0
      while q lt 8
        let np[o] = pulse[q]
        let o = o + 1
        let q = q + 1
      end
      let placed = 1
    end
    if (t_point lt ta) or (t_point gt pulse[6])
      let np[o] = t_point
      let np[o + 1] = pw[2*i + 1]
      let o = o + 2
    end
    let i = i + 1
  end
  let pw = np[0, o - 1]
  alter @ven[pwl] = pw

  let t_back = ta + w + 1e-6
  stop when time > $&t_back
  resume
  delete all
  let t_limit = ta + w + t_wait
  stop when v(ready) > $&ready_trip
  stop when time > $&t_limit
  resume
  delete all
  let t_now = time[length(time) - 1]
  let k = k + 1
end

* ---- a short tail, so that the last rise of ready lies inside the run -------------
let t_tail = t_now + 5e-6
stop when time > $&t_tail
resume
delete all

* ---- reference ------------------------------------------------------------------------
* vref's settled value is its mean over the 10 us before the first low, with
* ready high and the core settled since long before ready (wakeup bench).
let half_h = vdd_v/2
let vref_ref = 0
let t_from = t_low[0] - 10e-6
let t_to = t_low[0] - 0.1e-6
if first_ready gt 0
  meas tran vref_ref avg v(vref) from=$&t_from to=$&t_to
end

* ---- each low -------------------------------------------------------------------------
* ready must be high when en falls, fall before en has been back for 1 us, and
* rise again before the next low. A missing edge leaves the time at 1e9 us and
* the error at 100 %.
let t_ready_back_us = 1e9*(vector(3)*0 + 1)
let vref_error_pct = 100*(vector(3)*0 + 1)
let ready_fell = 0*vector(3)
let t_run_end = time[length(time) - 1]
let k = 0
while k lt 3
  if t_low[k] le 0
    break
  end
  let t_next = t_run_end
  if k lt 2
    if t_low[k + 1] gt 0
      let t_next = t_low[k + 1]
    end
  end
  let t_a = t_low[k]
  let ready_at_low = 0
  let t_en_back = -1
  let t_rdy_low = -1
  let t_rdy_back = -1
  let vref_back = 0
  meas tran ready_at_low find v(ready) at=$&t_a
  meas tran t_en_back when v(en)=$&half_h rise=1 td=$&t_a
  meas tran t_rdy_low when v(ready)=$&half_h fall=1 td=$&t_a
  let fell = (ready_at_low gt half_h) and (t_rdy_low gt t_a) and (t_rdy_low lt t_en_back + 1e-6)
  let ready_fell[k] = fell
  if (t_en_back gt t_a) and (fell gt 0)
    meas tran t_rdy_back when v(ready)=$&half_h rise=1 td=$&t_en_back
    if (t_rdy_back gt t_en_back) and (t_rdy_back lt t_next) and (vref_ref gt 0.1)
      meas tran vref_back find v(vref) at=$&t_rdy_back
      let t_ready_back_us[k] = (t_rdy_back - t_en_back)*1e6
      let vref_error_pct[k] = abs(vref_back - vref_ref)/vref_ref*100
    end
  end
  let k = k + 1
end
let vref_end = v(vref)[length(time) - 1]
