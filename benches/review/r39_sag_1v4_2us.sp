* r39_sag_1v4_2us.sp   VDDH sag to 1.4 V for 2 us with ready high
* ----------------------------------------------------------------------------

.param sag_level = 1.4
.param sag_time  = 2u
.include $ROOT/benches/review/r39_vddh_sag.inc
.end
