* Rejection of VDDH ripple at the refcore output
* ----------------------------------------------------------------------------
* psrr.sp             Reference PSRR from VDDH
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice

* ---- supplies and enable ---------------------------------------------------
vh vddh 0 dc {vdd} ac 1
vl vddl 0 {vddl}
xdp en 0 vddh vddh sg13_hv_pmos w=4u l=0.5u
xdn en 0 0    0    sg13_hv_nmos w=2u l=0.6u

* ---- device under test -----------------------------------------------------
xen  en core_ok pg vddl vddh 0 en_h pd_h run_h en_ctrl
xdut vddh 0 en_h pd_h vref ib core_ok pg refcore
xcv  vref 0 cap_cmim w=18.26e-6 l=18.26e-6
vm   ib bd 0
xbd  bd bd 0 0 sg13_hv_nmos w=2u l=20u

* ---- conducting state ------------------------------------------------------
* The operating point is steered away from the zero-current state of the
* core, and the bench checks the core current it landed on.
.nodeset v(pg)={vdd-0.68} v(xdut.vg)=1.06 v(xdut.nb)=0.55 v(xdut.xcore.c)=0.55
.nodeset v(xdut.xcore.x)=0.09 v(xdut.xstack.g1)=0.58 v(xdut.xstack.g2)=0.79
.nodeset v(xdut.xstack.q1)=0.16 v(xdut.xstack.q2)=0.32 v(xdut.xstack.q3)=0.33 v(vref)=0.98
.nodeset v(xdut.xstartup.st)={vdd} v(xdut.xstartup.tm)={vdd} v(xdut.xstartup.hr)=0.86

.control
op
let i_op = i(vm)
let v_op = v(vref)
set i_op_keep = "$&i_op"
set v_op_keep = "$&v_op"
ac dec 10 1 1meg
let i_op = $i_op_keep
let v_op = $v_op_keep

let vr_db = 0
meas ac vr_db find vdb(vref) at=100

let conducting = i_op gt 2n
let psrr_100hz_db = conducting * (0 - vr_db) + (1 - conducting) * (-999)
let i_s_na = i_op * 1e9
let vref_op_v = v_op
print psrr_100hz_db
print i_s_na vref_op_v
.endc
.end
