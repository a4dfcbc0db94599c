* wakeup.sp   Whole-macro wake-up from enable to ready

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
save v(vddh) v(vddl) v(en) v(vref) v(clk) v(ready) v(xdut.clk_ring)

* ---- run to ready, then eight ring periods --------------------------------------------
* The run pauses when ready rises and ends eight ring periods later, which holds the
* sixth clk edge and the 20 us average of vref. The pause breakpoint is deleted before
* resuming, because ngspice would otherwise stop again on the same condition at once.
stop when v(ready) > $&ready_trip
tran 100n 420u
let t_paused = time[length(time) - 1]
let t_ring2 = -1
let t_ring4 = -1
meas tran t_ring2 when v(xdut.clk_ring)=$&ring_trip rise=2
meas tran t_ring4 when v(xdut.clk_ring)=$&ring_trip rise=4
delete all
if t_ring4 gt t_ring2
  let t_stop = t_paused + 4*(t_ring4 - t_ring2)
  stop when time > $&t_stop
end
resume

* ---- levels ---------------------------------------------------------------------------
let vh = vecmax(v(vddh))
let vl = vecmax(v(vddl))
let half_h = vh/2
let half_l = vl/2
let tend = time[length(time) - 1]
let tavg = tend - 20e-6

* ---- edges (a failed measure leaves the -1 in place) --------------------------------
let t_en = -1
let t_rdy = -1
let t_ring = -1
let t_clk1 = -1
let t_clk6 = -1
meas tran t_en when v(en)=$&half_h rise=1
meas tran t_rdy when v(ready)=$&half_h rise=1
meas tran t_ring when v(xdut.clk_ring)=$&half_l rise=1
if t_rdy gt 0
  meas tran t_clk1 when v(clk)=$&half_h rise=1 td=$&t_rdy
  meas tran t_clk6 when v(clk)=$&half_h rise=6 td=$&t_rdy
end

* ---- reference at ready and at the end ------------------------------------------------
let vref_rdy = 0
let vref_final = 1
meas tran vref_final avg v(vref) from=$&tavg to=$&tend
if t_rdy gt 0
  meas tran vref_rdy find v(vref) at=$&t_rdy
end

* ---- figures --------------------------------------------------------------------------
let t_ready_us = 1e9
let vref_error_at_ready_pct = 100
let t_first_edge_us = 1e9
let f_clk_khz = 0
if t_rdy gt 0
  let t_ready_us = (t_rdy - t_en)*1e6
  let vref_error_at_ready_pct = abs(vref_rdy - vref_final)/vref_final*100
end
if t_ring gt 0
  let t_first_edge_us = (t_ring - t_en)*1e6
end
if t_clk6 gt 0
  let f_clk_khz = 5/(t_clk6 - t_clk1)/1e3
end

* ---- function ---------------------------------------------------------------------------
let function_ok = 1
if t_rdy le 0
  let function_ok = 0
else
  let ready_after = v(ready) + 10*vh*(time lt (t_rdy + 1e-6))
  let clk_before = v(clk) - 10*vh*(time gt t_rdy)
  let clk_after_max = vecmax(v(clk)*(time gt t_rdy))
  let clk_after_min = vecmin(v(clk) + 10*vh*(time lt t_clk1))
  if vecmin(ready_after) lt 0.9*vh
    let function_ok = 0
  end
  if vecmax(clk_before) gt 0.1*vh
    let function_ok = 0
  end
  if t_clk6 le 0
    let function_ok = 0
  end
  if clk_after_max lt 0.9*vh
    let function_ok = 0
  end
  if clk_after_min gt 0.1*vh
    let function_ok = 0
  end
  if vref_error_at_ready_pct gt 1
    let function_ok = 0
  end
end

* ---- reference settling, last entry into the 1 % band -----------------------------------
let t_vset = -1
let vref_error_pct = abs(v(vref) - vref_final)/vref_final*100
meas tran t_vset when vref_error_pct=1 cross=last
let t_vref_settled_us = 1e9
let ready_margin_pct = -100
if t_en gt 0
  if t_vset gt t_en
    let t_vref_settled_us = (t_vset - t_en)*1e6
  end
end
if t_vref_settled_us lt 1e9
  if t_rdy gt 0
    let ready_margin_pct = (t_ready_us - t_vref_settled_us)/t_vref_settled_us*100
  end
end

print function_ok t_ready_us vref_error_at_ready_pct t_first_edge_us f_clk_khz vref_final
print t_vref_settled_us ready_margin_pct

* ---- waveforms for the datasheet plot, kept in the run folder ------------------------
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(en) v(vref) v(clk) v(ready)
.endc

.end
