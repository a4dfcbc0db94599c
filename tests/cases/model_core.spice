* Core mirror devices in both pin orders, for the model bench's ratio
.subckt refcore VDDH VSS en_h pd_h vref ibias core_ok pg
X1 VDDH pg nb VDDH sg13_hv_pmos w=4u l=20u
X2 nb pg VDDH VDDH sg13_hv_pmos w=4u l=20u
X3 VDDH pg ibias VDDH sg13_hv_pmos
+ w=6u l=20u
X4 pg pg VDDH VDDH sg13_hv_pmos w=4u l=20u
X5 VDDH pg vref VDDH sg13_hv_pmos w=4u l=20u
X6 ibias pg VSS VSS sg13_hv_nmos w=4u l=20u
.ends refcore
