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
C {devices/opin.sym} 2680 700 0 0 {name=p6 lab=en_h}
C {devices/opin.sym} 2680 660 0 0 {name=p7 lab=pd_h}
C {devices/opin.sym} 2680 100 0 0 {name=p8 lab=run_h}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -90 0 0 {name=MP11
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/20: weak pull-up,
pd_h rises slowly
after run_h falls} 990 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 400 0 0 {name=MN11
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.6: holds pd_h
low until run_h falls} 1180 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l14 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l15 sig_type=std_logic lab=run_h}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l16 sig_type=std_logic lab=run_h}
C {devices/lab_wire.sym} 960 -135 3 0 {name=l17 sig_type=std_logic lab=pm}
C {sg13g2_pr/cap_cpara.sym} 1040 480 0 0 {name=C2
model=cparasitic C=8f
spiceprefix=X
}
T {pd_h wire} 1050 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -180 0 0 {name=MPF1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/20: copy of the 4/20 core mirror,
about 2 nA at any VDDH} 1400 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -180 0 0 {name=MPFC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.5:
fl high in
power-down} 1520 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MNF
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/10: trips near VDDL 0.5 V
against the copy, at any VDDH} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 260 0 0 {name=MNFE
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/2: flag path open
in power-down} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 -150 0 0 {name=C5
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
T {5x5 to VDDH,
fl follows the
ramp until the
core conducts} 1635 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 -180 0 0 {name=l4 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l5 sig_type=std_logic lab=en_h}
C {devices/lab_wire.sym} 1420 -100 0 0 {name=l6 sig_type=std_logic lab=fl}
C {devices/lab_wire.sym} 1380 180 3 0 {name=l7 sig_type=std_logic lab=fm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -180 0 0 {name=MP6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 400 0 0 {name=MN6
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -180 0 0 {name=MP7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -180 0 0 {name=MP8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -180 0 0 {name=MP9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 100 0 0 {name=MN7
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 240 0 0 {name=MN8
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 380 0 0 {name=MN9
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/0.6: NAND stack} 2100 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -180 0 0 {name=MP10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 400 0 0 {name=MN10
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l8 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=l9 sig_type=std_logic lab=vddl_ok}
C {devices/lab_wire.sym} 1820 300 0 0 {name=l10 sig_type=std_logic lab=vddl_ok}
C {devices/lab_wire.sym} 2300 -100 0 0 {name=l11 sig_type=std_logic lab=rn}
C {devices/lab_wire.sym} 2080 180 3 0 {name=l12 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 2080 320 3 0 {name=l13 sig_type=std_logic lab=r2}
C {sg13g2_pr/cap_cpara.sym} 2560 180 0 0 {name=C3
model=cparasitic C=4f
spiceprefix=X
}
T {run_h wire} 2570 230 0 0 0.2 0.2 {}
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
N 960 -260 960 -230 {}
N 960 -230 960 -210 {}
N 960 -210 960 -180 {}
N 960 -90 968 -90 {}
N 968 -230 968 -90 {}
N 960 -230 968 -230 {}
N 1380 -260 1380 -210 {}
N 1380 -210 1380 -180 {}
N 1500 -260 1500 -210 {}
N 1500 -210 1500 -180 {}
N 1620 -260 1620 -180 {}
N 1800 -260 1800 -210 {}
N 1800 -210 1800 -180 {}
N 2080 -260 2080 -210 {}
N 2080 -210 2080 -180 {}
N 2220 -260 2220 -210 {}
N 2220 -210 2220 -180 {}
N 2380 -260 2380 -210 {}
N 2380 -210 2380 -180 {}
N 2480 -260 2480 -210 {}
N 2480 -210 2480 -180 {}
N 0 -260 220 -260 {}
N 220 -260 388 -260 {}
N 388 -260 540 -260 {}
N 540 -260 700 -260 {}
N 700 -260 960 -260 {}
N 960 -260 1380 -260 {}
N 1380 -260 1500 -260 {}
N 1500 -260 1620 -260 {}
N 1620 -260 1800 -260 {}
N 1800 -260 2080 -260 {}
N 2080 -260 2220 -260 {}
N 2220 -260 2380 -260 {}
N 2380 -260 2480 -260 {}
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
N 1160 400 1160 430 {}
N 1160 430 1160 600 {}
N 1040 510 1040 600 {}
N 1380 260 1380 290 {}
N 1380 290 1380 330 {}
N 1380 330 1380 600 {}
N 1380 100 1388 100 {}
N 1388 100 1388 330 {}
N 1380 330 1388 330 {}
N 1800 400 1800 430 {}
N 1800 430 1800 600 {}
N 2080 380 2080 410 {}
N 2080 410 2080 450 {}
N 2080 450 2080 600 {}
N 2080 100 2088 100 {}
N 2088 100 2088 240 {}
N 2088 240 2088 450 {}
N 2080 450 2088 450 {}
N 2080 240 2088 240 {}
N 2480 400 2480 430 {}
N 2480 430 2480 600 {}
N 2560 210 2560 600 {}
N 0 600 100 600 {}
N 100 600 220 600 {}
N 220 600 380 600 {}
N 380 600 548 600 {}
N 548 600 600 600 {}
N 600 600 700 600 {}
N 700 600 780 600 {}
N 780 600 960 600 {}
N 960 600 1040 600 {}
N 1040 600 1160 600 {}
N 1160 600 1380 600 {}
N 1380 600 1800 600 {}
N 1800 600 2080 600 {}
N 2080 600 2480 600 {}
N 2480 600 2560 600 {}
N 700 -150 700 300 {}
N 700 300 700 370 {}
N 700 300 740 300 {}
N 740 300 780 300 {}
N 780 300 900 300 {}
N 740 300 740 700 {}
N 740 700 2680 700 {}
N 780 300 780 450 {}
N 900 -180 920 -180 {}
N 900 300 900 400 {}
N 900 400 920 400 {}
N 1440 -180 1460 -180 {}
N 1320 260 1340 260 {}
N 2020 -180 2040 -180 {}
N 2020 -180 2020 100 {}
N 2020 100 2040 100 {}
N 900 -90 920 -90 {}
N 1100 400 1120 400 {}
N 2480 -150 2480 100 {}
N 2480 100 2480 370 {}
N 2480 100 2560 100 {}
N 2560 100 2680 100 {}
N 2560 100 2560 150 {}
N 960 -150 960 -120 {}
N 960 -60 960 300 {}
N 960 300 960 370 {}
N 960 300 1000 300 {}
N 1000 300 1040 300 {}
N 1040 300 1160 300 {}
N 1160 300 1160 370 {}
N 1000 300 1000 660 {}
N 1000 660 2680 660 {}
N 1040 300 1040 450 {}
N 0 -340 1320 -340 {}
N 1320 -340 1320 -180 {}
N 1320 -180 1340 -180 {}
N 0 -300 1300 -300 {}
N 1300 -300 1300 100 {}
N 1300 100 1340 100 {}
N 1380 -150 1380 -100 {}
N 1380 -100 1380 70 {}
N 1380 -100 1500 -100 {}
N 1500 -100 1620 -100 {}
N 1620 -100 1740 -100 {}
N 1500 -150 1500 -100 {}
N 1620 -120 1620 -100 {}
N 1740 -180 1760 -180 {}
N 1740 -180 1740 -100 {}
N 1740 -100 1740 400 {}
N 1740 400 1760 400 {}
N 1380 130 1380 230 {}
N 1800 -150 1800 300 {}
N 1800 300 1800 370 {}
N 1800 300 1940 300 {}
N 1940 300 1940 380 {}
N 1940 380 2040 380 {}
N 2320 -180 2340 -180 {}
N 2080 -150 2080 -100 {}
N 2220 -150 2220 -100 {}
N 2380 -150 2380 -100 {}
N 2080 -100 2220 -100 {}
N 2220 -100 2380 -100 {}
N 2380 -100 2420 -100 {}
N 2080 -100 2080 70 {}
N 2420 -180 2440 -180 {}
N 2420 -180 2420 -100 {}
N 2420 -100 2420 400 {}
N 2420 400 2440 400 {}
N 2080 130 2080 210 {}
N 2080 270 2080 350 {}
N 0 -380 1960 -380 {}
N 1960 -380 2180 -380 {}
N 2180 -380 2180 -180 {}
N 1960 -380 1960 240 {}
N 1960 240 2040 240 {}
