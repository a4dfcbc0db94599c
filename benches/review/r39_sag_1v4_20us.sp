* r39_sag_1v4_20us.sp   VDDH sag to 1.4 V for 20 us with ready high
* ----------------------------------------------------------------------------

.param sag_level = 1.4
.param sag_time  = 20u
.include $ROOT/benches/review/r39_vddh_sag.inc
.end
