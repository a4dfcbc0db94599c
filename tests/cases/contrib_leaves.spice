* Ring leaves as xschem writes them
.subckt vco_bias ibias run_l VDDL VSS pbias run_b
XMNB ibias ibias VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMNM pbias ibias VSS VSS sg13_hv_nmos w=5u l=20u ng=1 m=1
XMPB pbias pbias VDDL VDDL sg13_hv_pmos w=5u l=20u ng=1 m=1
XMRN run_b run_l VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
.subckt vco_stage in out ibias pbias run_l run_b hold_l VDDL VSS
XMPS sp pbias VDDL VDDL sg13_hv_pmos w=3.2u l=3.2u ng=1 m=1
XMNS sn ibias VSS VSS sg13_hv_nmos w=3.2u l=3.2u ng=1 m=1
XMPB sp run_l VDDL VDDL sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XC out VSS cap_cmim w=3.2u l=3.2u m=1
XCP out VSS cparasitic C=2f
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
