* Reference voltage of refcore while VDDH sweeps from 1.6 to 3.3 V
* ----------------------------------------------------------------------------
* line.sp             Reference line sensitivity over VDDH
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice

* ---- supplies and enable ---------------------------------------------------
* Every source starts at zero, so the operating point is the unpowered state
* and no latch or clamp is left to the solver. en stays low while the rails
* come up, the core starts at 1.6 V, then VDDH rises quasi-statically.
vh vddh 0 pwl(0 0 1u 1.6 300u 1.6 2.3m 3.3 2.4m 3.3)
vl vddl 0 pwl(0 0 1u {vddl})
ve ein  0 pwl(0 0 1u 1.6 5u 1.6 5.02u 0)
xdp en ein vddh vddh sg13_hv_pmos w=4u l=0.5u
xdn en ein 0    0    sg13_hv_nmos w=2u l=0.6u

* ---- device under test -----------------------------------------------------
xen  en core_ok pg vddl vddh 0 en_h pd_h run_h en_ctrl
xdut vddh 0 en_h pd_h vref ib core_ok pg refcore
xcv  vref 0 cap_cmim w=18.26e-6 l=18.26e-6
vm   ib bd 0
xbd  bd bd 0 0 sg13_hv_nmos w=2u l=20u

.control
save v(vref) v(vddh) i(vm)
tran 2u 2.4m

* ---- sentinels -------------------------------------------------------------
* A failed meas keeps these, which reads as a huge sensitivity.
let v_max = 100
let v_min = 0
let v_avg = 1
let i_min = 0

meas tran v_max max v(vref) from=300u to=2.3m
meas tran v_min min v(vref) from=300u to=2.3m
meas tran v_avg avg v(vref) from=300u to=2.3m
meas tran i_min min i(vm) from=300u to=2.3m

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
