v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_squarer.sch     Starved Schmitt squarer and clock drivers
------------------------------------------------------------} -20 -660 0 0 0.4 0.4 {}
T {Written by scripts/draw_leaves.py} -20 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 20 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 0 320 0 0 {name=p2 lab=ibias}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} 0 -360 0 0 {name=p4 lab=run_l}
C {devices/ipin.sym} 0 380 0 0 {name=p5 lab=run_b}
C {devices/iopin.sym} 0 -400 0 1 {name=p6 lab=VDDL}
C {devices/iopin.sym} 0 440 0 1 {name=p7 lab=VSS}
C {devices/opin.sym} 1520 20 0 0 {name=p8 lab=clk_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MQPS
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MQP1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MQP2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MQN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MQN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MQNS
l=3.2u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {3.2/3.2: starving
device, sets only
the squarer delay} 160 -270 0 0 0.2 0.2 {}
T {3.2/3.2: starving
device, sets only
the squarer delay} 160 350 0 0 0.2 0.2 {}
T {0.3/0.45: Schmitt input,
small load on in} 160 -10 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 420 -230 3 0 {name=l1 sig_type=std_logic lab=qsp}
C {devices/lab_wire.sym} 420 250 3 0 {name=l2 sig_type=std_logic lab=qsn}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -90 0 0 {name=MQP3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.3/0.45: feedback,
falling threshold} 840 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 110 0 0 {name=MQN3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3/0.45: feedback,
rising threshold} 840 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 60 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {devices/lab_wire.sym} 500 -120 0 0 {name=l5 sig_type=std_logic lab=qp}
C {devices/lab_wire.sym} 500 140 0 0 {name=l6 sig_type=std_logic lab=qn}
C {devices/lab_wire.sym} 880 20 0 0 {name=l7 sig_type=std_logic lab=qx}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -300 0 0 {name=MQPB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 320 0 0 {name=MQNB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3/0.45: bypass while held} 660 -250 0 0 0.2 0.2 {}
T {0.3/0.45: bypass while held} 660 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -360 0 1 {name=l8 sig_type=std_logic lab=run_l}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l9 sig_type=std_logic lab=run_l}
C {devices/lab_pin.sym} 60 380 0 1 {name=l10 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 580 320 0 0 {name=l11 sig_type=std_logic lab=run_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=MIP1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 100 0 0 {name=MIN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3/0.45: minimum size,
short crowbar on
the starved edge} 1080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -60 0 0 {name=MIP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 100 0 0 {name=MIN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/0.45, 0.5/0.45:
drive the sequencer
clock, fast edge} 1320 170 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1140 20 0 0 {name=l12 sig_type=std_logic lab=qy}
C {sg13g2_pr/cap_cpara.sym} 920 260 0 0 {name=CPX
model=cparasitic C=2f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 700 -80 0 0 {name=CPQP
model=cparasitic C=1f
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -40 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CPQN
model=cparasitic C=1f
spiceprefix=X
}
C {devices/lab_pin.sym} 670 240 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 260 0 0 {name=CPC
model=cparasitic C=3f
spiceprefix=X
}
T {clock wire} 1410 300 0 0 0.2 0.2 {}
N 0 -300 380 -300 {}
N 0 320 380 320 {}
N 0 20 340 20 {}
N 340 -180 380 -180 {}
N 340 -180 340 -60 {}
N 340 -60 340 20 {}
N 340 20 340 80 {}
N 340 80 340 200 {}
N 340 200 380 200 {}
N 340 -60 380 -60 {}
N 340 80 380 80 {}
N 420 -360 420 -330 {}
N 420 -400 420 -360 {}
N 420 -60 428 -60 {}
N 428 -180 428 -60 {}
N 428 -300 428 -180 {}
N 428 -360 428 -300 {}
N 420 -360 428 -360 {}
N 420 -180 428 -180 {}
N 420 -300 428 -300 {}
N 820 60 820 80 {}
N 820 60 860 60 {}
N 820 -90 828 -90 {}
N 828 -400 828 -90 {}
N 640 -360 640 -330 {}
N 640 -400 640 -360 {}
N 640 -300 648 -300 {}
N 648 -360 648 -300 {}
N 640 -360 648 -360 {}
N 1060 -120 1060 -90 {}
N 1060 -400 1060 -120 {}
N 1060 -60 1068 -60 {}
N 1068 -120 1068 -60 {}
N 1060 -120 1068 -120 {}
N 1300 -120 1300 -90 {}
N 1300 -400 1300 -120 {}
N 1300 -60 1308 -60 {}
N 1308 -120 1308 -60 {}
N 1300 -120 1308 -120 {}
N 0 -400 420 -400 {}
N 420 -400 640 -400 {}
N 640 -400 828 -400 {}
N 828 -400 1060 -400 {}
N 1060 -400 1300 -400 {}
N 420 -270 420 -240 {}
N 420 -240 420 -210 {}
N 420 -240 640 -240 {}
N 640 -270 640 -240 {}
N 420 -150 420 -120 {}
N 420 -120 420 -90 {}
N 420 -120 700 -120 {}
N 700 -120 820 -120 {}
N 700 -120 700 -110 {}
N 420 -30 420 20 {}
N 420 20 420 50 {}
N 420 20 760 20 {}
N 760 20 920 20 {}
N 920 20 1000 20 {}
N 760 -90 780 -90 {}
N 760 -90 760 20 {}
N 760 20 760 110 {}
N 760 110 780 110 {}
N 1000 -60 1020 -60 {}
N 1000 -60 1000 20 {}
N 1000 20 1000 100 {}
N 1000 100 1020 100 {}
N 920 20 920 230 {}
N 420 110 420 140 {}
N 420 140 420 170 {}
N 420 140 700 140 {}
N 700 140 820 140 {}
N 700 140 700 170 {}
N 420 230 420 260 {}
N 420 260 420 290 {}
N 420 260 640 260 {}
N 640 260 640 290 {}
N 420 350 420 400 {}
N 420 400 420 440 {}
N 420 80 428 80 {}
N 428 80 428 200 {}
N 428 200 428 320 {}
N 428 320 428 400 {}
N 420 400 428 400 {}
N 420 200 428 200 {}
N 420 320 428 320 {}
N 820 -60 820 -40 {}
N 820 -40 860 -40 {}
N 820 110 828 110 {}
N 828 110 828 440 {}
N 640 350 640 400 {}
N 640 400 640 440 {}
N 640 320 648 320 {}
N 648 320 648 400 {}
N 640 400 648 400 {}
N 1060 130 1060 160 {}
N 1060 160 1060 440 {}
N 1060 100 1068 100 {}
N 1068 100 1068 160 {}
N 1060 160 1068 160 {}
N 1300 130 1300 160 {}
N 1300 160 1300 440 {}
N 1300 100 1308 100 {}
N 1308 100 1308 160 {}
N 1300 160 1308 160 {}
N 920 290 920 440 {}
N 700 -50 700 -40 {}
N 670 -40 700 -40 {}
N 700 230 700 240 {}
N 670 240 700 240 {}
N 1400 290 1400 440 {}
N 0 440 420 440 {}
N 420 440 640 440 {}
N 640 440 828 440 {}
N 828 440 920 440 {}
N 920 440 1060 440 {}
N 1060 440 1300 440 {}
N 1300 440 1400 440 {}
N 0 -360 60 -360 {}
N 580 -300 600 -300 {}
N 0 380 60 380 {}
N 580 320 600 320 {}
N 1060 -30 1060 20 {}
N 1060 20 1060 70 {}
N 1240 -60 1260 -60 {}
N 1240 -60 1240 20 {}
N 1240 20 1240 100 {}
N 1240 100 1260 100 {}
N 1060 20 1240 20 {}
N 1300 -30 1300 20 {}
N 1300 20 1300 70 {}
N 1300 20 1400 20 {}
N 1400 20 1520 20 {}
N 1400 20 1400 230 {}
