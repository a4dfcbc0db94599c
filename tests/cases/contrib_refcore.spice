* refcore in the extractor's form: the ibias source with its pins swapped
.subckt refcore VDDH VSS en_h pd_h vref ibias core_ok pg
X0 VSS nb nb VSS sg13_hv_nmos w=4u l=25u pre_layout=0
X1 VDDH pg ibias VDDH sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=20u pre_layout=0
X2 pg pg VDDH VDDH sg13_hv_pmos w=4u
+ l=20u mm_ok=1
X3 xstartup_r VDDH cap_cmim l=8u w=8u
X4 VSS ibias VSS VSS sg13_hv_nmos w=1u l=2u pre_layout=0
Cw1 VSS ibias 4.084e-17
.ends refcore
