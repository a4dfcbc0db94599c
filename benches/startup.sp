* Start-up of refcore and en_ctrl on supply ramps and an enable edge
* ----------------------------------------------------------------------------
* startup.sp          Core start-up on ramps and enable edges
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice
.csparam vdd_bench={vdd}

* This deck holds no standard cells, so the kit's usual tolerances serve. The
* tight ones that the logic needs stall the 1 ms ramp at ff, 3.3 V, 70 C.
.option abstol=1e-12 chgtol=1e-14 vntol=1e-6

* ---- supplies --------------------------------------------------------------
* Copies 1 and 2 ramp VDDH in 1 us and 1 ms with en tied high. Copy 3 powers
* up in power-down (VDDH in 1 us with en low) and gets its enable edge at 10 us
* on a steady VDDH. Every VDDH starts at 0 V, so the operating point at t = 0
* is the unpowered one and never has to find a core that may sit at zero
* current or conduct.
vh1 vddh1 0 pwl(0 0 10u 0 11u {vdd})
vh2 vddh2 0 pwl(0 0 10u 0 1.01m {vdd})
vh3 vddh3 0 pwl(0 0 1u {vdd})
vl  vddl  0 {vddl}
ve3 ein3  0 pwl(0 0 1u {vdd} 10u {vdd} 10.02u 0)

* ---- enable drivers --------------------------------------------------------
xdp1 en1 0    vddh1 vddh1 sg13_hv_pmos w=4u l=0.5u
xdn1 en1 0    0     0     sg13_hv_nmos w=2u l=0.6u
xdp2 en2 0    vddh2 vddh2 sg13_hv_pmos w=4u l=0.5u
xdn2 en2 0    0     0     sg13_hv_nmos w=2u l=0.6u
xdp3 en3 ein3 vddh3 vddh3 sg13_hv_pmos w=4u l=0.5u
xdn3 en3 ein3 0     0     sg13_hv_nmos w=2u l=0.6u

* ---- devices under test ----------------------------------------------------
xen1 en1 ok1 pg1 vddl vddh1 0 enh1 pdh1 run1 en_ctrl
xen2 en2 ok2 pg2 vddl vddh2 0 enh2 pdh2 run2 en_ctrl
xen3 en3 ok3 pg3 vddl vddh3 0 enh3 pdh3 run3 en_ctrl
xdut1 vddh1 0 enh1 pdh1 vref1 ib1 ok1 pg1 refcore
xdut2 vddh2 0 enh2 pdh2 vref2 ib2 ok2 pg2 refcore
xdut3 vddh3 0 enh3 pdh3 vref3 ib3 ok3 pg3 refcore

* ---- loads -----------------------------------------------------------------
* The hv diode on ibias stands in for the oscillator bias diode.
xcv1 vref1 0 cap_cmim w=18.26e-6 l=18.26e-6
xcv2 vref2 0 cap_cmim w=18.26e-6 l=18.26e-6
xcv3 vref3 0 cap_cmim w=18.26e-6 l=18.26e-6
vm1 ib1 bd1 0
vm2 ib2 bd2 0
vm3 ib3 bd3 0
xbd1 bd1 bd1 0 0 sg13_hv_nmos w=2u l=20u
xbd2 bd2 bd2 0 0 sg13_hv_nmos w=2u l=20u
xbd3 bd3 bd3 0 0 sg13_hv_nmos w=2u l=20u

.control
save i(vm1) i(vm2) i(vm3) v(vref1) v(vref2) v(vref3) v(ok1) v(ok2) v(ok3) v(vddh1) v(vddh2)
save v(vddh3) v(xdut1.xstartup.st) v(xdut1.xstartup.tm) v(xdut1.xstartup.kn)
save v(xdut2.xstartup.st) v(xdut2.xstartup.tm) v(xdut2.xstartup.kn)
save v(xdut3.xstartup.st) v(xdut3.xstartup.tm) v(xdut3.xstartup.kn)
tran 1u 1.4m

* ---- start-up branch -------------------------------------------------------
* Read from nets, because device names do not survive extraction. MPS and MPT
* are subthreshold copies of I_P and I_P/4, so their current is that share
* times 1 - exp(-Vds/Vt), with Vt taken at 0 C to stay on the safe side.
let vt = 8.617e-5 * 273.15
let ksu1 = 1 - exp(-(v(vddh1) - v(xdut1.xstartup.st)) / vt) + 0.25 * (1 - exp(-(v(vddh1) - v(xdut1.xstartup.tm)) / vt))
let ksu2 = 1 - exp(-(v(vddh2) - v(xdut2.xstartup.st)) / vt) + 0.25 * (1 - exp(-(v(vddh2) - v(xdut2.xstartup.tm)) / vt))
let ksu3 = 1 - exp(-(v(vddh3) - v(xdut3.xstartup.st)) / vt) + 0.25 * (1 - exp(-(v(vddh3) - v(xdut3.xstartup.tm)) / vt))
let kn1 = v(xdut1.xstartup.kn)
let kn2 = v(xdut2.xstartup.kn)
let kn3 = v(xdut3.xstartup.kn)
let is1 = i(vm1)
let is2 = i(vm2)
let is3 = i(vm3)
let okx1 = (v(vddh1) gt 0.6) * v(ok1) / (v(vddh1) + 1m)
let okx2 = (v(vddh2) gt 0.6) * v(ok2) / (v(vddh2) + 1m)
let okx3 = v(ok3) / vdd_bench

* ---- final state -----------------------------------------------------------
let i_end1 = 0
let i_end2 = 0
let i_end3 = 0
let v_end1 = 0
let v_end2 = 0
let v_end3 = 0
let k_end1 = 1
let k_end2 = 1
let k_end3 = 1
let g_end1 = 1
let g_end2 = 1
let g_end3 = 1
meas tran i_end1 avg is1 from=1.35m to=1.4m
meas tran i_end2 avg is2 from=1.35m to=1.4m
meas tran i_end3 avg is3 from=1.35m to=1.4m
meas tran v_end1 avg v(vref1) from=1.35m to=1.4m
meas tran v_end2 avg v(vref2) from=1.35m to=1.4m
meas tran v_end3 avg v(vref3) from=1.35m to=1.4m
meas tran k_end1 max ksu1 from=1.35m to=1.4m
meas tran k_end2 max ksu2 from=1.35m to=1.4m
meas tran k_end3 max ksu3 from=1.35m to=1.4m
meas tran g_end1 max kn1 from=1.35m to=1.4m
meas tran g_end2 max kn2 from=1.35m to=1.4m
meas tran g_end3 max kn3 from=1.35m to=1.4m

* ---- core_ok timing --------------------------------------------------------
* Every waveform below is forced across its threshold in the last microsecond,
* so each meas finds a crossing. An event that never happened then reads as
* 1.399 ms, which fails the checks.
let late = time ge 1.399m
let oke1 = okx1 * (1 - late) + late
let oke2 = okx2 * (1 - late) + late
let oke3 = okx3 * (1 - late) + late
meas tran t_ok1 when oke1=0.5 rise=1
meas tran t_ok2 when oke2=0.5 rise=1
meas tran t_ok3 when oke3=0.5 rise=1
meas tran i_ok1 find is1 at=t_ok1
meas tran i_ok2 find is2 at=t_ok2
meas tran i_ok3 find is3 at=t_ok3
let t_ok1_late = t_ok1 + 2u
let t_ok2_late = t_ok2 + 2u
let t_ok3_late = t_ok3 + 2u
let t_ok1_late = t_ok1_late * (t_ok1_late lt 1.39m) + 1.39m * (t_ok1_late ge 1.39m)
let t_ok2_late = t_ok2_late * (t_ok2_late lt 1.39m) + 1.39m * (t_ok2_late ge 1.39m)
let t_ok3_late = t_ok3_late * (t_ok3_late lt 1.39m) + 1.39m * (t_ok3_late ge 1.39m)
meas tran ok_min1 min okx1 from=t_ok1_late to=1.4m
meas tran ok_min2 min okx2 from=t_ok2_late to=1.4m
meas tran ok_min3 min okx3 from=t_ok3_late to=1.4m

* ---- settling after the enable edge ----------------------------------------
let early = time lt 11u
let dv3 = abs(v(vref3) - v_end3) / (abs(v_end3) + 1u) * (1 - late) + early
let di3 = abs(is3 - i_end3) / (abs(i_end3) + 1f) * (1 - late) + early
meas tran t_v3 when dv3=0.01 cross=last
meas tran t_i3 when di3=0.01 cross=last

* ---- checks ----------------------------------------------------------------
* A kick gate under 50 mV leaves the kick chain far below threshold.
let conducting = i_end3 gt 2n
let same1 = (abs(v_end1 - v_end3) lt 0.01 * v_end3) * (abs(i_end1 - i_end3) lt 0.01 * i_end3)
let same2 = (abs(v_end2 - v_end3) lt 0.01 * v_end3) * (abs(i_end2 - i_end3) lt 0.01 * i_end3)
let rise1 = (abs(i_ok1 - i_end1) lt 0.1 * i_end1) * (ok_min1 gt 0.5)
let rise2 = (abs(i_ok2 - i_end2) lt 0.1 * i_end2) * (ok_min2 gt 0.5)
let rise3 = (abs(i_ok3 - i_end3) lt 0.1 * i_end3) * (ok_min3 gt 0.5)
let quiet = (k_end1 lt 0.01) * (k_end2 lt 0.01) * (k_end3 lt 0.01)
let kick_off = (g_end1 lt 0.05) * (g_end2 lt 0.05) * (g_end3 lt 0.05)
let settled = (t_v3 lt 1.3m) * (t_i3 lt 1.3m)
let startup_ok = conducting * same1 * same2 * rise1 * rise2 * rise3 * quiet * kick_off * settled

* ---- figures ---------------------------------------------------------------
let t_core_ok_ramp_1us_us = (t_ok1 - 10u) * 1e6
let t_core_ok_ramp_1ms_us = (t_ok2 - 10u) * 1e6
let t_core_ok_en_us = (t_ok3 - 10u) * 1e6
let t_vref_settled_en_us = (t_v3 - 10u) * 1e6
let t_current_settled_en_us = (t_i3 - 10u) * 1e6
let i_ratio_at_core_ok_en = i_ok3 / (i_end3 + 1f)
let i_ratio_at_core_ok_ramp_1ms = i_ok2 / (i_end2 + 1f)
let k_12 = k_end1 * (k_end1 ge k_end2) + k_end2 * (k_end1 lt k_end2)
let g_12 = g_end1 * (g_end1 ge g_end2) + g_end2 * (g_end1 lt g_end2)
let startup_branch_pct = (k_12 * (k_12 ge k_end3) + k_end3 * (k_12 lt k_end3)) * 100
let kick_gate_mv = (g_12 * (g_12 ge g_end3) + g_end3 * (g_12 lt g_end3)) * 1000
let i_s_na = i_end3 * 1e9
print startup_ok
print t_core_ok_ramp_1us_us t_core_ok_ramp_1ms_us t_core_ok_en_us
print t_vref_settled_en_us t_current_settled_en_us
print i_ratio_at_core_ok_en i_ratio_at_core_ok_ramp_1ms startup_branch_pct kick_gate_mv i_s_na
.endc
.end
