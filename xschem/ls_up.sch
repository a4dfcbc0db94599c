v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=in_l}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=run_h}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -400 20 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=VSS}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=out_h}
T {------------------------------------------------------------
ls_up.sch   Latching up-shifter, output gated by run_h
------------------------------------------------------------} -400 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=in_b}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l0_d sig_type=std_logic lab=in_b}
N -20 0 -40 0 {lab=in_l}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_g sig_type=std_logic lab=in_l}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 1 1 {name=l0_s sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l0_b sig_type=std_logic lab=VSS}
T {VDDL inverter for the complement} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 30 440 50 {lab=in_b}
C {devices/lab_pin.sym} 440 50 1 1 {name=l1_d sig_type=std_logic lab=in_b}
N 400 0 380 0 {lab=in_l}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1_g sig_type=std_logic lab=in_l}
N 440 -30 440 -50 {lab=VDDL}
C {devices/lab_pin.sym} 440 -50 3 1 {name=l1_s sig_type=std_logic lab=VDDL}
N 440 0 460 0 {lab=VDDL}
C {devices/lab_pin.sym} 460 0 0 1 {name=l1_b sig_type=std_logic lab=VDDL}
T {VDDL inverter} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 -30 860 -50 {lab=lat_a}
C {devices/lab_pin.sym} 860 -50 3 1 {name=l2_d sig_type=std_logic lab=lat_a}
N 820 0 800 0 {lab=in_l}
C {devices/lab_pin.sym} 800 0 0 0 {name=l2_g sig_type=std_logic lab=in_l}
N 860 30 860 50 {lab=VSS}
C {devices/lab_pin.sym} 860 50 1 1 {name=l2_s sig_type=std_logic lab=VSS}
N 860 0 880 0 {lab=VSS}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2_b sig_type=std_logic lab=VSS}
T {1/0.45: 0.28 V overdrive at ss 0 C must beat MP1 (R4)} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 -30 1280 -50 {lab=lat_b}
C {devices/lab_pin.sym} 1280 -50 3 1 {name=l3_d sig_type=std_logic lab=lat_b}
N 1240 0 1220 0 {lab=in_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3_g sig_type=std_logic lab=in_b}
N 1280 30 1280 50 {lab=VSS}
C {devices/lab_pin.sym} 1280 50 1 1 {name=l3_s sig_type=std_logic lab=VSS}
N 1280 0 1300 0 {lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l3_b sig_type=std_logic lab=VSS}
T {1/0.45: as MN1} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 30 1700 50 {lab=lat_a}
C {devices/lab_pin.sym} 1700 50 1 1 {name=l4_d sig_type=std_logic lab=lat_a}
N 1660 0 1640 0 {lab=lat_b}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l4_g sig_type=std_logic lab=lat_b}
N 1700 -30 1700 -50 {lab=VDDH}
C {devices/lab_pin.sym} 1700 -50 3 1 {name=l4_s sig_type=std_logic lab=VDDH}
N 1700 0 1720 0 {lab=VDDH}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l4_b sig_type=std_logic lab=VDDH}
T {0.3/4: long, NMOS wins by 3.8 at VDDH 3.3 V (R4)} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP2
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 290 20 310 {lab=lat_b}
C {devices/lab_pin.sym} 20 310 1 1 {name=l5_d sig_type=std_logic lab=lat_b}
N -20 260 -40 260 {lab=lat_a}
C {devices/lab_pin.sym} -40 260 0 0 {name=l5_g sig_type=std_logic lab=lat_a}
N 20 230 20 210 {lab=VDDH}
C {devices/lab_pin.sym} 20 210 3 1 {name=l5_s sig_type=std_logic lab=VDDH}
N 20 260 40 260 {lab=VDDH}
C {devices/lab_pin.sym} 40 260 0 1 {name=l5_b sig_type=std_logic lab=VDDH}
T {0.3/4: as MP1} 60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MPA1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 290 440 310 {lab=nd}
C {devices/lab_pin.sym} 440 310 1 1 {name=l6_d sig_type=std_logic lab=nd}
N 400 260 380 260 {lab=lat_b}
C {devices/lab_pin.sym} 380 260 0 0 {name=l6_g sig_type=std_logic lab=lat_b}
N 440 230 440 210 {lab=VDDH}
C {devices/lab_pin.sym} 440 210 3 1 {name=l6_s sig_type=std_logic lab=VDDH}
N 440 260 460 260 {lab=VDDH}
C {devices/lab_pin.sym} 460 260 0 1 {name=l6_b sig_type=std_logic lab=VDDH}
T {NAND with run_h, out_h low unless run_h (R1)} 480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MPA2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 290 860 310 {lab=nd}
C {devices/lab_pin.sym} 860 310 1 1 {name=l7_d sig_type=std_logic lab=nd}
N 820 260 800 260 {lab=run_h}
C {devices/lab_pin.sym} 800 260 0 0 {name=l7_g sig_type=std_logic lab=run_h}
N 860 230 860 210 {lab=VDDH}
C {devices/lab_pin.sym} 860 210 3 1 {name=l7_s sig_type=std_logic lab=VDDH}
N 860 260 880 260 {lab=VDDH}
C {devices/lab_pin.sym} 880 260 0 1 {name=l7_b sig_type=std_logic lab=VDDH}
T {NAND} 900 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MNA1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 230 1280 210 {lab=nd}
C {devices/lab_pin.sym} 1280 210 3 1 {name=l8_d sig_type=std_logic lab=nd}
N 1240 260 1220 260 {lab=lat_b}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l8_g sig_type=std_logic lab=lat_b}
N 1280 290 1280 310 {lab=na}
C {devices/lab_pin.sym} 1280 310 1 1 {name=l8_s sig_type=std_logic lab=na}
N 1280 260 1300 260 {lab=VSS}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l8_b sig_type=std_logic lab=VSS}
T {NAND} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MNA2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 230 1700 210 {lab=na}
C {devices/lab_pin.sym} 1700 210 3 1 {name=l9_d sig_type=std_logic lab=na}
N 1660 260 1640 260 {lab=run_h}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l9_g sig_type=std_logic lab=run_h}
N 1700 290 1700 310 {lab=VSS}
C {devices/lab_pin.sym} 1700 310 1 1 {name=l9_s sig_type=std_logic lab=VSS}
N 1700 260 1720 260 {lab=VSS}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l9_b sig_type=std_logic lab=VSS}
T {NAND} 1740 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPO
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 550 20 570 {lab=out_h}
C {devices/lab_pin.sym} 20 570 1 1 {name=l10_d sig_type=std_logic lab=out_h}
N -20 520 -40 520 {lab=nd}
C {devices/lab_pin.sym} -40 520 0 0 {name=l10_g sig_type=std_logic lab=nd}
N 20 490 20 470 {lab=VDDH}
C {devices/lab_pin.sym} 20 470 3 1 {name=l10_s sig_type=std_logic lab=VDDH}
N 20 520 40 520 {lab=VDDH}
C {devices/lab_pin.sym} 40 520 0 1 {name=l10_b sig_type=std_logic lab=VDDH}
T {1/0.5: drives 115 fF in a few ns} 60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MNO
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 490 440 470 {lab=out_h}
C {devices/lab_pin.sym} 440 470 3 1 {name=l11_d sig_type=std_logic lab=out_h}
N 400 520 380 520 {lab=nd}
C {devices/lab_pin.sym} 380 520 0 0 {name=l11_g sig_type=std_logic lab=nd}
N 440 550 440 570 {lab=VSS}
C {devices/lab_pin.sym} 440 570 1 1 {name=l11_s sig_type=std_logic lab=VSS}
N 440 520 460 520 {lab=VSS}
C {devices/lab_pin.sym} 460 520 0 1 {name=l11_b sig_type=std_logic lab=VSS}
T {output inverter} 480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=CP1 model=cparasitic C=2f  spiceprefix=X}
N 0 850 0 830 {lab=lat_a}
C {devices/lab_pin.sym} 0 830 3 1 {name=c0_a sig_type=std_logic lab=lat_a}
N 0 910 0 930 {lab=VSS}
C {devices/lab_pin.sym} 0 930 1 1 {name=c0_b sig_type=std_logic lab=VSS}
T {latch wire} 40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 880 0 0 {name=CP2 model=cparasitic C=2f  spiceprefix=X}
N 420 850 420 830 {lab=lat_b}
C {devices/lab_pin.sym} 420 830 3 1 {name=c1_a sig_type=std_logic lab=lat_b}
N 420 910 420 930 {lab=VSS}
C {devices/lab_pin.sym} 420 930 1 1 {name=c1_b sig_type=std_logic lab=VSS}
T {latch wire} 460 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 880 0 0 {name=CP3 model=cparasitic C=3f  spiceprefix=X}
N 840 850 840 830 {lab=out_h}
C {devices/lab_pin.sym} 840 830 3 1 {name=c2_a sig_type=std_logic lab=out_h}
N 840 910 840 930 {lab=VSS}
C {devices/lab_pin.sym} 840 930 1 1 {name=c2_b sig_type=std_logic lab=VSS}
T {output wire} 880 870 0 0 0.2 0.2 {}
