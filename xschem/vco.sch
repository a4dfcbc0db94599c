v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=run_l}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -400 20 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=VSS}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=clk_l}
T {------------------------------------------------------------
vco.sch   Starved five-stage ring and Schmitt squarer
------------------------------------------------------------} -400 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=ibias}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l0_d sig_type=std_logic lab=ibias}
N -20 0 -40 0 {lab=ibias}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_g sig_type=std_logic lab=ibias}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 1 1 {name=l0_s sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l0_b sig_type=std_logic lab=VSS}
T {10/10: I_S diode, matching area here, never clamped (R6)} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNM
l=20u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 -30 440 -50 {lab=pbias}
C {devices/lab_pin.sym} 440 -50 3 1 {name=l1_d sig_type=std_logic lab=pbias}
N 400 0 380 0 {lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1_g sig_type=std_logic lab=ibias}
N 440 30 440 50 {lab=VSS}
C {devices/lab_pin.sym} 440 50 1 1 {name=l1_s sig_type=std_logic lab=VSS}
N 440 0 460 0 {lab=VSS}
C {devices/lab_pin.sym} 460 0 0 1 {name=l1_b sig_type=std_logic lab=VSS}
T {5/20: I_S/4 to the PMOS diode, 100 um2 for mismatch} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPB
l=20u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 30 860 50 {lab=pbias}
C {devices/lab_pin.sym} 860 50 1 1 {name=l2_d sig_type=std_logic lab=pbias}
N 820 0 800 0 {lab=pbias}
C {devices/lab_pin.sym} 800 0 0 0 {name=l2_g sig_type=std_logic lab=pbias}
N 860 -30 860 -50 {lab=VDDL}
C {devices/lab_pin.sym} 860 -50 3 1 {name=l2_s sig_type=std_logic lab=VDDL}
N 860 0 880 0 {lab=VDDL}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2_b sig_type=std_logic lab=VDDL}
T {5/20: PMOS bias diode at I_S/4, 100 um2, never clamped (R6)} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MRN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 -30 1280 -50 {lab=run_b}
C {devices/lab_pin.sym} 1280 -50 3 1 {name=l3_d sig_type=std_logic lab=run_b}
N 1240 0 1220 0 {lab=run_l}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3_g sig_type=std_logic lab=run_l}
N 1280 30 1280 50 {lab=VSS}
C {devices/lab_pin.sym} 1280 50 1 1 {name=l3_s sig_type=std_logic lab=VSS}
N 1280 0 1300 0 {lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l3_b sig_type=std_logic lab=VSS}
T {run_l inverter} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MRP
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 30 1700 50 {lab=run_b}
C {devices/lab_pin.sym} 1700 50 1 1 {name=l4_d sig_type=std_logic lab=run_b}
N 1660 0 1640 0 {lab=run_l}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l4_g sig_type=std_logic lab=run_l}
N 1700 -30 1700 -50 {lab=VDDL}
C {devices/lab_pin.sym} 1700 -50 3 1 {name=l4_s sig_type=std_logic lab=VDDL}
N 1700 0 1720 0 {lab=VDDL}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l4_b sig_type=std_logic lab=VDDL}
T {run_l inverter} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP1S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 290 20 310 {lab=sp1}
C {devices/lab_pin.sym} 20 310 1 1 {name=l5_d sig_type=std_logic lab=sp1}
N -20 260 -40 260 {lab=pbias}
C {devices/lab_pin.sym} -40 260 0 0 {name=l5_g sig_type=std_logic lab=pbias}
N 20 230 20 210 {lab=VDDL}
C {devices/lab_pin.sym} 20 210 3 1 {name=l5_s sig_type=std_logic lab=VDDL}
N 20 260 40 260 {lab=VDDL}
C {devices/lab_pin.sym} 40 260 0 1 {name=l5_b sig_type=std_logic lab=VDDL}
T {3.2/3.2: starving device, 10 um2, I_S} 60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 290 440 310 {lab=n1}
C {devices/lab_pin.sym} 440 310 1 1 {name=l6_d sig_type=std_logic lab=n1}
N 400 260 380 260 {lab=n5}
C {devices/lab_pin.sym} 380 260 0 0 {name=l6_g sig_type=std_logic lab=n5}
N 440 230 440 210 {lab=sp1}
C {devices/lab_pin.sym} 440 210 3 1 {name=l6_s sig_type=std_logic lab=sp1}
N 440 260 460 260 {lab=VDDL}
C {devices/lab_pin.sym} 460 260 0 1 {name=l6_b sig_type=std_logic lab=VDDL}
T {stage 1} 480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 230 860 210 {lab=n1}
C {devices/lab_pin.sym} 860 210 3 1 {name=l7_d sig_type=std_logic lab=n1}
N 820 260 800 260 {lab=n5}
C {devices/lab_pin.sym} 800 260 0 0 {name=l7_g sig_type=std_logic lab=n5}
N 860 290 860 310 {lab=nc1}
C {devices/lab_pin.sym} 860 310 1 1 {name=l7_s sig_type=std_logic lab=nc1}
N 860 260 880 260 {lab=VSS}
C {devices/lab_pin.sym} 880 260 0 1 {name=l7_b sig_type=std_logic lab=VSS}
T {stage 1} 900 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MN1C
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 230 1280 210 {lab=nc1}
C {devices/lab_pin.sym} 1280 210 3 1 {name=l8_d sig_type=std_logic lab=nc1}
N 1240 260 1220 260 {lab=run_l}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l8_g sig_type=std_logic lab=run_l}
N 1280 290 1280 310 {lab=sn1}
C {devices/lab_pin.sym} 1280 310 1 1 {name=l8_s sig_type=std_logic lab=sn1}
N 1280 260 1300 260 {lab=VSS}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l8_b sig_type=std_logic lab=VSS}
T {clamp: opens the pull-down while run_l is low} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MP1C
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 290 1700 310 {lab=n1}
C {devices/lab_pin.sym} 1700 310 1 1 {name=l9_d sig_type=std_logic lab=n1}
N 1660 260 1640 260 {lab=run_l}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l9_g sig_type=std_logic lab=run_l}
N 1700 230 1700 210 {lab=VDDL}
C {devices/lab_pin.sym} 1700 210 3 1 {name=l9_s sig_type=std_logic lab=VDDL}
N 1700 260 1720 260 {lab=VDDL}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l9_b sig_type=std_logic lab=VDDL}
T {clamp: n1 high, so clk_l rests low (R5)} 1740 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN1S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 490 20 470 {lab=sn1}
C {devices/lab_pin.sym} 20 470 3 1 {name=l10_d sig_type=std_logic lab=sn1}
N -20 520 -40 520 {lab=ibias}
C {devices/lab_pin.sym} -40 520 0 0 {name=l10_g sig_type=std_logic lab=ibias}
N 20 550 20 570 {lab=VSS}
C {devices/lab_pin.sym} 20 570 1 1 {name=l10_s sig_type=std_logic lab=VSS}
N 20 520 40 520 {lab=VSS}
C {devices/lab_pin.sym} 40 520 0 1 {name=l10_b sig_type=std_logic lab=VSS}
T {3.2/3.2: starving device, 10 um2, I_S} 60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MP1B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 550 440 570 {lab=sp1}
C {devices/lab_pin.sym} 440 570 1 1 {name=l11_d sig_type=std_logic lab=sp1}
N 400 520 380 520 {lab=run_l}
C {devices/lab_pin.sym} 380 520 0 0 {name=l11_g sig_type=std_logic lab=run_l}
N 440 490 440 470 {lab=VDDL}
C {devices/lab_pin.sym} 440 470 3 1 {name=l11_s sig_type=std_logic lab=VDDL}
N 440 520 460 520 {lab=VDDL}
C {devices/lab_pin.sym} 460 520 0 1 {name=l11_b sig_type=std_logic lab=VDDL}
T {bypass while held, no node floats at I_S = 0} 480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MN1B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 490 860 470 {lab=sn1}
C {devices/lab_pin.sym} 860 470 3 1 {name=l12_d sig_type=std_logic lab=sn1}
N 820 520 800 520 {lab=run_b}
C {devices/lab_pin.sym} 800 520 0 0 {name=l12_g sig_type=std_logic lab=run_b}
N 860 550 860 570 {lab=VSS}
C {devices/lab_pin.sym} 860 570 1 1 {name=l12_s sig_type=std_logic lab=VSS}
N 860 520 880 520 {lab=VSS}
C {devices/lab_pin.sym} 880 520 0 1 {name=l12_b sig_type=std_logic lab=VSS}
T {bypass while held} 900 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MP2S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 550 1280 570 {lab=sp2}
C {devices/lab_pin.sym} 1280 570 1 1 {name=l13_d sig_type=std_logic lab=sp2}
N 1240 520 1220 520 {lab=pbias}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l13_g sig_type=std_logic lab=pbias}
N 1280 490 1280 470 {lab=VDDL}
C {devices/lab_pin.sym} 1280 470 3 1 {name=l13_s sig_type=std_logic lab=VDDL}
N 1280 520 1300 520 {lab=VDDL}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l13_b sig_type=std_logic lab=VDDL}
T {3.2/3.2: starving device, 10 um2, I_S} 1320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 550 1700 570 {lab=n2}
C {devices/lab_pin.sym} 1700 570 1 1 {name=l14_d sig_type=std_logic lab=n2}
N 1660 520 1640 520 {lab=n1}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l14_g sig_type=std_logic lab=n1}
N 1700 490 1700 470 {lab=sp2}
C {devices/lab_pin.sym} 1700 470 3 1 {name=l14_s sig_type=std_logic lab=sp2}
N 1700 520 1720 520 {lab=VDDL}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l14_b sig_type=std_logic lab=VDDL}
T {stage 2} 1740 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 750 20 730 {lab=n2}
C {devices/lab_pin.sym} 20 730 3 1 {name=l15_d sig_type=std_logic lab=n2}
N -20 780 -40 780 {lab=n1}
C {devices/lab_pin.sym} -40 780 0 0 {name=l15_g sig_type=std_logic lab=n1}
N 20 810 20 830 {lab=sn2}
C {devices/lab_pin.sym} 20 830 1 1 {name=l15_s sig_type=std_logic lab=sn2}
N 20 780 40 780 {lab=VSS}
C {devices/lab_pin.sym} 40 780 0 1 {name=l15_b sig_type=std_logic lab=VSS}
T {stage 2} 60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MN2S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 750 440 730 {lab=sn2}
C {devices/lab_pin.sym} 440 730 3 1 {name=l16_d sig_type=std_logic lab=sn2}
N 400 780 380 780 {lab=ibias}
C {devices/lab_pin.sym} 380 780 0 0 {name=l16_g sig_type=std_logic lab=ibias}
N 440 810 440 830 {lab=VSS}
C {devices/lab_pin.sym} 440 830 1 1 {name=l16_s sig_type=std_logic lab=VSS}
N 440 780 460 780 {lab=VSS}
C {devices/lab_pin.sym} 460 780 0 1 {name=l16_b sig_type=std_logic lab=VSS}
T {3.2/3.2: starving device, 10 um2, I_S} 480 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MP2B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 810 860 830 {lab=sp2}
C {devices/lab_pin.sym} 860 830 1 1 {name=l17_d sig_type=std_logic lab=sp2}
N 820 780 800 780 {lab=run_l}
C {devices/lab_pin.sym} 800 780 0 0 {name=l17_g sig_type=std_logic lab=run_l}
N 860 750 860 730 {lab=VDDL}
C {devices/lab_pin.sym} 860 730 3 1 {name=l17_s sig_type=std_logic lab=VDDL}
N 860 780 880 780 {lab=VDDL}
C {devices/lab_pin.sym} 880 780 0 1 {name=l17_b sig_type=std_logic lab=VDDL}
T {bypass while held, no node floats at I_S = 0} 900 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MN2B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 750 1280 730 {lab=sn2}
C {devices/lab_pin.sym} 1280 730 3 1 {name=l18_d sig_type=std_logic lab=sn2}
N 1240 780 1220 780 {lab=run_b}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l18_g sig_type=std_logic lab=run_b}
N 1280 810 1280 830 {lab=VSS}
C {devices/lab_pin.sym} 1280 830 1 1 {name=l18_s sig_type=std_logic lab=VSS}
N 1280 780 1300 780 {lab=VSS}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l18_b sig_type=std_logic lab=VSS}
T {bypass while held} 1320 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MP3S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 810 1700 830 {lab=sp3}
C {devices/lab_pin.sym} 1700 830 1 1 {name=l19_d sig_type=std_logic lab=sp3}
N 1660 780 1640 780 {lab=pbias}
C {devices/lab_pin.sym} 1640 780 0 0 {name=l19_g sig_type=std_logic lab=pbias}
N 1700 750 1700 730 {lab=VDDL}
C {devices/lab_pin.sym} 1700 730 3 1 {name=l19_s sig_type=std_logic lab=VDDL}
N 1700 780 1720 780 {lab=VDDL}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l19_b sig_type=std_logic lab=VDDL}
T {3.2/3.2: starving device, 10 um2, I_S} 1740 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MP3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 1070 20 1090 {lab=n3}
C {devices/lab_pin.sym} 20 1090 1 1 {name=l20_d sig_type=std_logic lab=n3}
N -20 1040 -40 1040 {lab=n2}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l20_g sig_type=std_logic lab=n2}
N 20 1010 20 990 {lab=sp3}
C {devices/lab_pin.sym} 20 990 3 1 {name=l20_s sig_type=std_logic lab=sp3}
N 20 1040 40 1040 {lab=VDDL}
C {devices/lab_pin.sym} 40 1040 0 1 {name=l20_b sig_type=std_logic lab=VDDL}
T {stage 3} 60 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 1010 440 990 {lab=n3}
C {devices/lab_pin.sym} 440 990 3 1 {name=l21_d sig_type=std_logic lab=n3}
N 400 1040 380 1040 {lab=n2}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l21_g sig_type=std_logic lab=n2}
N 440 1070 440 1090 {lab=sn3}
C {devices/lab_pin.sym} 440 1090 1 1 {name=l21_s sig_type=std_logic lab=sn3}
N 440 1040 460 1040 {lab=VSS}
C {devices/lab_pin.sym} 460 1040 0 1 {name=l21_b sig_type=std_logic lab=VSS}
T {stage 3} 480 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MN3S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 1010 860 990 {lab=sn3}
C {devices/lab_pin.sym} 860 990 3 1 {name=l22_d sig_type=std_logic lab=sn3}
N 820 1040 800 1040 {lab=ibias}
C {devices/lab_pin.sym} 800 1040 0 0 {name=l22_g sig_type=std_logic lab=ibias}
N 860 1070 860 1090 {lab=VSS}
C {devices/lab_pin.sym} 860 1090 1 1 {name=l22_s sig_type=std_logic lab=VSS}
N 860 1040 880 1040 {lab=VSS}
C {devices/lab_pin.sym} 880 1040 0 1 {name=l22_b sig_type=std_logic lab=VSS}
T {3.2/3.2: starving device, 10 um2, I_S} 900 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=MP3B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 1070 1280 1090 {lab=sp3}
C {devices/lab_pin.sym} 1280 1090 1 1 {name=l23_d sig_type=std_logic lab=sp3}
N 1240 1040 1220 1040 {lab=run_l}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l23_g sig_type=std_logic lab=run_l}
N 1280 1010 1280 990 {lab=VDDL}
C {devices/lab_pin.sym} 1280 990 3 1 {name=l23_s sig_type=std_logic lab=VDDL}
N 1280 1040 1300 1040 {lab=VDDL}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l23_b sig_type=std_logic lab=VDDL}
T {bypass while held, no node floats at I_S = 0} 1320 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=MN3B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 1010 1700 990 {lab=sn3}
C {devices/lab_pin.sym} 1700 990 3 1 {name=l24_d sig_type=std_logic lab=sn3}
N 1660 1040 1640 1040 {lab=run_b}
C {devices/lab_pin.sym} 1640 1040 0 0 {name=l24_g sig_type=std_logic lab=run_b}
N 1700 1070 1700 1090 {lab=VSS}
C {devices/lab_pin.sym} 1700 1090 1 1 {name=l24_s sig_type=std_logic lab=VSS}
N 1700 1040 1720 1040 {lab=VSS}
C {devices/lab_pin.sym} 1720 1040 0 1 {name=l24_b sig_type=std_logic lab=VSS}
T {bypass while held} 1740 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MP4S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 1330 20 1350 {lab=sp4}
C {devices/lab_pin.sym} 20 1350 1 1 {name=l25_d sig_type=std_logic lab=sp4}
N -20 1300 -40 1300 {lab=pbias}
C {devices/lab_pin.sym} -40 1300 0 0 {name=l25_g sig_type=std_logic lab=pbias}
N 20 1270 20 1250 {lab=VDDL}
C {devices/lab_pin.sym} 20 1250 3 1 {name=l25_s sig_type=std_logic lab=VDDL}
N 20 1300 40 1300 {lab=VDDL}
C {devices/lab_pin.sym} 40 1300 0 1 {name=l25_b sig_type=std_logic lab=VDDL}
T {3.2/3.2: starving device, 10 um2, I_S} 60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MP4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 1330 440 1350 {lab=n4}
C {devices/lab_pin.sym} 440 1350 1 1 {name=l26_d sig_type=std_logic lab=n4}
N 400 1300 380 1300 {lab=n3}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l26_g sig_type=std_logic lab=n3}
N 440 1270 440 1250 {lab=sp4}
C {devices/lab_pin.sym} 440 1250 3 1 {name=l26_s sig_type=std_logic lab=sp4}
N 440 1300 460 1300 {lab=VDDL}
C {devices/lab_pin.sym} 460 1300 0 1 {name=l26_b sig_type=std_logic lab=VDDL}
T {stage 4} 480 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=MN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 1270 860 1250 {lab=n4}
C {devices/lab_pin.sym} 860 1250 3 1 {name=l27_d sig_type=std_logic lab=n4}
N 820 1300 800 1300 {lab=n3}
C {devices/lab_pin.sym} 800 1300 0 0 {name=l27_g sig_type=std_logic lab=n3}
N 860 1330 860 1350 {lab=sn4}
C {devices/lab_pin.sym} 860 1350 1 1 {name=l27_s sig_type=std_logic lab=sn4}
N 860 1300 880 1300 {lab=VSS}
C {devices/lab_pin.sym} 880 1300 0 1 {name=l27_b sig_type=std_logic lab=VSS}
T {stage 4} 900 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=MN4S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 1270 1280 1250 {lab=sn4}
C {devices/lab_pin.sym} 1280 1250 3 1 {name=l28_d sig_type=std_logic lab=sn4}
N 1240 1300 1220 1300 {lab=ibias}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l28_g sig_type=std_logic lab=ibias}
N 1280 1330 1280 1350 {lab=VSS}
C {devices/lab_pin.sym} 1280 1350 1 1 {name=l28_s sig_type=std_logic lab=VSS}
N 1280 1300 1300 1300 {lab=VSS}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l28_b sig_type=std_logic lab=VSS}
T {3.2/3.2: starving device, 10 um2, I_S} 1320 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MP4B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 1330 1700 1350 {lab=sp4}
C {devices/lab_pin.sym} 1700 1350 1 1 {name=l29_d sig_type=std_logic lab=sp4}
N 1660 1300 1640 1300 {lab=run_l}
C {devices/lab_pin.sym} 1640 1300 0 0 {name=l29_g sig_type=std_logic lab=run_l}
N 1700 1270 1700 1250 {lab=VDDL}
C {devices/lab_pin.sym} 1700 1250 3 1 {name=l29_s sig_type=std_logic lab=VDDL}
N 1700 1300 1720 1300 {lab=VDDL}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l29_b sig_type=std_logic lab=VDDL}
T {bypass while held, no node floats at I_S = 0} 1740 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MN4B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1530 20 1510 {lab=sn4}
C {devices/lab_pin.sym} 20 1510 3 1 {name=l30_d sig_type=std_logic lab=sn4}
N -20 1560 -40 1560 {lab=run_b}
C {devices/lab_pin.sym} -40 1560 0 0 {name=l30_g sig_type=std_logic lab=run_b}
N 20 1590 20 1610 {lab=VSS}
C {devices/lab_pin.sym} 20 1610 1 1 {name=l30_s sig_type=std_logic lab=VSS}
N 20 1560 40 1560 {lab=VSS}
C {devices/lab_pin.sym} 40 1560 0 1 {name=l30_b sig_type=std_logic lab=VSS}
T {bypass while held} 60 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=MP5S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 1590 440 1610 {lab=sp5}
C {devices/lab_pin.sym} 440 1610 1 1 {name=l31_d sig_type=std_logic lab=sp5}
N 400 1560 380 1560 {lab=pbias}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l31_g sig_type=std_logic lab=pbias}
N 440 1530 440 1510 {lab=VDDL}
C {devices/lab_pin.sym} 440 1510 3 1 {name=l31_s sig_type=std_logic lab=VDDL}
N 440 1560 460 1560 {lab=VDDL}
C {devices/lab_pin.sym} 460 1560 0 1 {name=l31_b sig_type=std_logic lab=VDDL}
T {3.2/3.2: starving device, 10 um2, I_S} 480 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MP5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 1590 860 1610 {lab=n5}
C {devices/lab_pin.sym} 860 1610 1 1 {name=l32_d sig_type=std_logic lab=n5}
N 820 1560 800 1560 {lab=n4}
C {devices/lab_pin.sym} 800 1560 0 0 {name=l32_g sig_type=std_logic lab=n4}
N 860 1530 860 1510 {lab=sp5}
C {devices/lab_pin.sym} 860 1510 3 1 {name=l32_s sig_type=std_logic lab=sp5}
N 860 1560 880 1560 {lab=VDDL}
C {devices/lab_pin.sym} 880 1560 0 1 {name=l32_b sig_type=std_logic lab=VDDL}
T {stage 5} 900 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=MN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 1530 1280 1510 {lab=n5}
C {devices/lab_pin.sym} 1280 1510 3 1 {name=l33_d sig_type=std_logic lab=n5}
N 1240 1560 1220 1560 {lab=n4}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l33_g sig_type=std_logic lab=n4}
N 1280 1590 1280 1610 {lab=sn5}
C {devices/lab_pin.sym} 1280 1610 1 1 {name=l33_s sig_type=std_logic lab=sn5}
N 1280 1560 1300 1560 {lab=VSS}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l33_b sig_type=std_logic lab=VSS}
T {stage 5} 1320 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1560 0 0 {name=MN5S
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 1530 1700 1510 {lab=sn5}
C {devices/lab_pin.sym} 1700 1510 3 1 {name=l34_d sig_type=std_logic lab=sn5}
N 1660 1560 1640 1560 {lab=ibias}
C {devices/lab_pin.sym} 1640 1560 0 0 {name=l34_g sig_type=std_logic lab=ibias}
N 1700 1590 1700 1610 {lab=VSS}
C {devices/lab_pin.sym} 1700 1610 1 1 {name=l34_s sig_type=std_logic lab=VSS}
N 1700 1560 1720 1560 {lab=VSS}
C {devices/lab_pin.sym} 1720 1560 0 1 {name=l34_b sig_type=std_logic lab=VSS}
T {3.2/3.2: starving device, 10 um2, I_S} 1740 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MP5B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 1850 20 1870 {lab=sp5}
C {devices/lab_pin.sym} 20 1870 1 1 {name=l35_d sig_type=std_logic lab=sp5}
N -20 1820 -40 1820 {lab=run_l}
C {devices/lab_pin.sym} -40 1820 0 0 {name=l35_g sig_type=std_logic lab=run_l}
N 20 1790 20 1770 {lab=VDDL}
C {devices/lab_pin.sym} 20 1770 3 1 {name=l35_s sig_type=std_logic lab=VDDL}
N 20 1820 40 1820 {lab=VDDL}
C {devices/lab_pin.sym} 40 1820 0 1 {name=l35_b sig_type=std_logic lab=VDDL}
T {bypass while held, no node floats at I_S = 0} 60 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1820 0 0 {name=MN5B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 1790 440 1770 {lab=sn5}
C {devices/lab_pin.sym} 440 1770 3 1 {name=l36_d sig_type=std_logic lab=sn5}
N 400 1820 380 1820 {lab=run_b}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l36_g sig_type=std_logic lab=run_b}
N 440 1850 440 1870 {lab=VSS}
C {devices/lab_pin.sym} 440 1870 1 1 {name=l36_s sig_type=std_logic lab=VSS}
N 440 1820 460 1820 {lab=VSS}
C {devices/lab_pin.sym} 460 1820 0 1 {name=l36_b sig_type=std_logic lab=VSS}
T {bypass while held} 480 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1820 0 0 {name=MQPS
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 1850 860 1870 {lab=qsp}
C {devices/lab_pin.sym} 860 1870 1 1 {name=l37_d sig_type=std_logic lab=qsp}
N 820 1820 800 1820 {lab=pbias}
C {devices/lab_pin.sym} 800 1820 0 0 {name=l37_g sig_type=std_logic lab=pbias}
N 860 1790 860 1770 {lab=VDDL}
C {devices/lab_pin.sym} 860 1770 3 1 {name=l37_s sig_type=std_logic lab=VDDL}
N 860 1820 880 1820 {lab=VDDL}
C {devices/lab_pin.sym} 880 1820 0 1 {name=l37_b sig_type=std_logic lab=VDDL}
T {squarer starving device, I_S} 900 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1820 0 0 {name=MQPB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 1850 1280 1870 {lab=qsp}
C {devices/lab_pin.sym} 1280 1870 1 1 {name=l38_d sig_type=std_logic lab=qsp}
N 1240 1820 1220 1820 {lab=run_l}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l38_g sig_type=std_logic lab=run_l}
N 1280 1790 1280 1770 {lab=VDDL}
C {devices/lab_pin.sym} 1280 1770 3 1 {name=l38_s sig_type=std_logic lab=VDDL}
N 1280 1820 1300 1820 {lab=VDDL}
C {devices/lab_pin.sym} 1300 1820 0 1 {name=l38_b sig_type=std_logic lab=VDDL}
T {bypass while held} 1320 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1820 0 0 {name=MQP1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 1850 1700 1870 {lab=qp}
C {devices/lab_pin.sym} 1700 1870 1 1 {name=l39_d sig_type=std_logic lab=qp}
N 1660 1820 1640 1820 {lab=n1}
C {devices/lab_pin.sym} 1640 1820 0 0 {name=l39_g sig_type=std_logic lab=n1}
N 1700 1790 1700 1770 {lab=qsp}
C {devices/lab_pin.sym} 1700 1770 3 1 {name=l39_s sig_type=std_logic lab=qsp}
N 1700 1820 1720 1820 {lab=VDDL}
C {devices/lab_pin.sym} 1720 1820 0 1 {name=l39_b sig_type=std_logic lab=VDDL}
T {Schmitt input, small load on n1} 1740 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MQP2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 2110 20 2130 {lab=qx}
C {devices/lab_pin.sym} 20 2130 1 1 {name=l40_d sig_type=std_logic lab=qx}
N -20 2080 -40 2080 {lab=n1}
C {devices/lab_pin.sym} -40 2080 0 0 {name=l40_g sig_type=std_logic lab=n1}
N 20 2050 20 2030 {lab=qp}
C {devices/lab_pin.sym} 20 2030 3 1 {name=l40_s sig_type=std_logic lab=qp}
N 20 2080 40 2080 {lab=VDDL}
C {devices/lab_pin.sym} 40 2080 0 1 {name=l40_b sig_type=std_logic lab=VDDL}
T {Schmitt input} 60 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2080 0 0 {name=MQP3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 2110 440 2130 {lab=VSS}
C {devices/lab_pin.sym} 440 2130 1 1 {name=l41_d sig_type=std_logic lab=VSS}
N 400 2080 380 2080 {lab=qx}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l41_g sig_type=std_logic lab=qx}
N 440 2050 440 2030 {lab=qp}
C {devices/lab_pin.sym} 440 2030 3 1 {name=l41_s sig_type=std_logic lab=qp}
N 440 2080 460 2080 {lab=VDDL}
C {devices/lab_pin.sym} 460 2080 0 1 {name=l41_b sig_type=std_logic lab=VDDL}
T {Schmitt feedback, falling threshold} 480 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=MQN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 2050 860 2030 {lab=qx}
C {devices/lab_pin.sym} 860 2030 3 1 {name=l42_d sig_type=std_logic lab=qx}
N 820 2080 800 2080 {lab=n1}
C {devices/lab_pin.sym} 800 2080 0 0 {name=l42_g sig_type=std_logic lab=n1}
N 860 2110 860 2130 {lab=qn}
C {devices/lab_pin.sym} 860 2130 1 1 {name=l42_s sig_type=std_logic lab=qn}
N 860 2080 880 2080 {lab=VSS}
C {devices/lab_pin.sym} 880 2080 0 1 {name=l42_b sig_type=std_logic lab=VSS}
T {Schmitt input} 900 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2080 0 0 {name=MQN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 2050 1280 2030 {lab=qn}
C {devices/lab_pin.sym} 1280 2030 3 1 {name=l43_d sig_type=std_logic lab=qn}
N 1240 2080 1220 2080 {lab=n1}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l43_g sig_type=std_logic lab=n1}
N 1280 2110 1280 2130 {lab=qsn}
C {devices/lab_pin.sym} 1280 2130 1 1 {name=l43_s sig_type=std_logic lab=qsn}
N 1280 2080 1300 2080 {lab=VSS}
C {devices/lab_pin.sym} 1300 2080 0 1 {name=l43_b sig_type=std_logic lab=VSS}
T {Schmitt input, small load on n1} 1320 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2080 0 0 {name=MQN3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 2050 1700 2030 {lab=VDDL}
C {devices/lab_pin.sym} 1700 2030 3 1 {name=l44_d sig_type=std_logic lab=VDDL}
N 1660 2080 1640 2080 {lab=qx}
C {devices/lab_pin.sym} 1640 2080 0 0 {name=l44_g sig_type=std_logic lab=qx}
N 1700 2110 1700 2130 {lab=qn}
C {devices/lab_pin.sym} 1700 2130 1 1 {name=l44_s sig_type=std_logic lab=qn}
N 1700 2080 1720 2080 {lab=VSS}
C {devices/lab_pin.sym} 1720 2080 0 1 {name=l44_b sig_type=std_logic lab=VSS}
T {Schmitt feedback, rising threshold} 1740 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=MQNS
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 2310 20 2290 {lab=qsn}
C {devices/lab_pin.sym} 20 2290 3 1 {name=l45_d sig_type=std_logic lab=qsn}
N -20 2340 -40 2340 {lab=ibias}
C {devices/lab_pin.sym} -40 2340 0 0 {name=l45_g sig_type=std_logic lab=ibias}
N 20 2370 20 2390 {lab=VSS}
C {devices/lab_pin.sym} 20 2390 1 1 {name=l45_s sig_type=std_logic lab=VSS}
N 20 2340 40 2340 {lab=VSS}
C {devices/lab_pin.sym} 40 2340 0 1 {name=l45_b sig_type=std_logic lab=VSS}
T {squarer starving device, I_S} 60 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2340 0 0 {name=MQNB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 2310 440 2290 {lab=qsn}
C {devices/lab_pin.sym} 440 2290 3 1 {name=l46_d sig_type=std_logic lab=qsn}
N 400 2340 380 2340 {lab=run_b}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l46_g sig_type=std_logic lab=run_b}
N 440 2370 440 2390 {lab=VSS}
C {devices/lab_pin.sym} 440 2390 1 1 {name=l46_s sig_type=std_logic lab=VSS}
N 440 2340 460 2340 {lab=VSS}
C {devices/lab_pin.sym} 460 2340 0 1 {name=l46_b sig_type=std_logic lab=VSS}
T {bypass while held} 480 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2340 0 0 {name=MIN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 2310 860 2290 {lab=qy}
C {devices/lab_pin.sym} 860 2290 3 1 {name=l47_d sig_type=std_logic lab=qy}
N 820 2340 800 2340 {lab=qx}
C {devices/lab_pin.sym} 800 2340 0 0 {name=l47_g sig_type=std_logic lab=qx}
N 860 2370 860 2390 {lab=VSS}
C {devices/lab_pin.sym} 860 2390 1 1 {name=l47_s sig_type=std_logic lab=VSS}
N 860 2340 880 2340 {lab=VSS}
C {devices/lab_pin.sym} 880 2340 0 1 {name=l47_b sig_type=std_logic lab=VSS}
T {minimum size: short crowbar on the starved edge} 900 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2340 0 0 {name=MIP1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 2370 1280 2390 {lab=qy}
C {devices/lab_pin.sym} 1280 2390 1 1 {name=l48_d sig_type=std_logic lab=qy}
N 1240 2340 1220 2340 {lab=qx}
C {devices/lab_pin.sym} 1220 2340 0 0 {name=l48_g sig_type=std_logic lab=qx}
N 1280 2310 1280 2290 {lab=VDDL}
C {devices/lab_pin.sym} 1280 2290 3 1 {name=l48_s sig_type=std_logic lab=VDDL}
N 1280 2340 1300 2340 {lab=VDDL}
C {devices/lab_pin.sym} 1300 2340 0 1 {name=l48_b sig_type=std_logic lab=VDDL}
T {minimum size} 1320 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2340 0 0 {name=MIN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 2310 1700 2290 {lab=clk_l}
C {devices/lab_pin.sym} 1700 2290 3 1 {name=l49_d sig_type=std_logic lab=clk_l}
N 1660 2340 1640 2340 {lab=qy}
C {devices/lab_pin.sym} 1640 2340 0 0 {name=l49_g sig_type=std_logic lab=qy}
N 1700 2370 1700 2390 {lab=VSS}
C {devices/lab_pin.sym} 1700 2390 1 1 {name=l49_s sig_type=std_logic lab=VSS}
N 1700 2340 1720 2340 {lab=VSS}
C {devices/lab_pin.sym} 1720 2340 0 1 {name=l49_b sig_type=std_logic lab=VSS}
T {drives the sequencer clock, fast edge} 1740 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MIP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 2630 20 2650 {lab=clk_l}
C {devices/lab_pin.sym} 20 2650 1 1 {name=l50_d sig_type=std_logic lab=clk_l}
N -20 2600 -40 2600 {lab=qy}
C {devices/lab_pin.sym} -40 2600 0 0 {name=l50_g sig_type=std_logic lab=qy}
N 20 2570 20 2550 {lab=VDDL}
C {devices/lab_pin.sym} 20 2550 3 1 {name=l50_s sig_type=std_logic lab=VDDL}
N 20 2600 40 2600 {lab=VDDL}
C {devices/lab_pin.sym} 40 2600 0 1 {name=l50_b sig_type=std_logic lab=VDDL}
T {drives the sequencer clock} 60 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2960 0 0 {name=C1
model=cap_cmim
w=3.2u
l=3.2u
m=1
spiceprefix=X
}
N 0 2930 0 2910 {lab=n1}
C {devices/lab_pin.sym} 0 2910 3 1 {name=c0_a sig_type=std_logic lab=n1}
N 0 2990 0 3010 {lab=VSS}
C {devices/lab_pin.sym} 0 3010 1 1 {name=c0_b sig_type=std_logic lab=VSS}
T {3.2x3.2: stage load, sets f near 83 kHz} 40 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2960 0 0 {name=C2
model=cap_cmim
w=3.2u
l=3.2u
m=1
spiceprefix=X
}
N 420 2930 420 2910 {lab=n2}
C {devices/lab_pin.sym} 420 2910 3 1 {name=c1_a sig_type=std_logic lab=n2}
N 420 2990 420 3010 {lab=VSS}
C {devices/lab_pin.sym} 420 3010 1 1 {name=c1_b sig_type=std_logic lab=VSS}
T {3.2x3.2: stage load, sets f near 83 kHz} 460 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2960 0 0 {name=C3
model=cap_cmim
w=3.2u
l=3.2u
m=1
spiceprefix=X
}
N 840 2930 840 2910 {lab=n3}
C {devices/lab_pin.sym} 840 2910 3 1 {name=c2_a sig_type=std_logic lab=n3}
N 840 2990 840 3010 {lab=VSS}
C {devices/lab_pin.sym} 840 3010 1 1 {name=c2_b sig_type=std_logic lab=VSS}
T {3.2x3.2: stage load, sets f near 83 kHz} 880 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2960 0 0 {name=C4
model=cap_cmim
w=3.2u
l=3.2u
m=1
spiceprefix=X
}
N 1260 2930 1260 2910 {lab=n4}
C {devices/lab_pin.sym} 1260 2910 3 1 {name=c3_a sig_type=std_logic lab=n4}
N 1260 2990 1260 3010 {lab=VSS}
C {devices/lab_pin.sym} 1260 3010 1 1 {name=c3_b sig_type=std_logic lab=VSS}
T {3.2x3.2: stage load, sets f near 83 kHz} 1300 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2960 0 0 {name=C5
model=cap_cmim
w=3.2u
l=3.2u
m=1
spiceprefix=X
}
N 1680 2930 1680 2910 {lab=n5}
C {devices/lab_pin.sym} 1680 2910 3 1 {name=c4_a sig_type=std_logic lab=n5}
N 1680 2990 1680 3010 {lab=VSS}
C {devices/lab_pin.sym} 1680 3010 1 1 {name=c4_b sig_type=std_logic lab=VSS}
T {3.2x3.2: stage load, sets f near 83 kHz} 1720 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3160 0 0 {name=CP1 model=cparasitic C=2f  spiceprefix=X}
N 0 3130 0 3110 {lab=n1}
C {devices/lab_pin.sym} 0 3110 3 1 {name=c5_a sig_type=std_logic lab=n1}
N 0 3190 0 3210 {lab=VSS}
C {devices/lab_pin.sym} 0 3210 1 1 {name=c5_b sig_type=std_logic lab=VSS}
T {ring wire} 40 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3160 0 0 {name=CP2 model=cparasitic C=2f  spiceprefix=X}
N 420 3130 420 3110 {lab=n2}
C {devices/lab_pin.sym} 420 3110 3 1 {name=c6_a sig_type=std_logic lab=n2}
N 420 3190 420 3210 {lab=VSS}
C {devices/lab_pin.sym} 420 3210 1 1 {name=c6_b sig_type=std_logic lab=VSS}
T {ring wire} 460 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3160 0 0 {name=CP3 model=cparasitic C=2f  spiceprefix=X}
N 840 3130 840 3110 {lab=n3}
C {devices/lab_pin.sym} 840 3110 3 1 {name=c7_a sig_type=std_logic lab=n3}
N 840 3190 840 3210 {lab=VSS}
C {devices/lab_pin.sym} 840 3210 1 1 {name=c7_b sig_type=std_logic lab=VSS}
T {ring wire} 880 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3160 0 0 {name=CP4 model=cparasitic C=2f  spiceprefix=X}
N 1260 3130 1260 3110 {lab=n4}
C {devices/lab_pin.sym} 1260 3110 3 1 {name=c8_a sig_type=std_logic lab=n4}
N 1260 3190 1260 3210 {lab=VSS}
C {devices/lab_pin.sym} 1260 3210 1 1 {name=c8_b sig_type=std_logic lab=VSS}
T {ring wire} 1300 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3160 0 0 {name=CP5 model=cparasitic C=2f  spiceprefix=X}
N 1680 3130 1680 3110 {lab=n5}
C {devices/lab_pin.sym} 1680 3110 3 1 {name=c9_a sig_type=std_logic lab=n5}
N 1680 3190 1680 3210 {lab=VSS}
C {devices/lab_pin.sym} 1680 3210 1 1 {name=c9_b sig_type=std_logic lab=VSS}
T {ring wire} 1720 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3360 0 0 {name=CPB model=cparasitic C=5f  spiceprefix=X}
N 0 3330 0 3310 {lab=ibias}
C {devices/lab_pin.sym} 0 3310 3 1 {name=c10_a sig_type=std_logic lab=ibias}
N 0 3390 0 3410 {lab=VSS}
C {devices/lab_pin.sym} 0 3410 1 1 {name=c10_b sig_type=std_logic lab=VSS}
T {bias line} 40 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3360 0 0 {name=CPP model=cparasitic C=5f  spiceprefix=X}
N 420 3330 420 3310 {lab=pbias}
C {devices/lab_pin.sym} 420 3310 3 1 {name=c11_a sig_type=std_logic lab=pbias}
N 420 3390 420 3410 {lab=VSS}
C {devices/lab_pin.sym} 420 3410 1 1 {name=c11_b sig_type=std_logic lab=VSS}
T {bias line} 460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3360 0 0 {name=CPC model=cparasitic C=3f  spiceprefix=X}
N 840 3330 840 3310 {lab=clk_l}
C {devices/lab_pin.sym} 840 3310 3 1 {name=c12_a sig_type=std_logic lab=clk_l}
N 840 3390 840 3410 {lab=VSS}
C {devices/lab_pin.sym} 840 3410 1 1 {name=c12_b sig_type=std_logic lab=VSS}
T {clock wire} 880 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3360 0 0 {name=CPX model=cparasitic C=2f  spiceprefix=X}
N 1260 3330 1260 3310 {lab=qx}
C {devices/lab_pin.sym} 1260 3310 3 1 {name=c13_a sig_type=std_logic lab=qx}
N 1260 3390 1260 3410 {lab=VSS}
C {devices/lab_pin.sym} 1260 3410 1 1 {name=c13_b sig_type=std_logic lab=VSS}
T {squarer wire} 1300 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3360 0 0 {name=CPQP model=cparasitic C=1f  spiceprefix=X}
N 1680 3330 1680 3310 {lab=qp}
C {devices/lab_pin.sym} 1680 3310 3 1 {name=c14_a sig_type=std_logic lab=qp}
N 1680 3390 1680 3410 {lab=VSS}
C {devices/lab_pin.sym} 1680 3410 1 1 {name=c14_b sig_type=std_logic lab=VSS}
T {squarer wire} 1720 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3560 0 0 {name=CPQN model=cparasitic C=1f  spiceprefix=X}
N 0 3530 0 3510 {lab=qn}
C {devices/lab_pin.sym} 0 3510 3 1 {name=c15_a sig_type=std_logic lab=qn}
N 0 3590 0 3610 {lab=VSS}
C {devices/lab_pin.sym} 0 3610 1 1 {name=c15_b sig_type=std_logic lab=VSS}
T {squarer wire} 40 3550 0 0 0.2 0.2 {}
