v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ptat_core.sch       PTAT loop with triode MOS resistor and clamps
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=en_h}
C {devices/ipin.sym} -400 20 0 0 {name=p4 lab=pd_h}
C {devices/ipin.sym} -400 60 0 0 {name=p5 lab=vg}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=pg}
C {devices/opin.sym} -400 140 0 0 {name=p7 lab=nb}
C {devices/opin.sym} -400 180 0 0 {name=p8 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP2A
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=pg}
C {devices/lab_pin.sym} 20 50 1 1 {name=l0_d sig_type=std_logic lab=pg}
N -20 0 -40 0 {lab=pg}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_g sig_type=std_logic lab=pg}
N 20 -30 20 -50 {lab=VDDH}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l0_s sig_type=std_logic lab=VDDH}
N 20 0 40 0 {lab=VDDH}
C {devices/lab_pin.sym} 40 0 0 1 {name=l0_b sig_type=std_logic lab=VDDH}
T {4/20: mirror unit I_P, long L for line} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP2B
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 30 440 50 {lab=pg}
C {devices/lab_pin.sym} 440 50 1 1 {name=l1_d sig_type=std_logic lab=pg}
N 400 0 380 0 {lab=pg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1_g sig_type=std_logic lab=pg}
N 440 -30 440 -50 {lab=VDDH}
C {devices/lab_pin.sym} 440 -50 3 1 {name=l1_s sig_type=std_logic lab=VDDH}
N 440 0 460 0 {lab=VDDH}
C {devices/lab_pin.sym} 460 0 0 1 {name=l1_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP1
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 30 860 50 {lab=nb}
C {devices/lab_pin.sym} 860 50 1 1 {name=l2_d sig_type=std_logic lab=nb}
N 820 0 800 0 {lab=pg}
C {devices/lab_pin.sym} 800 0 0 0 {name=l2_g sig_type=std_logic lab=pg}
N 860 -30 860 -50 {lab=VDDH}
C {devices/lab_pin.sym} 860 -50 3 1 {name=l2_s sig_type=std_logic lab=VDDH}
N 860 0 880 0 {lab=VDDH}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP3
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 30 1280 50 {lab=c}
C {devices/lab_pin.sym} 1280 50 1 1 {name=l3_d sig_type=std_logic lab=c}
N 1240 0 1220 0 {lab=pg}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3_g sig_type=std_logic lab=pg}
N 1280 -30 1280 -50 {lab=VDDH}
C {devices/lab_pin.sym} 1280 -50 3 1 {name=l3_s sig_type=std_logic lab=VDDH}
N 1280 0 1300 0 {lab=VDDH}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l3_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPB
l=20u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 30 1700 50 {lab=ibias}
C {devices/lab_pin.sym} 1700 50 1 1 {name=l4_d sig_type=std_logic lab=ibias}
N 1660 0 1640 0 {lab=pg}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l4_g sig_type=std_logic lab=pg}
N 1700 -30 1700 -50 {lab=VDDH}
C {devices/lab_pin.sym} 1700 -50 3 1 {name=l4_s sig_type=std_logic lab=VDDH}
N 1700 0 1720 0 {lab=VDDH}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l4_b sig_type=std_logic lab=VDDH}
T {3/20: I_S = 0.75 I_P into the vco diode} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1
l=25u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 230 20 210 {lab=nb}
C {devices/lab_pin.sym} 20 210 3 1 {name=l5_d sig_type=std_logic lab=nb}
N -20 260 -40 260 {lab=nb}
C {devices/lab_pin.sym} -40 260 0 0 {name=l5_g sig_type=std_logic lab=nb}
N 20 290 20 310 {lab=VSS}
C {devices/lab_pin.sym} 20 310 1 1 {name=l5_s sig_type=std_logic lab=VSS}
N 20 260 40 260 {lab=VSS}
C {devices/lab_pin.sym} 40 260 0 1 {name=l5_b sig_type=std_logic lab=VSS}
T {4/25: loop device 100 um2 (R10)} 60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M2
l=5u
w=19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 230 440 210 {lab=pg}
C {devices/lab_pin.sym} 440 210 3 1 {name=l6_d sig_type=std_logic lab=pg}
N 400 260 380 260 {lab=nb}
C {devices/lab_pin.sym} 380 260 0 0 {name=l6_g sig_type=std_logic lab=nb}
N 440 290 440 310 {lab=x}
C {devices/lab_pin.sym} 440 310 1 1 {name=l6_s sig_type=std_logic lab=x}
N 440 260 460 260 {lab=VSS}
C {devices/lab_pin.sym} 460 260 0 1 {name=l6_b sig_type=std_logic lab=VSS}
T {19/5: 24x density step, VDS(MR) = VT ln 24} 480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=M3
l=25u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 230 860 210 {lab=c}
C {devices/lab_pin.sym} 860 210 3 1 {name=l7_d sig_type=std_logic lab=c}
N 820 260 800 260 {lab=c}
C {devices/lab_pin.sym} 800 260 0 0 {name=l7_g sig_type=std_logic lab=c}
N 860 290 860 310 {lab=VSS}
C {devices/lab_pin.sym} 860 310 1 1 {name=l7_s sig_type=std_logic lab=VSS}
N 860 260 880 260 {lab=VSS}
C {devices/lab_pin.sym} 880 260 0 1 {name=l7_b sig_type=std_logic lab=VSS}
T {second pair, same sizes (R10)} 900 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M4
l=5u
w=19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 230 1280 210 {lab=pg}
C {devices/lab_pin.sym} 1280 210 3 1 {name=l8_d sig_type=std_logic lab=pg}
N 1240 260 1220 260 {lab=c}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l8_g sig_type=std_logic lab=c}
N 1280 290 1280 310 {lab=x}
C {devices/lab_pin.sym} 1280 310 1 1 {name=l8_s sig_type=std_logic lab=x}
N 1280 260 1300 260 {lab=VSS}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l8_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MR
l=60u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 230 1700 210 {lab=x}
C {devices/lab_pin.sym} 1700 210 3 1 {name=l9_d sig_type=std_logic lab=x}
N 1660 260 1640 260 {lab=vg}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l9_g sig_type=std_logic lab=vg}
N 1700 290 1700 310 {lab=VSS}
C {devices/lab_pin.sym} 1700 310 1 1 {name=l9_s sig_type=std_logic lab=VSS}
N 1700 260 1720 260 {lab=VSS}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l9_b sig_type=std_logic lab=VSS}
T {0.5/60: triode MOS resistor, overdrive > 0.3 V} 1740 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPC
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 550 20 570 {lab=pg}
C {devices/lab_pin.sym} 20 570 1 1 {name=l10_d sig_type=std_logic lab=pg}
N -20 520 -40 520 {lab=en_h}
C {devices/lab_pin.sym} -40 520 0 0 {name=l10_g sig_type=std_logic lab=en_h}
N 20 490 20 470 {lab=VDDH}
C {devices/lab_pin.sym} 20 470 3 1 {name=l10_s sig_type=std_logic lab=VDDH}
N 20 520 40 520 {lab=VDDH}
C {devices/lab_pin.sym} 40 520 0 1 {name=l10_b sig_type=std_logic lab=VDDH}
T {power-down clamps} 60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MNC1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 490 440 470 {lab=nb}
C {devices/lab_pin.sym} 440 470 3 1 {name=l11_d sig_type=std_logic lab=nb}
N 400 520 380 520 {lab=pd_h}
C {devices/lab_pin.sym} 380 520 0 0 {name=l11_g sig_type=std_logic lab=pd_h}
N 440 550 440 570 {lab=VSS}
C {devices/lab_pin.sym} 440 570 1 1 {name=l11_s sig_type=std_logic lab=VSS}
N 440 520 460 520 {lab=VSS}
C {devices/lab_pin.sym} 460 520 0 1 {name=l11_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MNC2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 490 860 470 {lab=c}
C {devices/lab_pin.sym} 860 470 3 1 {name=l12_d sig_type=std_logic lab=c}
N 820 520 800 520 {lab=pd_h}
C {devices/lab_pin.sym} 800 520 0 0 {name=l12_g sig_type=std_logic lab=pd_h}
N 860 550 860 570 {lab=VSS}
C {devices/lab_pin.sym} 860 570 1 1 {name=l12_s sig_type=std_logic lab=VSS}
N 860 520 880 520 {lab=VSS}
C {devices/lab_pin.sym} 880 520 0 1 {name=l12_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MNC3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 490 1280 470 {lab=x}
C {devices/lab_pin.sym} 1280 470 3 1 {name=l13_d sig_type=std_logic lab=x}
N 1240 520 1220 520 {lab=pd_h}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l13_g sig_type=std_logic lab=pd_h}
N 1280 550 1280 570 {lab=VSS}
C {devices/lab_pin.sym} 1280 570 1 1 {name=l13_s sig_type=std_logic lab=VSS}
N 1280 520 1300 520 {lab=VSS}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l13_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 520 0 0 {name=CPG
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
N 1680 490 1680 470 {lab=VDDH}
C {devices/lab_pin.sym} 1680 470 3 1 {name=l14_c0 sig_type=std_logic lab=VDDH}
N 1680 550 1680 570 {lab=pg}
C {devices/lab_pin.sym} 1680 570 1 1 {name=l14_c1 sig_type=std_logic lab=pg}
T {pg follows fast VDDH ramps, so no false sense charge} 1740 565 0 0 0.2 0.2 {}
T {mirror gate line} 60 825 0 0 0.2 0.2 {}
