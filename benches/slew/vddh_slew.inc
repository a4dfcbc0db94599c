* ----------------------------------------------------------------------------
* vddh_slew.inc       vref against a VDDH ramp of one slew, refcore with en_ctrl
* ----------------------------------------------------------------------------

* The including deck sets v_from and v_to (V) and slew (V/s). VDDH powers up
* to v_from with en high, the core settles for t_settle, VDDH then ramps to
* v_to at the given slew and stays there. vref is judged against its line at
* the same VDDH, the settled values before the ramp and at the end of the run
* joined straight: six copies held at fixed VDDH from 1.6 to 3.3 V (tt, with
* the quiet follower drains) gave a line that leaves the straight one by under
* 0.01 %, because the line moves vref by under 0.1 %/V. core_ok stands
* in for ready: ready follows core_ok within the sequencer's reset path (under
* 1 us), and a fresh count follows.
.param t_settle = 300u
.param t_ramp   = {abs(v_to - v_from) / slew}
.param t_end    = {t_settle + t_ramp + 160u}

vh  vddh 0 pwl(0 0 1u {v_from} {t_settle} {v_from} {t_settle + t_ramp} {v_to})
vl  vddl 0 {vddl}

.include vddh_slew_core.inc
