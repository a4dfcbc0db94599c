* r28_vddl_dip.sp   One 10 us outage of the logic rail on a running macro
* ----------------------------------------------------------------------------

* VDDL falls to 0 V in 1 us at t1, stays there for 10 us and returns in 1 us.
* t1 lies after ready at the slow corner.
.param t1 = 300u  t2 = 0  t3 = 0  t4 = 0
.param dips = 1  t_stop = {t1 + 250u}

vvddl   vddl   0 pwl(0 0 2u {vddl} {t1} {vddl} {t1+1u} 0 {t1+11u} 0 {t1+12u} {vddl})

.include $ROOT/spice/refcore.spice
.include $ROOT/benches/review/r28_vddl_dip.inc
.end
