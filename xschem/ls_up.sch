v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ls_up.sch           Latching up-shifter, output gated by run_h
------------------------------------------------------------} -20 -560 0 0 0.4 0.4 {}
T {Written by scripts/draw_leaves.py} -20 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 20 0 0 {name=p1 lab=in_l}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=run_h}
C {devices/iopin.sym} 0 -220 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} 0 -300 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 380 0 1 {name=p5 lab=VSS}
C {devices/opin.sym} 1620 20 0 0 {name=p6 lab=out_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MPI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MNI
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {VDDL inverter
for the complement} 240 150 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 280 20 0 0 {name=l1 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 1 {name=MP1
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -60 0 0 {name=MP2
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.3/4: long, NMOS wins by
3.8 at VDDH 3.3 V (R4)} 560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 220 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 220 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/0.45: 0.28 V overdrive at
ss 0 C must beat MP1 (R4)} 540 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 220 0 0 {name=l2 sig_type=std_logic lab=in_l}
C {devices/lab_pin.sym} 640 220 0 0 {name=l3 sig_type=std_logic lab=in_b}
C {devices/lab_wire.sym} 500 140 3 0 {name=l4 sig_type=std_logic lab=lat_a}
C {devices/lab_wire.sym} 700 140 3 0 {name=l5 sig_type=std_logic lab=lat_b}
C {sg13g2_pr/cap_cpara.sym} 380 160 0 0 {name=CP1
model=cparasitic C=2f
spiceprefix=X
}
T {latch
wire} 300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 160 0 0 {name=CP2
model=cparasitic C=2f
spiceprefix=X
}
T {latch
wire} 830 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=MPA1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -60 0 0 {name=MPA2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 140 0 0 {name=MNA1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=MNA2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {NAND with run_h, out_h
low unless run_h (R1)} 1060 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 260 0 0 {name=l6 sig_type=std_logic lab=run_h}
C {devices/lab_wire.sym} 1240 20 0 0 {name=l7 sig_type=std_logic lab=nd}
C {devices/lab_wire.sym} 1020 200 3 0 {name=l8 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -60 0 0 {name=MPO
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1/0.5: drives 115 fF
in a few ns} 1400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MNO
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1500 160 0 0 {name=CP3
model=cparasitic C=3f
spiceprefix=X
}
T {output wire} 1510 230 0 0 0.2 0.2 {}
N 0 20 160 20 {}
N 160 -60 180 -60 {}
N 160 -60 160 20 {}
N 160 20 160 100 {}
N 160 100 180 100 {}
N 440 220 460 220 {}
N 220 -30 220 20 {}
N 220 20 220 70 {}
N 220 20 300 20 {}
N 640 220 660 220 {}
N 220 -120 220 -90 {}
N 220 -220 220 -120 {}
N 220 -60 228 -60 {}
N 228 -120 228 -60 {}
N 220 -120 228 -120 {}
N 0 -220 220 -220 {}
N 220 130 220 160 {}
N 220 160 220 380 {}
N 220 100 228 100 {}
N 228 100 228 160 {}
N 220 160 228 160 {}
N 500 250 500 280 {}
N 500 280 500 380 {}
N 500 220 508 220 {}
N 508 220 508 280 {}
N 500 280 508 280 {}
N 700 250 700 280 {}
N 700 280 700 380 {}
N 700 220 708 220 {}
N 708 220 708 280 {}
N 700 280 708 280 {}
N 380 190 380 380 {}
N 820 190 820 380 {}
N 1020 290 1020 320 {}
N 1020 320 1020 380 {}
N 1020 140 1028 140 {}
N 1028 140 1028 260 {}
N 1028 260 1028 320 {}
N 1020 320 1028 320 {}
N 1020 260 1028 260 {}
N 1380 130 1380 160 {}
N 1380 160 1380 380 {}
N 1380 100 1388 100 {}
N 1388 100 1388 160 {}
N 1380 160 1388 160 {}
N 1500 190 1500 380 {}
N 0 380 220 380 {}
N 220 380 380 380 {}
N 380 380 500 380 {}
N 500 380 700 380 {}
N 700 380 820 380 {}
N 820 380 1020 380 {}
N 1020 380 1380 380 {}
N 1380 380 1500 380 {}
N 500 -120 500 -90 {}
N 500 -300 500 -120 {}
N 492 -60 500 -60 {}
N 492 -120 492 -60 {}
N 492 -120 500 -120 {}
N 700 -120 700 -90 {}
N 700 -300 700 -120 {}
N 700 -60 708 -60 {}
N 708 -120 708 -60 {}
N 700 -120 708 -120 {}
N 1020 -120 1020 -90 {}
N 1020 -300 1020 -120 {}
N 1020 -60 1028 -60 {}
N 1028 -120 1028 -60 {}
N 1020 -120 1028 -120 {}
N 1180 -120 1180 -90 {}
N 1180 -300 1180 -120 {}
N 1180 -60 1188 -60 {}
N 1188 -120 1188 -60 {}
N 1180 -120 1188 -120 {}
N 1380 -120 1380 -90 {}
N 1380 -300 1380 -120 {}
N 1380 -60 1388 -60 {}
N 1388 -120 1388 -60 {}
N 1380 -120 1388 -120 {}
N 0 -300 500 -300 {}
N 500 -300 700 -300 {}
N 700 -300 1020 -300 {}
N 1020 -300 1180 -300 {}
N 1180 -300 1380 -300 {}
N 540 -60 560 -60 {}
N 560 -60 560 0 {}
N 560 0 700 0 {}
N 700 -30 700 0 {}
N 700 0 700 100 {}
N 700 100 700 190 {}
N 700 100 820 100 {}
N 820 100 960 100 {}
N 820 100 820 130 {}
N 960 -60 980 -60 {}
N 960 -60 960 100 {}
N 960 100 960 140 {}
N 960 140 980 140 {}
N 640 -60 660 -60 {}
N 640 -60 640 40 {}
N 500 40 640 40 {}
N 500 -30 500 40 {}
N 500 40 500 100 {}
N 500 100 500 190 {}
N 380 100 500 100 {}
N 380 100 380 130 {}
N 0 -380 1120 -380 {}
N 1120 -380 1120 -60 {}
N 1120 -60 1140 -60 {}
N 940 260 980 260 {}
N 1020 -30 1020 20 {}
N 1020 20 1020 110 {}
N 1180 -30 1180 20 {}
N 1020 20 1180 20 {}
N 1180 20 1320 20 {}
N 1320 -60 1340 -60 {}
N 1320 -60 1320 20 {}
N 1320 20 1320 100 {}
N 1320 100 1340 100 {}
N 1020 170 1020 200 {}
N 1020 200 1020 230 {}
N 1380 -30 1380 20 {}
N 1380 20 1380 70 {}
N 1380 20 1500 20 {}
N 1500 20 1620 20 {}
N 1500 20 1500 130 {}
