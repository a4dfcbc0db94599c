* ----------------------------------------------------------------------------
* refcore.spice       Reference core with start-up, PTAT loop and stack
* ----------------------------------------------------------------------------

.subckt refcore VDDH VSS en_h pd_h vref ibias core_ok pg
xstartup  VDDH VSS en_h pd_h pg core_ok             startup
xcore     VDDH VSS pd_h vg pg nb ibias              ptat_core
xstack    VDDH VSS pd_h pg nb vref vg               vref_stage
.ends refcore
