v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vref_stage.sch      Subthreshold diode stack for vref and MR gate
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=pd_h}
C {devices/ipin.sym} -400 20 0 0 {name=p4 lab=pg}
C {devices/ipin.sym} -400 60 0 0 {name=p5 lab=nb}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=vref}
C {devices/opin.sym} -400 140 0 0 {name=p7 lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA1
l=30u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=g1}
C {devices/lab_pin.sym} 20 50 1 1 {name=l0_d sig_type=std_logic lab=g1}
N -20 0 -40 0 {lab=pg}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_g sig_type=std_logic lab=pg}
N 20 -30 20 -50 {lab=VDDH}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l0_s sig_type=std_logic lab=VDDH}
N 20 0 40 0 {lab=VDDH}
C {devices/lab_pin.sym} 40 0 0 1 {name=l0_b sig_type=std_logic lab=VDDH}
T {2/30: I_P/3 feeds} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPA2
l=30u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 30 440 50 {lab=g2}
C {devices/lab_pin.sym} 440 50 1 1 {name=l1_d sig_type=std_logic lab=g2}
N 400 0 380 0 {lab=pg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1_g sig_type=std_logic lab=pg}
N 440 -30 440 -50 {lab=VDDH}
C {devices/lab_pin.sym} 440 -50 3 1 {name=l1_s sig_type=std_logic lab=VDDH}
N 440 0 460 0 {lab=VDDH}
C {devices/lab_pin.sym} 460 0 0 1 {name=l1_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPT
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 30 860 50 {lab=vref}
C {devices/lab_pin.sym} 860 50 1 1 {name=l2_d sig_type=std_logic lab=vref}
N 820 0 800 0 {lab=pg}
C {devices/lab_pin.sym} 800 0 0 0 {name=l2_g sig_type=std_logic lab=pg}
N 860 -30 860 -50 {lab=VDDH}
C {devices/lab_pin.sym} 860 -50 3 1 {name=l2_s sig_type=std_logic lab=VDDH}
N 860 0 880 0 {lab=VDDH}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2_b sig_type=std_logic lab=VDDH}
T {4/20: full I_P charges the 0.5 pF load} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPG
l=30u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 30 1280 50 {lab=vg}
C {devices/lab_pin.sym} 1280 50 1 1 {name=l3_d sig_type=std_logic lab=vg}
N 1240 0 1220 0 {lab=pg}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3_g sig_type=std_logic lab=pg}
N 1280 -30 1280 -50 {lab=VDDH}
C {devices/lab_pin.sym} 1280 -50 3 1 {name=l3_s sig_type=std_logic lab=VDDH}
N 1280 0 1300 0 {lab=VDDH}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l3_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MA1
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 -30 1700 -50 {lab=g1}
C {devices/lab_pin.sym} 1700 -50 3 1 {name=l4_d sig_type=std_logic lab=g1}
N 1660 0 1640 0 {lab=g1}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l4_g sig_type=std_logic lab=g1}
N 1700 30 1700 50 {lab=VSS}
C {devices/lab_pin.sym} 1700 50 1 1 {name=l4_s sig_type=std_logic lab=VSS}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l4_b sig_type=std_logic lab=VSS}
T {1/30: dense diode, 150x density step} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MB1
l=2.8u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 230 20 210 {lab=VDDH}
C {devices/lab_pin.sym} 20 210 3 1 {name=l5_d sig_type=std_logic lab=VDDH}
N -20 260 -40 260 {lab=g1}
C {devices/lab_pin.sym} -40 260 0 0 {name=l5_g sig_type=std_logic lab=g1}
N 20 290 20 310 {lab=q1}
C {devices/lab_pin.sym} 20 310 1 1 {name=l5_s sig_type=std_logic lab=q1}
N 20 260 40 260 {lab=VSS}
C {devices/lab_pin.sym} 40 260 0 1 {name=l5_b sig_type=std_logic lab=VSS}
T {14/2.8: sparse follower, L against DIBL} 60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MS1
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 230 440 210 {lab=q1}
C {devices/lab_pin.sym} 440 210 3 1 {name=l6_d sig_type=std_logic lab=q1}
N 400 260 380 260 {lab=nb}
C {devices/lab_pin.sym} 380 260 0 0 {name=l6_g sig_type=std_logic lab=nb}
N 440 290 440 310 {lab=VSS}
C {devices/lab_pin.sym} 440 310 1 1 {name=l6_s sig_type=std_logic lab=VSS}
N 440 260 460 260 {lab=VSS}
C {devices/lab_pin.sym} 460 260 0 1 {name=l6_b sig_type=std_logic lab=VSS}
T {1/9.4: sink 2/3 I_P, small to keep nb light} 480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MA2
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 230 860 210 {lab=g2}
C {devices/lab_pin.sym} 860 210 3 1 {name=l7_d sig_type=std_logic lab=g2}
N 820 260 800 260 {lab=g2}
C {devices/lab_pin.sym} 800 260 0 0 {name=l7_g sig_type=std_logic lab=g2}
N 860 290 860 310 {lab=q1}
C {devices/lab_pin.sym} 860 310 1 1 {name=l7_s sig_type=std_logic lab=q1}
N 860 260 880 260 {lab=VSS}
C {devices/lab_pin.sym} 880 260 0 1 {name=l7_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MB2
l=2.8u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 230 1280 210 {lab=VDDH}
C {devices/lab_pin.sym} 1280 210 3 1 {name=l8_d sig_type=std_logic lab=VDDH}
N 1240 260 1220 260 {lab=g2}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l8_g sig_type=std_logic lab=g2}
N 1280 290 1280 310 {lab=q2}
C {devices/lab_pin.sym} 1280 310 1 1 {name=l8_s sig_type=std_logic lab=q2}
N 1280 260 1300 260 {lab=VSS}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l8_b sig_type=std_logic lab=VSS}
T {second pair adds another VT ln 150} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MS2
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 230 1700 210 {lab=q2}
C {devices/lab_pin.sym} 1700 210 3 1 {name=l9_d sig_type=std_logic lab=q2}
N 1660 260 1640 260 {lab=nb}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l9_g sig_type=std_logic lab=nb}
N 1700 290 1700 310 {lab=VSS}
C {devices/lab_pin.sym} 1700 310 1 1 {name=l9_s sig_type=std_logic lab=VSS}
N 1700 260 1720 260 {lab=VSS}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l9_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MB3
l=2.8u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 490 20 470 {lab=VDDH}
C {devices/lab_pin.sym} 20 470 3 1 {name=l10_d sig_type=std_logic lab=VDDH}
N -20 520 -40 520 {lab=g2}
C {devices/lab_pin.sym} -40 520 0 0 {name=l10_g sig_type=std_logic lab=g2}
N 20 550 20 570 {lab=q3}
C {devices/lab_pin.sym} 20 570 1 1 {name=l10_s sig_type=std_logic lab=q3}
N 20 520 40 520 {lab=VSS}
C {devices/lab_pin.sym} 40 520 0 1 {name=l10_b sig_type=std_logic lab=VSS}
T {own follower, vref charging leaves q2 alone} 60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MS3
l=9.4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 490 440 470 {lab=q3}
C {devices/lab_pin.sym} 440 470 3 1 {name=l11_d sig_type=std_logic lab=q3}
N 400 520 380 520 {lab=nb}
C {devices/lab_pin.sym} 380 520 0 0 {name=l11_g sig_type=std_logic lab=nb}
N 440 550 440 570 {lab=VSS}
C {devices/lab_pin.sym} 440 570 1 1 {name=l11_s sig_type=std_logic lab=VSS}
N 440 520 460 520 {lab=VSS}
C {devices/lab_pin.sym} 460 520 0 1 {name=l11_b sig_type=std_logic lab=VSS}
T {2/9.4: sink 4/3 I_P} 480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MT
l=4.67u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 490 860 470 {lab=vref}
C {devices/lab_pin.sym} 860 470 3 1 {name=l12_d sig_type=std_logic lab=vref}
N 820 520 800 520 {lab=vref}
C {devices/lab_pin.sym} 800 520 0 0 {name=l12_g sig_type=std_logic lab=vref}
N 860 550 860 570 {lab=q3}
C {devices/lab_pin.sym} 860 570 1 1 {name=l12_s sig_type=std_logic lab=q3}
N 860 520 880 520 {lab=VSS}
C {devices/lab_pin.sym} 880 520 0 1 {name=l12_b sig_type=std_logic lab=VSS}
T {1/4.67: output diode, density trims tempco} 900 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MTG
l=36u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 490 1280 470 {lab=vg}
C {devices/lab_pin.sym} 1280 470 3 1 {name=l13_d sig_type=std_logic lab=vg}
N 1240 520 1220 520 {lab=vg}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l13_g sig_type=std_logic lab=vg}
N 1280 550 1280 570 {lab=q2}
C {devices/lab_pin.sym} 1280 570 1 1 {name=l13_s sig_type=std_logic lab=q2}
N 1280 520 1300 520 {lab=VSS}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l13_b sig_type=std_logic lab=VSS}
T {0.5/36: MR gate diode, off the 0.5 pF load} 1320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MNC1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 490 1700 470 {lab=vref}
C {devices/lab_pin.sym} 1700 470 3 1 {name=l14_d sig_type=std_logic lab=vref}
N 1660 520 1640 520 {lab=pd_h}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l14_g sig_type=std_logic lab=pd_h}
N 1700 550 1700 570 {lab=VSS}
C {devices/lab_pin.sym} 1700 570 1 1 {name=l14_s sig_type=std_logic lab=VSS}
N 1700 520 1720 520 {lab=VSS}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l14_b sig_type=std_logic lab=VSS}
T {power-down clamps} 1740 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNC2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 750 20 730 {lab=vg}
C {devices/lab_pin.sym} 20 730 3 1 {name=l15_d sig_type=std_logic lab=vg}
N -20 780 -40 780 {lab=pd_h}
C {devices/lab_pin.sym} -40 780 0 0 {name=l15_g sig_type=std_logic lab=pd_h}
N 20 810 20 830 {lab=VSS}
C {devices/lab_pin.sym} 20 830 1 1 {name=l15_s sig_type=std_logic lab=VSS}
N 20 780 40 780 {lab=VSS}
C {devices/lab_pin.sym} 40 780 0 1 {name=l15_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MNC3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 750 440 730 {lab=g1}
C {devices/lab_pin.sym} 440 730 3 1 {name=l16_d sig_type=std_logic lab=g1}
N 400 780 380 780 {lab=pd_h}
C {devices/lab_pin.sym} 380 780 0 0 {name=l16_g sig_type=std_logic lab=pd_h}
N 440 810 440 830 {lab=VSS}
C {devices/lab_pin.sym} 440 830 1 1 {name=l16_s sig_type=std_logic lab=VSS}
N 440 780 460 780 {lab=VSS}
C {devices/lab_pin.sym} 460 780 0 1 {name=l16_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MNC4
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 750 860 730 {lab=g2}
C {devices/lab_pin.sym} 860 730 3 1 {name=l17_d sig_type=std_logic lab=g2}
N 820 780 800 780 {lab=pd_h}
C {devices/lab_pin.sym} 800 780 0 0 {name=l17_g sig_type=std_logic lab=pd_h}
N 860 810 860 830 {lab=VSS}
C {devices/lab_pin.sym} 860 830 1 1 {name=l17_s sig_type=std_logic lab=VSS}
N 860 780 880 780 {lab=VSS}
C {devices/lab_pin.sym} 880 780 0 1 {name=l17_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MNC5
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 750 1280 730 {lab=q1}
C {devices/lab_pin.sym} 1280 730 3 1 {name=l18_d sig_type=std_logic lab=q1}
N 1240 780 1220 780 {lab=pd_h}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l18_g sig_type=std_logic lab=pd_h}
N 1280 810 1280 830 {lab=VSS}
C {devices/lab_pin.sym} 1280 830 1 1 {name=l18_s sig_type=std_logic lab=VSS}
N 1280 780 1300 780 {lab=VSS}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l18_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 780 0 0 {name=MNC6
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 750 1700 730 {lab=q2}
C {devices/lab_pin.sym} 1700 730 3 1 {name=l19_d sig_type=std_logic lab=q2}
N 1660 780 1640 780 {lab=pd_h}
C {devices/lab_pin.sym} 1640 780 0 0 {name=l19_g sig_type=std_logic lab=pd_h}
N 1700 810 1700 830 {lab=VSS}
C {devices/lab_pin.sym} 1700 830 1 1 {name=l19_s sig_type=std_logic lab=VSS}
N 1700 780 1720 780 {lab=VSS}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l19_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MNC7
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1010 20 990 {lab=q3}
C {devices/lab_pin.sym} 20 990 3 1 {name=l20_d sig_type=std_logic lab=q3}
N -20 1040 -40 1040 {lab=pd_h}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l20_g sig_type=std_logic lab=pd_h}
N 20 1070 20 1090 {lab=VSS}
C {devices/lab_pin.sym} 20 1090 1 1 {name=l20_s sig_type=std_logic lab=VSS}
N 20 1040 40 1040 {lab=VSS}
C {devices/lab_pin.sym} 40 1040 0 1 {name=l20_b sig_type=std_logic lab=VSS}
