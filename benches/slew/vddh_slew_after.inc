* ----------------------------------------------------------------------------
* vddh_slew_after.inc vref against a VDDH ramp 50 us after an opposite ramp
* ----------------------------------------------------------------------------

* As vddh_slew.inc, but VDDH powers up to v_to, ramps to v_from at pre_slew
* (V/s), and the judged ramp from v_from to v_to starts 50 us after that one
* ends, so that a sense which remembers the first ramp would show it.

* The including deck sets v_from, v_to and slew (V/s) of the judged ramp and
* pre_slew (V/s) of the ramp before it. vref is judged against its line at the
* same VDDH, the value over the last 10 us before the judged ramp and the
* settled value at the end of the run joined straight, and core_ok stands in
* for ready, as in vddh_slew.inc.
.param t_settle = 300u
.param t_ramp   = {abs(v_to - v_from) / slew}
.param t_end    = {t_settle + t_ramp + 160u}

.param t_pre = {t_settle - 50u - abs(v_to - v_from) / pre_slew}
vh  vddh 0 pwl(0 0 1u {v_to} {t_pre} {v_to} {t_settle - 50u} {v_from} {t_settle} {v_from} {t_settle + t_ramp} {v_to})
vl  vddl 0 {vddl}

.include vddh_slew_core.inc
