* ----------------------------------------------------------------------------
* trickle_refclock.spice   Top level of the reference and clock macro
* ----------------------------------------------------------------------------

.subckt trickle_refclock VDDH VDDL VSS en vref clk ready

* ---- enable and run ----------------------------------------------------------
xen_ctrl   en core_ok pg VDDL VDDH VSS en_h pd_h run_h en_ctrl
xls_down   run_h VDDL VSS run_l ls_down

* ---- reference core ----------------------------------------------------------
xrefcore   VDDH VSS en_h pd_h vref ibias core_ok pg refcore

* ---- oscillator and sequencer --------------------------------------------------
xvco       ibias run_l VDDL VDDH VSS clk_ring vco
xsequencer clk_ring run_l ready_l clk_l VDDL VSS sequencer

* ---- outputs to the harvester rail ---------------------------------------------
xls_clk    clk_l run_h VDDL VDDH VSS clk pg ls_up
xls_ready  ready_l run_h VDDL VDDH VSS ready pg ls_up

* ---- estimated wiring between blocks --------------------------------------------
* The enable nets and ibias run across the macro, so they carry the longest wire.
xw_en_h    en_h    VSS cparasitic c=8f
xw_pd_h    pd_h    VSS cparasitic c=8f
xw_run_h   run_h   VSS cparasitic c=6f
xw_core_ok core_ok VSS cparasitic c=4f
xw_ibias   ibias   VSS cparasitic c=6f
xw_run_l   run_l   VSS cparasitic c=4f
xw_clkring clk_ring VSS cparasitic c=4f
xw_clk_l   clk_l   VSS cparasitic c=3f
xw_ready_l ready_l VSS cparasitic c=3f
xw_vref    vref    VSS cparasitic c=5f
* pg runs about 150 um from refcore to en_ctrl and both ls_up on Metal3 between
* two VDDH tracks, as inside refcore, so most of its load is to VDDH: its load
* to VSS sets how far the PMOS mirrors lag a VDDH ramp (C S / gm).
xw_pg      pg      VSS  cparasitic c=2f
xw_pg_h    pg      VDDH cparasitic c=9f

.ends trickle_refclock
