v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_stage.sch       One current-starved ring stage
------------------------------------------------------------} -20 -540 0 0 0.4 0.4 {}
T {Written by scripts/draw_leaves.py} -20 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 20 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1240 20 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 0 320 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 -180 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} 0 -230 0 0 {name=p5 lab=run_l}
C {devices/ipin.sym} 0 380 0 0 {name=p6 lab=run_b}
C {devices/ipin.sym} 0 200 0 0 {name=p7 lab=hold_l}
C {devices/iopin.sym} 0 -280 0 1 {name=p8 lab=VDDL}
C {devices/iopin.sym} 0 440 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MPS
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {3.2/3.2: starving device,
small for a fast pbias} 160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.45: small load on in} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNC
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.45: opens the pull-down
while hold_l is low} 530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MNS
l=8.5u
w=6.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {6.4/8.5: starving device,
54 um2, L sets 0.63 I_S} 440 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l1 sig_type=std_logic lab=run_l}
C {devices/lab_wire.sym} 420 -100 3 0 {name=l2 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 420 160 3 0 {name=l3 sig_type=std_logic lab=nc}
C {devices/lab_wire.sym} 540 260 0 0 {name=l4 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 0 {name=MPB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 320 0 0 {name=MNB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3/0.45: bypass while
held, no node floats
at I_S = 0} 680 -130 0 0 0.2 0.2 {}
T {0.3/0.45: bypass
while held} 680 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l5 sig_type=std_logic lab=run_l}
C {devices/lab_pin.sym} 580 320 0 0 {name=l6 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 60 380 0 1 {name=l7 sig_type=std_logic lab=run_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -60 0 0 {name=MPC
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.45: holds out high
while hold_l is low} 700 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l8 sig_type=std_logic lab=hold_l}
C {sg13g2_pr/cap_cmim.sym} 960 160 0 0 {name=C
model=cap_cmim
w=3.2u
l=3.2u
m=1
spiceprefix=X
}
T {3.2x3.2: stage
load, sets f} 970 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 160 0 0 {name=CP
model=cparasitic C=2f
spiceprefix=X
}
T {ring wire} 1170 210 0 0 0.2 0.2 {}
N 0 -180 380 -180 {}
N 0 20 340 20 {}
N 340 -60 380 -60 {}
N 340 -60 340 20 {}
N 340 20 340 80 {}
N 340 80 380 80 {}
N 0 200 380 200 {}
N 780 -60 820 -60 {}
N 0 -230 60 -230 {}
N 580 -180 620 -180 {}
N 0 320 380 320 {}
N 420 -240 420 -210 {}
N 420 -280 420 -240 {}
N 420 -60 428 -60 {}
N 428 -180 428 -60 {}
N 428 -240 428 -180 {}
N 420 -240 428 -240 {}
N 420 -180 428 -180 {}
N 660 -180 668 -180 {}
N 668 -240 668 -180 {}
N 660 -240 668 -240 {}
N 660 -240 660 -210 {}
N 660 -280 660 -240 {}
N 860 -60 868 -60 {}
N 868 -120 868 -60 {}
N 860 -120 868 -120 {}
N 860 -120 860 -90 {}
N 860 -280 860 -120 {}
N 0 -280 420 -280 {}
N 420 -280 660 -280 {}
N 660 -280 860 -280 {}
N 420 -150 420 -120 {}
N 420 -120 420 -90 {}
N 420 -120 660 -120 {}
N 660 -150 660 -120 {}
N 420 -30 420 20 {}
N 420 20 420 50 {}
N 420 20 860 20 {}
N 860 20 960 20 {}
N 960 20 1160 20 {}
N 1160 20 1240 20 {}
N 860 -30 860 20 {}
N 960 20 960 130 {}
N 1160 20 1160 130 {}
N 420 110 420 140 {}
N 420 140 420 170 {}
N 420 230 420 260 {}
N 420 260 420 290 {}
N 420 260 660 260 {}
N 660 260 660 290 {}
N 420 350 420 400 {}
N 420 400 420 440 {}
N 420 80 428 80 {}
N 428 80 428 200 {}
N 428 200 428 320 {}
N 428 320 428 400 {}
N 420 400 428 400 {}
N 420 200 428 200 {}
N 420 320 428 320 {}
N 660 320 668 320 {}
N 668 320 668 400 {}
N 660 400 668 400 {}
N 660 350 660 400 {}
N 660 400 660 440 {}
N 960 190 960 440 {}
N 1160 190 1160 440 {}
N 0 440 420 440 {}
N 420 440 660 440 {}
N 660 440 960 440 {}
N 960 440 1160 440 {}
N 580 320 620 320 {}
N 0 380 60 380 {}
