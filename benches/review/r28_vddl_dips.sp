* r28_vddl_dips.sp   Logic rail dips on a running macro
* ----------------------------------------------------------------------------

* Four dips of VDDL with 1 us edges, each 150 us after the last: to 0 V for
* 1 us and 10 us, then to 0.7 V for 1 us and 10 us.
.param t1 = 200u  t2 = 350u  t3 = 500u  t4 = 650u
.param dips = 4  t_stop = {t4 + 150u}
.param low_a = 0  low_b = 0.7

vvddl   vddl   0 pwl(0 0 2u {vddl}
+                     {t1} {vddl} {t1+1u}  {low_a} {t1+2u}  {low_a} {t1+3u}  {vddl}
+                     {t2} {vddl} {t2+1u}  {low_a} {t2+11u} {low_a} {t2+12u} {vddl}
+                     {t3} {vddl} {t3+1u}  {low_b} {t3+2u}  {low_b} {t3+3u}  {vddl}
+                     {t4} {vddl} {t4+1u}  {low_b} {t4+11u} {low_b} {t4+12u} {vddl})

.include $ROOT/spice/refcore.spice
.include $ROOT/benches/review/r28_vddl_dip.inc
.end
