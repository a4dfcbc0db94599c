v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=run_h}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=VDDL}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=VSS}
C {devices/opin.sym} -400 20 0 0 {name=p4 lab=run_l}
T {------------------------------------------------------------
ls_down.sch   Run signal from VDDH down to VDDL
------------------------------------------------------------} -400 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=run_b}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l0_d sig_type=std_logic lab=run_b}
N -20 0 -40 0 {lab=run_h}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_g sig_type=std_logic lab=run_h}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 1 1 {name=l0_s sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l0_b sig_type=std_logic lab=VSS}
T {0.5/0.6: gate sees VDDH (m1)} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 30 440 50 {lab=run_b}
C {devices/lab_pin.sym} 440 50 1 1 {name=l1_d sig_type=std_logic lab=run_b}
N 400 0 380 0 {lab=run_h}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1_g sig_type=std_logic lab=run_h}
N 440 -30 440 -50 {lab=VDDL}
C {devices/lab_pin.sym} 440 -50 3 1 {name=l1_s sig_type=std_logic lab=VDDL}
N 440 0 460 0 {lab=VDDL}
C {devices/lab_pin.sym} 460 0 0 1 {name=l1_b sig_type=std_logic lab=VDDL}
T {0.5/0.5: gate sees VDDH (m1), off while run_h is above VDDL} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 -30 860 -50 {lab=run_l}
C {devices/lab_pin.sym} 860 -50 3 1 {name=l2_d sig_type=std_logic lab=run_l}
N 820 0 800 0 {lab=run_b}
C {devices/lab_pin.sym} 800 0 0 0 {name=l2_g sig_type=std_logic lab=run_b}
N 860 30 860 50 {lab=VSS}
C {devices/lab_pin.sym} 860 50 1 1 {name=l2_s sig_type=std_logic lab=VSS}
N 860 0 880 0 {lab=VSS}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2_b sig_type=std_logic lab=VSS}
T {output inverter} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 30 1280 50 {lab=run_l}
C {devices/lab_pin.sym} 1280 50 1 1 {name=l3_d sig_type=std_logic lab=run_l}
N 1240 0 1220 0 {lab=run_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3_g sig_type=std_logic lab=run_b}
N 1280 -30 1280 -50 {lab=VDDL}
C {devices/lab_pin.sym} 1280 -50 3 1 {name=l3_s sig_type=std_logic lab=VDDL}
N 1280 0 1300 0 {lab=VDDL}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l3_b sig_type=std_logic lab=VDDL}
T {output inverter} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 360 0 0 {name=CP1 model=cparasitic C=2f  spiceprefix=X}
N 0 330 0 310 {lab=run_b}
C {devices/lab_pin.sym} 0 310 3 1 {name=c0_a sig_type=std_logic lab=run_b}
N 0 390 0 410 {lab=VSS}
C {devices/lab_pin.sym} 0 410 1 1 {name=c0_b sig_type=std_logic lab=VSS}
T {local wire} 40 350 0 0 0.2 0.2 {}
