* Reference voltage of refcore while VDDH sweeps from 1.6 to 3.3 V
* ----------------------------------------------------------------------------
* line.sp             Reference line sensitivity over VDDH
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice

* ---- supplies and enable ---------------------------------------------------
* VDDH is swept in a DC analysis from 1.6 to 3.3 V with en high.
vh vddh 0 1.6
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
* The sweep starts from an operating point at 1.6 V steered away from the
* zero-current state of the core, and each later point starts from the one
* before. The core current is checked over the whole sweep.
.nodeset v(pg)=0.92 v(xdut.vg)=1.06 v(xdut.nb)=0.55 v(xdut.xcore.c)=0.55
.nodeset v(xdut.xcore.x)=0.09 v(xdut.xstack.g1)=0.58 v(xdut.xstack.g2)=0.79
.nodeset v(xdut.xstack.q1)=0.16 v(xdut.xstack.q2)=0.32 v(xdut.xstack.q3)=0.33 v(vref)=0.98
.nodeset v(xdut.xstartup.st)=1.6 v(xdut.xstartup.tm)=1.6 v(xdut.xstartup.hr)=0.86

.control
save v(vref) v(vddh) i(vm)
dc vh 1.6 3.3 0.01

* ---- sentinels -------------------------------------------------------------
* A failed meas keeps these, which reads as a huge sensitivity.
let v_max = 100
let v_min = 0
let v_avg = 1
let i_min = 0

meas dc v_max max v(vref) from=1.6 to=3.3
meas dc v_min min v(vref) from=1.6 to=3.3
meas dc v_avg avg v(vref) from=1.6 to=3.3
meas dc i_min min i(vm) from=1.6 to=3.3

let conducting = i_min gt 2n
let sensitivity_pct_per_v = conducting * (v_max - v_min) / v_avg / 1.7 * 100 + (1 - conducting) * 1e3
let vref_mean_v = v_avg
let i_s_min_na = i_min * 1e9
print sensitivity_pct_per_v
print vref_mean_v i_s_min_na

* ---- curve for the datasheet -----------------------------------------------
set wr_vecnames
wrdata line.dat v(vddh) v(vref)
.endc
.end
