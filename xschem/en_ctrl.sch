v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
en_ctrl.sch         Enable Schmitt buffer, VDDL flag and run gate
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
T {Written by scripts/draw_en_ctrl.py} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 160 0 0 {name=p1 lab=en}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=core_ok}
C {devices/ipin.sym} 0 -340 0 0 {name=p9 lab=pg}
C {devices/iopin.sym} 0 -300 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} 0 -260 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 600 0 1 {name=p5 lab=VSS}
C {devices/opin.sym} 2520 700 0 0 {name=p6 lab=en_h}
C {devices/opin.sym} 2520 660 0 0 {name=p7 lab=pd_h}
C {devices/opin.sym} 2520 100 0 0 {name=p8 lab=run_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1/0.5: shortest L
rated for VDDH
on the gate} 20 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MN1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.6: shortest L
rated for VDDH
on the gate} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 150 0 0 {name=MN3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.6: raises
the rising threshold} 392 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -40 0 0 {name=MP3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.5: lowers
the falling threshold} 400 -10 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 -120 0 0 {name=l1 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 280 20 0 0 {name=l2 sig_type=std_logic lab=sn}
C {devices/lab_wire.sym} 300 180 0 0 {name=l3 sig_type=std_logic lab=nm}
C {sg13g2_pr/cap_cpara.sym} 100 230 0 0 {name=C0
model=cparasitic C=10f
spiceprefix=X
}
T {input
wire} 108 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 80 0 0 {name=C4
model=cparasitic C=5f
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -180 0 0 {name=MP4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 400 0 0 {name=MN4
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -180 0 0 {name=MP5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 400 0 0 {name=MN5
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/0.5} 720 -150 0 0 0.2 0.2 {}
T {0.5/0.6} 720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 480 0 0 {name=C1
model=cparasitic C=8f
spiceprefix=X
}
T {en_h wire} 790 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 480 0 0 {name=C2
model=cparasitic C=8f
spiceprefix=X
}
T {pd_h wire} 1050 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -180 0 0 {name=MPF1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/20: copy of the 4/20 core mirror,
about 2 nA at any VDDH} 1240 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -180 0 0 {name=MPFC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.5:
fl high in
power-down} 1360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNF
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/10: trips near VDDL 0.5 V
against the copy, at any VDDH} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MNFE
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/2: flag path open
in power-down} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -150 0 0 {name=C5
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
T {5x5 to VDDH,
fl follows the
ramp until the
core conducts} 1475 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l4 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l5 sig_type=std_logic lab=en_h}
C {devices/lab_wire.sym} 1260 -100 0 0 {name=l6 sig_type=std_logic lab=fl}
C {devices/lab_wire.sym} 1220 180 3 0 {name=l7 sig_type=std_logic lab=fm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -180 0 0 {name=MP6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 400 0 0 {name=MN6
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -180 0 0 {name=MP7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -180 0 0 {name=MP8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -180 0 0 {name=MP9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MN7
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 240 0 0 {name=MN8
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 380 0 0 {name=MN9
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/0.6: NAND stack} 1940 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -180 0 0 {name=MP10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MN10
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -180 0 0 {name=l8 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 2160 -180 0 0 {name=l9 sig_type=std_logic lab=vddl_ok}
C {devices/lab_wire.sym} 1660 300 0 0 {name=l10 sig_type=std_logic lab=vddl_ok}
C {devices/lab_wire.sym} 2140 -100 0 0 {name=l11 sig_type=std_logic lab=rn}
C {devices/lab_wire.sym} 1920 180 3 0 {name=l12 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 1920 320 3 0 {name=l13 sig_type=std_logic lab=r2}
C {sg13g2_pr/cap_cpara.sym} 2400 180 0 0 {name=C3
model=cparasitic C=4f
spiceprefix=X
}
T {run_h wire} 2410 230 0 0 0.2 0.2 {}
N 0 160 100 160 {}
N 100 160 160 160 {}
N 160 -180 180 -180 {}
N 160 -180 160 -60 {}
N 160 -60 160 100 {}
N 160 100 160 160 {}
N 160 160 160 260 {}
N 160 260 180 260 {}
N 160 -60 180 -60 {}
N 160 100 180 100 {}
N 100 160 100 200 {}
N 220 -260 220 -230 {}
N 220 -230 220 -210 {}
N 220 -210 220 -180 {}
N 220 -60 228 -60 {}
N 228 -230 228 -60 {}
N 220 -230 228 -230 {}
N 380 -40 388 -40 {}
N 388 -260 388 -40 {}
N 540 -260 540 120 {}
N 700 -260 700 -210 {}
N 700 -210 700 -180 {}
N 960 -260 960 -210 {}
N 960 -210 960 -180 {}
N 1220 -260 1220 -210 {}
N 1220 -210 1220 -180 {}
N 1340 -260 1340 -210 {}
N 1340 -210 1340 -180 {}
N 1460 -260 1460 -180 {}
N 1640 -260 1640 -210 {}
N 1640 -210 1640 -180 {}
N 1920 -260 1920 -210 {}
N 1920 -210 1920 -180 {}
N 2060 -260 2060 -210 {}
N 2060 -210 2060 -180 {}
N 2220 -260 2220 -210 {}
N 2220 -210 2220 -180 {}
N 2320 -260 2320 -210 {}
N 2320 -210 2320 -180 {}
N 0 -260 220 -260 {}
N 220 -260 388 -260 {}
N 388 -260 540 -260 {}
N 540 -260 700 -260 {}
N 700 -260 960 -260 {}
N 960 -260 1220 -260 {}
N 1220 -260 1340 -260 {}
N 1340 -260 1460 -260 {}
N 1460 -260 1640 -260 {}
N 1640 -260 1920 -260 {}
N 1920 -260 2060 -260 {}
N 2060 -260 2220 -260 {}
N 2220 -260 2320 -260 {}
N 220 -150 220 -120 {}
N 220 -120 220 -90 {}
N 220 -120 380 -120 {}
N 380 -120 380 -70 {}
N 220 -30 220 20 {}
N 220 20 220 70 {}
N 220 20 320 20 {}
N 320 20 480 20 {}
N 480 20 600 20 {}
N 600 20 640 20 {}
N 640 20 660 20 {}
N 320 -40 320 20 {}
N 320 -40 340 -40 {}
N 480 20 480 150 {}
N 480 150 500 150 {}
N 600 20 600 50 {}
N 640 -180 660 -180 {}
N 640 -180 640 20 {}
N 640 20 640 400 {}
N 640 400 660 400 {}
N 220 130 220 180 {}
N 220 180 220 230 {}
N 220 180 540 180 {}
N 220 260 220 290 {}
N 220 290 220 330 {}
N 220 330 220 600 {}
N 220 100 228 100 {}
N 228 100 228 330 {}
N 220 330 228 330 {}
N 380 -10 380 600 {}
N 540 150 548 150 {}
N 548 150 548 600 {}
N 100 260 100 600 {}
N 600 110 600 600 {}
N 700 400 700 430 {}
N 700 430 700 600 {}
N 960 400 960 430 {}
N 960 430 960 600 {}
N 780 510 780 600 {}
N 1040 510 1040 600 {}
N 1220 260 1220 290 {}
N 1220 290 1220 330 {}
N 1220 330 1220 600 {}
N 1220 100 1228 100 {}
N 1228 100 1228 330 {}
N 1220 330 1228 330 {}
N 1640 400 1640 430 {}
N 1640 430 1640 600 {}
N 1920 380 1920 410 {}
N 1920 410 1920 450 {}
N 1920 450 1920 600 {}
N 1920 100 1928 100 {}
N 1928 100 1928 240 {}
N 1928 240 1928 450 {}
N 1920 450 1928 450 {}
N 1920 240 1928 240 {}
N 2320 400 2320 430 {}
N 2320 430 2320 600 {}
N 2400 210 2400 600 {}
N 0 600 100 600 {}
N 100 600 220 600 {}
N 220 600 380 600 {}
N 380 600 548 600 {}
N 548 600 600 600 {}
N 600 600 700 600 {}
N 700 600 780 600 {}
N 780 600 960 600 {}
N 960 600 1040 600 {}
N 1040 600 1220 600 {}
N 1220 600 1640 600 {}
N 1640 600 1920 600 {}
N 1920 600 2320 600 {}
N 2320 600 2400 600 {}
N 700 -150 700 300 {}
N 700 300 700 370 {}
N 900 -180 920 -180 {}
N 900 -180 900 300 {}
N 900 300 900 400 {}
N 900 400 920 400 {}
N 700 300 740 300 {}
N 740 300 780 300 {}
N 780 300 900 300 {}
N 740 300 740 700 {}
N 740 700 2520 700 {}
N 780 300 780 450 {}
N 1280 -180 1300 -180 {}
N 1160 260 1180 260 {}
N 1860 -180 1880 -180 {}
N 1860 -180 1860 100 {}
N 1860 100 1880 100 {}
N 960 -150 960 300 {}
N 960 300 960 370 {}
N 960 300 1000 300 {}
N 1000 300 1040 300 {}
N 1000 300 1000 660 {}
N 1000 660 2520 660 {}
N 1040 300 1040 450 {}
N 0 -340 1160 -340 {}
N 1160 -340 1160 -180 {}
N 1160 -180 1180 -180 {}
N 0 -300 1140 -300 {}
N 1140 -300 1140 100 {}
N 1140 100 1180 100 {}
N 1220 -150 1220 -100 {}
N 1220 -100 1220 70 {}
N 1220 -100 1340 -100 {}
N 1340 -100 1460 -100 {}
N 1460 -100 1580 -100 {}
N 1340 -150 1340 -100 {}
N 1460 -120 1460 -100 {}
N 1580 -180 1600 -180 {}
N 1580 -180 1580 -100 {}
N 1580 -100 1580 400 {}
N 1580 400 1600 400 {}
N 1220 130 1220 230 {}
N 1640 -150 1640 300 {}
N 1640 300 1640 370 {}
N 1640 300 1780 300 {}
N 1780 300 1780 380 {}
N 1780 380 1880 380 {}
N 2160 -180 2180 -180 {}
N 1920 -150 1920 -100 {}
N 2060 -150 2060 -100 {}
N 2220 -150 2220 -100 {}
N 1920 -100 2060 -100 {}
N 2060 -100 2220 -100 {}
N 2220 -100 2260 -100 {}
N 1920 -100 1920 70 {}
N 2260 -180 2280 -180 {}
N 2260 -180 2260 -100 {}
N 2260 -100 2260 400 {}
N 2260 400 2280 400 {}
N 1920 130 1920 210 {}
N 1920 270 1920 350 {}
N 0 -380 1800 -380 {}
N 1800 -380 2020 -380 {}
N 2020 -380 2020 -180 {}
N 1800 -380 1800 240 {}
N 1800 240 1880 240 {}
N 2320 -150 2320 100 {}
N 2320 100 2320 370 {}
N 2320 100 2400 100 {}
N 2400 100 2520 100 {}
N 2400 100 2400 150 {}
