v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
en_ctrl.sch         Enable Schmitt buffer, VDDL flag and run gate
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=core_ok}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=pg}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -400 20 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=VSS}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=en_h}
C {devices/opin.sym} -400 140 0 0 {name=p7 lab=pd_h}
C {devices/opin.sym} -400 180 0 0 {name=p8 lab=run_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=sp}
C {devices/lab_pin.sym} 20 50 1 1 {name=l0_d sig_type=std_logic lab=sp}
N -20 0 -40 0 {lab=en}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_g sig_type=std_logic lab=en}
N 20 -30 20 -50 {lab=VDDH}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l0_s sig_type=std_logic lab=VDDH}
N 20 0 40 0 {lab=VDDH}
C {devices/lab_pin.sym} 40 0 0 1 {name=l0_b sig_type=std_logic lab=VDDH}
T {1/0.5: Schmitt stack, min L for VDDH gate (m1)} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 30 440 50 {lab=sn}
C {devices/lab_pin.sym} 440 50 1 1 {name=l1_d sig_type=std_logic lab=sn}
N 400 0 380 0 {lab=en}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1_g sig_type=std_logic lab=en}
N 440 -30 440 -50 {lab=sp}
C {devices/lab_pin.sym} 440 -50 3 1 {name=l1_s sig_type=std_logic lab=sp}
N 440 0 460 0 {lab=VDDH}
C {devices/lab_pin.sym} 460 0 0 1 {name=l1_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 -30 860 -50 {lab=sn}
C {devices/lab_pin.sym} 860 -50 3 1 {name=l2_d sig_type=std_logic lab=sn}
N 820 0 800 0 {lab=en}
C {devices/lab_pin.sym} 800 0 0 0 {name=l2_g sig_type=std_logic lab=en}
N 860 30 860 50 {lab=nm}
C {devices/lab_pin.sym} 860 50 1 1 {name=l2_s sig_type=std_logic lab=nm}
N 860 0 880 0 {lab=VSS}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2_b sig_type=std_logic lab=VSS}
T {0.5/0.6: min L for VDDH gate (m1)} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 -30 1280 -50 {lab=nm}
C {devices/lab_pin.sym} 1280 -50 3 1 {name=l3_d sig_type=std_logic lab=nm}
N 1240 0 1220 0 {lab=en}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3_g sig_type=std_logic lab=en}
N 1280 30 1280 50 {lab=VSS}
C {devices/lab_pin.sym} 1280 50 1 1 {name=l3_s sig_type=std_logic lab=VSS}
N 1280 0 1300 0 {lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l3_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 -30 1700 -50 {lab=VDDH}
C {devices/lab_pin.sym} 1700 -50 3 1 {name=l4_d sig_type=std_logic lab=VDDH}
N 1660 0 1640 0 {lab=sn}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l4_g sig_type=std_logic lab=sn}
N 1700 30 1700 50 {lab=nm}
C {devices/lab_pin.sym} 1700 50 1 1 {name=l4_s sig_type=std_logic lab=nm}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l4_b sig_type=std_logic lab=VSS}
T {raises the rising threshold} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 290 20 310 {lab=VSS}
C {devices/lab_pin.sym} 20 310 1 1 {name=l5_d sig_type=std_logic lab=VSS}
N -20 260 -40 260 {lab=sn}
C {devices/lab_pin.sym} -40 260 0 0 {name=l5_g sig_type=std_logic lab=sn}
N 20 230 20 210 {lab=sp}
C {devices/lab_pin.sym} 20 210 3 1 {name=l5_s sig_type=std_logic lab=sp}
N 20 260 40 260 {lab=VDDH}
C {devices/lab_pin.sym} 40 260 0 1 {name=l5_b sig_type=std_logic lab=VDDH}
T {lowers the falling threshold} 60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MP4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 290 440 310 {lab=en_h}
C {devices/lab_pin.sym} 440 310 1 1 {name=l6_d sig_type=std_logic lab=en_h}
N 400 260 380 260 {lab=sn}
C {devices/lab_pin.sym} 380 260 0 0 {name=l6_g sig_type=std_logic lab=sn}
N 440 230 440 210 {lab=VDDH}
C {devices/lab_pin.sym} 440 210 3 1 {name=l6_s sig_type=std_logic lab=VDDH}
N 440 260 460 260 {lab=VDDH}
C {devices/lab_pin.sym} 460 260 0 1 {name=l6_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MN4
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 230 860 210 {lab=en_h}
C {devices/lab_pin.sym} 860 210 3 1 {name=l7_d sig_type=std_logic lab=en_h}
N 820 260 800 260 {lab=sn}
C {devices/lab_pin.sym} 800 260 0 0 {name=l7_g sig_type=std_logic lab=sn}
N 860 290 860 310 {lab=VSS}
C {devices/lab_pin.sym} 860 310 1 1 {name=l7_s sig_type=std_logic lab=VSS}
N 860 260 880 260 {lab=VSS}
C {devices/lab_pin.sym} 880 260 0 1 {name=l7_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MP5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 290 1280 310 {lab=pd_h}
C {devices/lab_pin.sym} 1280 310 1 1 {name=l8_d sig_type=std_logic lab=pd_h}
N 1240 260 1220 260 {lab=en_h}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l8_g sig_type=std_logic lab=en_h}
N 1280 230 1280 210 {lab=VDDH}
C {devices/lab_pin.sym} 1280 210 3 1 {name=l8_s sig_type=std_logic lab=VDDH}
N 1280 260 1300 260 {lab=VDDH}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l8_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MN5
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 230 1700 210 {lab=pd_h}
C {devices/lab_pin.sym} 1700 210 3 1 {name=l9_d sig_type=std_logic lab=pd_h}
N 1660 260 1640 260 {lab=en_h}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l9_g sig_type=std_logic lab=en_h}
N 1700 290 1700 310 {lab=VSS}
C {devices/lab_pin.sym} 1700 310 1 1 {name=l9_s sig_type=std_logic lab=VSS}
N 1700 260 1720 260 {lab=VSS}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l9_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPF1
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 550 20 570 {lab=fl}
C {devices/lab_pin.sym} 20 570 1 1 {name=l10_d sig_type=std_logic lab=fl}
N -20 520 -40 520 {lab=VDDL}
C {devices/lab_pin.sym} -40 520 0 0 {name=l10_g sig_type=std_logic lab=VDDL}
N 20 490 20 470 {lab=VDDH}
C {devices/lab_pin.sym} 20 470 3 1 {name=l10_s sig_type=std_logic lab=VDDH}
N 20 520 40 520 {lab=VDDH}
C {devices/lab_pin.sym} 40 520 0 1 {name=l10_b sig_type=std_logic lab=VDDH}
T {0.5/100: nA load, nearly off once VDDL is up} 60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MNF
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 490 440 470 {lab=fl}
C {devices/lab_pin.sym} 440 470 3 1 {name=l11_d sig_type=std_logic lab=fl}
N 400 520 380 520 {lab=VDDL}
C {devices/lab_pin.sym} 380 520 0 0 {name=l11_g sig_type=std_logic lab=VDDL}
N 440 550 440 570 {lab=fm}
C {devices/lab_pin.sym} 440 570 1 1 {name=l11_s sig_type=std_logic lab=fm}
N 440 520 460 520 {lab=VSS}
C {devices/lab_pin.sym} 460 520 0 1 {name=l11_b sig_type=std_logic lab=VSS}
T {2/1: beats the load from VDDL 1.08 V, VDDH 3.3 V} 480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MNFE
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 490 860 470 {lab=fm}
C {devices/lab_pin.sym} 860 470 3 1 {name=l12_d sig_type=std_logic lab=fm}
N 820 520 800 520 {lab=en_h}
C {devices/lab_pin.sym} 800 520 0 0 {name=l12_g sig_type=std_logic lab=en_h}
N 860 550 860 570 {lab=VSS}
C {devices/lab_pin.sym} 860 570 1 1 {name=l12_s sig_type=std_logic lab=VSS}
N 860 520 880 520 {lab=VSS}
C {devices/lab_pin.sym} 880 520 0 1 {name=l12_b sig_type=std_logic lab=VSS}
T {flag path open in power-down} 900 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MP6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 550 1280 570 {lab=vddl_ok}
C {devices/lab_pin.sym} 1280 570 1 1 {name=l13_d sig_type=std_logic lab=vddl_ok}
N 1240 520 1220 520 {lab=fl}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l13_g sig_type=std_logic lab=fl}
N 1280 490 1280 470 {lab=VDDH}
C {devices/lab_pin.sym} 1280 470 3 1 {name=l13_s sig_type=std_logic lab=VDDH}
N 1280 520 1300 520 {lab=VDDH}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l13_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MN6
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 490 1700 470 {lab=vddl_ok}
C {devices/lab_pin.sym} 1700 470 3 1 {name=l14_d sig_type=std_logic lab=vddl_ok}
N 1660 520 1640 520 {lab=fl}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l14_g sig_type=std_logic lab=fl}
N 1700 550 1700 570 {lab=VSS}
C {devices/lab_pin.sym} 1700 570 1 1 {name=l14_s sig_type=std_logic lab=VSS}
N 1700 520 1720 520 {lab=VSS}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l14_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 810 20 830 {lab=rn}
C {devices/lab_pin.sym} 20 830 1 1 {name=l15_d sig_type=std_logic lab=rn}
N -20 780 -40 780 {lab=en_h}
C {devices/lab_pin.sym} -40 780 0 0 {name=l15_g sig_type=std_logic lab=en_h}
N 20 750 20 730 {lab=VDDH}
C {devices/lab_pin.sym} 20 730 3 1 {name=l15_s sig_type=std_logic lab=VDDH}
N 20 780 40 780 {lab=VDDH}
C {devices/lab_pin.sym} 40 780 0 1 {name=l15_b sig_type=std_logic lab=VDDH}
T {run NAND} 60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MP8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 810 440 830 {lab=rn}
C {devices/lab_pin.sym} 440 830 1 1 {name=l16_d sig_type=std_logic lab=rn}
N 400 780 380 780 {lab=core_ok}
C {devices/lab_pin.sym} 380 780 0 0 {name=l16_g sig_type=std_logic lab=core_ok}
N 440 750 440 730 {lab=VDDH}
C {devices/lab_pin.sym} 440 730 3 1 {name=l16_s sig_type=std_logic lab=VDDH}
N 440 780 460 780 {lab=VDDH}
C {devices/lab_pin.sym} 460 780 0 1 {name=l16_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MP9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 810 860 830 {lab=rn}
C {devices/lab_pin.sym} 860 830 1 1 {name=l17_d sig_type=std_logic lab=rn}
N 820 780 800 780 {lab=vddl_ok}
C {devices/lab_pin.sym} 800 780 0 0 {name=l17_g sig_type=std_logic lab=vddl_ok}
N 860 750 860 730 {lab=VDDH}
C {devices/lab_pin.sym} 860 730 3 1 {name=l17_s sig_type=std_logic lab=VDDH}
N 860 780 880 780 {lab=VDDH}
C {devices/lab_pin.sym} 880 780 0 1 {name=l17_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MN7
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 750 1280 730 {lab=rn}
C {devices/lab_pin.sym} 1280 730 3 1 {name=l18_d sig_type=std_logic lab=rn}
N 1240 780 1220 780 {lab=en_h}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l18_g sig_type=std_logic lab=en_h}
N 1280 810 1280 830 {lab=r1}
C {devices/lab_pin.sym} 1280 830 1 1 {name=l18_s sig_type=std_logic lab=r1}
N 1280 780 1300 780 {lab=VSS}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l18_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 780 0 0 {name=MN8
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 750 1700 730 {lab=r1}
C {devices/lab_pin.sym} 1700 730 3 1 {name=l19_d sig_type=std_logic lab=r1}
N 1660 780 1640 780 {lab=core_ok}
C {devices/lab_pin.sym} 1640 780 0 0 {name=l19_g sig_type=std_logic lab=core_ok}
N 1700 810 1700 830 {lab=r2}
C {devices/lab_pin.sym} 1700 830 1 1 {name=l19_s sig_type=std_logic lab=r2}
N 1700 780 1720 780 {lab=VSS}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l19_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN9
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1010 20 990 {lab=r2}
C {devices/lab_pin.sym} 20 990 3 1 {name=l20_d sig_type=std_logic lab=r2}
N -20 1040 -40 1040 {lab=vddl_ok}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l20_g sig_type=std_logic lab=vddl_ok}
N 20 1070 20 1090 {lab=VSS}
C {devices/lab_pin.sym} 20 1090 1 1 {name=l20_s sig_type=std_logic lab=VSS}
N 20 1040 40 1040 {lab=VSS}
C {devices/lab_pin.sym} 40 1040 0 1 {name=l20_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MP10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 1070 440 1090 {lab=run_h}
C {devices/lab_pin.sym} 440 1090 1 1 {name=l21_d sig_type=std_logic lab=run_h}
N 400 1040 380 1040 {lab=rn}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l21_g sig_type=std_logic lab=rn}
N 440 1010 440 990 {lab=VDDH}
C {devices/lab_pin.sym} 440 990 3 1 {name=l21_s sig_type=std_logic lab=VDDH}
N 440 1040 460 1040 {lab=VDDH}
C {devices/lab_pin.sym} 460 1040 0 1 {name=l21_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MN10
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 1010 860 990 {lab=run_h}
C {devices/lab_pin.sym} 860 990 3 1 {name=l22_d sig_type=std_logic lab=run_h}
N 820 1040 800 1040 {lab=rn}
C {devices/lab_pin.sym} 800 1040 0 0 {name=l22_g sig_type=std_logic lab=rn}
N 860 1070 860 1090 {lab=VSS}
C {devices/lab_pin.sym} 860 1090 1 1 {name=l22_s sig_type=std_logic lab=VSS}
N 860 1040 880 1040 {lab=VSS}
C {devices/lab_pin.sym} 880 1040 0 1 {name=l22_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 1040 0 0 {name=C0 model=cparasitic C=10f spiceprefix=X}
N 1260 1010 1260 990 {lab=en}
C {devices/lab_pin.sym} 1260 990 3 1 {name=l23_c0 sig_type=std_logic lab=en}
N 1260 1070 1260 1090 {lab=VSS}
C {devices/lab_pin.sym} 1260 1090 1 1 {name=l23_c1 sig_type=std_logic lab=VSS}
T {input wire} 1320 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
N 1680 1010 1680 990 {lab=sn}
C {devices/lab_pin.sym} 1680 990 3 1 {name=l24_c0 sig_type=std_logic lab=sn}
N 1680 1070 1680 1090 {lab=VSS}
C {devices/lab_pin.sym} 1680 1090 1 1 {name=l24_c1 sig_type=std_logic lab=VSS}
T {Schmitt node} 1740 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C5
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
N 0 1270 0 1250 {lab=fl}
C {devices/lab_pin.sym} 0 1250 3 1 {name=l25_c0 sig_type=std_logic lab=fl}
N 0 1330 0 1350 {lab=VSS}
C {devices/lab_pin.sym} 0 1350 1 1 {name=l25_c1 sig_type=std_logic lab=VSS}
T {slows the flag edge, the 100 um load stalls gear steps} 60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
N 420 1270 420 1250 {lab=en_h}
C {devices/lab_pin.sym} 420 1250 3 1 {name=l26_c0 sig_type=std_logic lab=en_h}
N 420 1330 420 1350 {lab=VSS}
C {devices/lab_pin.sym} 420 1350 1 1 {name=l26_c1 sig_type=std_logic lab=VSS}
T {clamp net} 480 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
N 840 1270 840 1250 {lab=pd_h}
C {devices/lab_pin.sym} 840 1250 3 1 {name=l27_c0 sig_type=std_logic lab=pd_h}
N 840 1330 840 1350 {lab=VSS}
C {devices/lab_pin.sym} 840 1350 1 1 {name=l27_c1 sig_type=std_logic lab=VSS}
T {clamp net} 900 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
N 1260 1270 1260 1250 {lab=run_h}
C {devices/lab_pin.sym} 1260 1250 3 1 {name=l28_c0 sig_type=std_logic lab=run_h}
N 1260 1330 1260 1350 {lab=VSS}
C {devices/lab_pin.sym} 1260 1350 1 1 {name=l28_c1 sig_type=std_logic lab=VSS}
