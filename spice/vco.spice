* ----------------------------------------------------------------------------
* vco.spice           Five-stage starved ring with its bias and squarer
* ----------------------------------------------------------------------------

.subckt vco ibias run_l VDDL VDDH VSS clk_l

* ---- bias and run_b ------------------------------------------------------------
xbias     ibias run_l VDDL VSS pbias run_b                         vco_bias

* ---- ring ----------------------------------------------------------------------
* Only stage 1 is held. The others keep their hold devices, tied off, so that
* every stage has the same pull-down, and settle to alternate levels behind
* stage 1, so the ring always starts from one state.
xstage1   n5 n1 ibias pbias run_l run_b run_l VDDL VSS             vco_stage
xstage2   n1 n2 ibias pbias run_l run_b VDDL  VDDL VSS             vco_stage
xstage3   n2 n3 ibias pbias run_l run_b VDDL  VDDL VSS             vco_stage
xstage4   n3 n4 ibias pbias run_l run_b VDDL  VDDL VSS             vco_stage
xstage5   n4 n5 ibias pbias run_l run_b VDDL  VDDL VSS             vco_stage

* ---- squarer on stage 1 --------------------------------------------------------
xsquarer  n1 ibias pbias run_l run_b VDDL VSS clk_l                vco_squarer

* ---- bias lines along the ring -------------------------------------------------
xw_ibias  ibias VSS cparasitic c=5f
xw_pbias  pbias VSS cparasitic c=5f

.ends vco
