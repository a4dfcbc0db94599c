* Reference voltage of refcore from 0 to 70 C, box method
* ----------------------------------------------------------------------------
* tempco.sp           Reference drift over temperature
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice

* ---- supplies and enable ---------------------------------------------------
vh vddh 0 {vdd}
vl vddl 0 {vddl}
ve ein  0 0
xdp en ein vddh vddh sg13_hv_pmos w=4u l=0.5u
xdn en ein 0    0    sg13_hv_nmos w=2u l=0.6u

* ---- device under test -----------------------------------------------------
xen  en core_ok pg vddl vddh 0 en_h pd_h run_h en_ctrl
xdut vddh 0 en_h pd_h vref ib core_ok pg refcore
xcv  vref 0 cap_cmim w=18.26e-6 l=18.26e-6
vm   ib bd 0
xbd  bd bd 0 0 sg13_hv_nmos w=2u l=20u

* ---- conducting state ------------------------------------------------------
* Each temperature is one operating point, steered away from the zero-current
* state of the core, and the box method checks the core current at each.
.nodeset v(pg)={vdd-0.68} v(xdut.vg)=1.06 v(xdut.nb)=0.55 v(xdut.xcore.c)=0.55
.nodeset v(xdut.xcore.x)=0.09 v(xdut.xstack.g1)=0.58 v(xdut.xstack.g2)=0.79
.nodeset v(xdut.xstack.q1)=0.16 v(xdut.xstack.q2)=0.32 v(xdut.xstack.q3)=0.33 v(vref)=0.98
.nodeset v(xdut.xstartup.st)={vdd} v(xdut.xstartup.tm)={vdd} v(xdut.xstartup.hr)=0.86

.control
save v(vref) i(vm)

set vlist = ( )
set ilist = ( )
set vref_room = 0
foreach t 0 10 20 27 30 40 50 60 70
  option temp = $t
  op
  let v_end = v(vref)
  let i_end = i(vm)
  print v_end i_end
  if $t = 27
    set vref_room = "$&v_end"
  end
  set vlist = ( $vlist "$&v_end" )
  set ilist = ( $ilist "$&i_end" )
  destroy all
end

* ---- box method ------------------------------------------------------------
let v_max = 0
let v_min = 100
let v_sum = 0
let count = 0
foreach v $vlist
  let v_max = v_max * (v_max ge $v) + $v * ($v gt v_max)
  let v_min = v_min * (v_min le $v) + $v * ($v lt v_min)
  let v_sum = v_sum + $v
  let count = count + 1
end
let i_min = 1
foreach i $ilist
  let i_min = i_min * (i_min le $i) + $i * ($i lt i_min)
end

* A core that does not conduct at some temperature reads as a huge drift.
let conducting = (i_min gt 2n) * (count eq 9)
let tc_ppm_per_c = conducting * (v_max - v_min) / (v_sum / count) / 70 * 1e6 + (1 - conducting) * 1e6
let i_s_min_na = i_min * 1e9
let vref_v = $vref_room
print tc_ppm_per_c
print vref_v
print i_s_min_na

* ---- curve for the datasheet -----------------------------------------------
setplot new
compose temp_c values 0 10 20 27 30 40 50 60 70
let vref_curve = temp_c * 0
let k = 0
foreach v $vlist
  let vref_curve[k] = $v
  let k = k + 1
end
setscale temp_c
set wr_vecnames
wrdata tempco.dat vref_curve
.endc
.end
