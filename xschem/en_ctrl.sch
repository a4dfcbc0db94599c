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
C {devices/opin.sym} 3140 700 0 0 {name=p6 lab=en_h}
C {devices/opin.sym} 3140 660 0 0 {name=p7 lab=pd_h}
C {devices/opin.sym} 3140 100 0 0 {name=p8 lab=run_h}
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
C {sg13g2_pr/cap_cpara.sym} 290 -60 0 0 {name=C8
model=cparasitic C=1f
spiceprefix=X
}
C {devices/lab_pin.sym} 290 -10 0 1 {name=l28 sig_type=std_logic lab=VSS}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -180 0 0 {name=MPA
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.3/20: copy of the
core mirror, 2 nA} 1170 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MR
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3/40: ratio to
MNS sets the trip} 1170 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 160 0 0 {name=MD
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3/40: moderate
inversion, R drifts
little with T} 1170 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 60 0 0 {name=MCG
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.6:
G to VSS
in power-down} 1420 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l19 sig_type=std_logic lab=pd_h}
C {devices/lab_wire.sym} 1440 -90 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_wire.sym} 1320 120 3 0 {name=l7 sig_type=std_logic lab=R}
C {sg13g2_pr/cap_cpara.sym} 1260 400 0 0 {name=C5
model=cparasitic C=2f
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -180 0 0 {name=MPB1
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -80 0 0 {name=MPB2
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {two 0.3/40: 0.3 nA pull-up,
small against MNS below the trip} 1680 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 80 0 0 {name=MNS
l=0.6u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {5/0.6: wide against MR for
the PTAT term, L for G at VDDH} 1680 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -180 0 0 {name=MPPC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.5: P high
in power-down} 1840 -230 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1660 -130 3 0 {name=l27 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1600 -180 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1600 80 0 0 {name=l21 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l22 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1668 200 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -180 0 0 {name=l4 sig_type=std_logic lab=en_h}
C {devices/lab_wire.sym} 1740 0 0 0 {name=l24 sig_type=std_logic lab=P}
C {sg13g2_pr/cap_cpara.sym} 1740 260 0 0 {name=C6
model=cparasitic C=2f
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -180 0 0 {name=MPQ
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.5: on with
P at VDDL} 1860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 160 0 0 {name=MNQ
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3/40: copy of
MD, 2 nA sink} 2000 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -180 0 0 {name=MPQC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l25 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 2060 -180 0 0 {name=l5 sig_type=std_logic lab=en_h}
C {devices/lab_wire.sym} 2060 40 0 0 {name=l26 sig_type=std_logic lab=Q}
C {sg13g2_pr/cap_cpara.sym} 2160 260 0 0 {name=C7
model=cparasitic C=1f
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -180 0 0 {name=MP6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 400 0 0 {name=MN6
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -180 0 0 {name=MP7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -180 0 0 {name=MP8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -180 0 0 {name=MP9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 100 0 0 {name=MN7
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 240 0 0 {name=MN8
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 380 0 0 {name=MN9
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/0.6: NAND stack} 2560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -180 0 0 {name=MP10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 400 0 0 {name=MN10
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -180 0 0 {name=l8 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 2780 -180 0 0 {name=l9 sig_type=std_logic lab=vddl_ok}
C {devices/lab_wire.sym} 2280 300 0 0 {name=l10 sig_type=std_logic lab=vddl_ok}
C {devices/lab_wire.sym} 2760 -100 0 0 {name=l11 sig_type=std_logic lab=rn}
C {devices/lab_wire.sym} 2540 180 3 0 {name=l12 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 2540 320 3 0 {name=l13 sig_type=std_logic lab=r2}
C {sg13g2_pr/cap_cpara.sym} 3020 180 0 0 {name=C3
model=cparasitic C=4f
spiceprefix=X
}
T {run_h wire} 3030 230 0 0 0.2 0.2 {}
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
N 1380 -260 1380 -230 {}
N 1380 -230 1380 -210 {}
N 1380 -180 1388 -180 {}
N 1388 -230 1388 -180 {}
N 1380 -230 1388 -230 {}
N 1660 -260 1660 -240 {}
N 1660 -240 1660 -230 {}
N 1660 -230 1660 -210 {}
N 1660 -180 1668 -180 {}
N 1668 -230 1668 -180 {}
N 1660 -230 1668 -230 {}
N 1660 -80 1676 -80 {}
N 1676 -240 1676 -80 {}
N 1660 -240 1676 -240 {}
N 1820 -260 1820 -230 {}
N 1820 -230 1820 -210 {}
N 1820 -180 1828 -180 {}
N 1828 -230 1828 -180 {}
N 1820 -230 1828 -230 {}
N 1980 -260 1980 -230 {}
N 1980 -230 1980 -210 {}
N 1980 -180 1988 -180 {}
N 1988 -230 1988 -180 {}
N 1980 -230 1988 -230 {}
N 2120 -260 2120 -230 {}
N 2120 -230 2120 -210 {}
N 2120 -180 2128 -180 {}
N 2128 -230 2128 -180 {}
N 2120 -230 2128 -230 {}
N 2260 -260 2260 -210 {}
N 2260 -210 2260 -180 {}
N 2540 -260 2540 -210 {}
N 2540 -210 2540 -180 {}
N 2680 -260 2680 -210 {}
N 2680 -210 2680 -180 {}
N 2840 -260 2840 -210 {}
N 2840 -210 2840 -180 {}
N 2940 -260 2940 -210 {}
N 2940 -210 2940 -180 {}
N 0 -260 220 -260 {}
N 220 -260 388 -260 {}
N 388 -260 540 -260 {}
N 540 -260 700 -260 {}
N 700 -260 960 -260 {}
N 960 -260 1380 -260 {}
N 1380 -260 1660 -260 {}
N 1660 -260 1820 -260 {}
N 1820 -260 1980 -260 {}
N 1980 -260 2120 -260 {}
N 2120 -260 2260 -260 {}
N 2260 -260 2540 -260 {}
N 2540 -260 2680 -260 {}
N 2680 -260 2840 -260 {}
N 2840 -260 2940 -260 {}
N 220 -150 220 -120 {}
N 220 -120 220 -90 {}
N 220 -120 290 -120 {}
N 290 -120 380 -120 {}
N 380 -120 380 -70 {}
N 290 -120 290 -90 {}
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
N 290 -30 290 -10 {}
N 700 400 700 430 {}
N 700 430 700 600 {}
N 960 400 960 430 {}
N 960 430 960 600 {}
N 780 510 780 600 {}
N 1160 400 1160 430 {}
N 1160 430 1160 600 {}
N 1040 510 1040 600 {}
N 1380 0 1396 0 {}
N 1396 0 1396 160 {}
N 1396 160 1396 330 {}
N 1380 160 1396 160 {}
N 1380 190 1380 330 {}
N 1380 330 1380 600 {}
N 1380 330 1396 330 {}
N 1500 90 1500 120 {}
N 1500 120 1500 600 {}
N 1500 60 1508 60 {}
N 1508 60 1508 120 {}
N 1500 120 1508 120 {}
N 1260 430 1260 600 {}
N 1660 80 1668 80 {}
N 1668 80 1668 200 {}
N 1740 290 1740 600 {}
N 1980 190 1980 220 {}
N 1980 220 1980 600 {}
N 1980 160 1988 160 {}
N 1988 160 1988 220 {}
N 1980 220 1988 220 {}
N 2160 290 2160 600 {}
N 2260 400 2260 430 {}
N 2260 430 2260 600 {}
N 2540 380 2540 410 {}
N 2540 410 2540 450 {}
N 2540 450 2540 600 {}
N 2540 100 2548 100 {}
N 2548 100 2548 240 {}
N 2548 240 2548 450 {}
N 2540 450 2548 450 {}
N 2540 240 2548 240 {}
N 2940 400 2940 430 {}
N 2940 430 2940 600 {}
N 3020 210 3020 600 {}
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
N 1160 600 1260 600 {}
N 1260 600 1380 600 {}
N 1380 600 1500 600 {}
N 1500 600 1740 600 {}
N 1740 600 1980 600 {}
N 1980 600 2160 600 {}
N 2160 600 2260 600 {}
N 2260 600 2540 600 {}
N 2540 600 2940 600 {}
N 2940 600 3020 600 {}
N 700 -150 700 300 {}
N 700 300 700 370 {}
N 700 300 740 300 {}
N 740 300 780 300 {}
N 780 300 900 300 {}
N 740 300 740 700 {}
N 740 700 3140 700 {}
N 780 300 780 450 {}
N 900 -180 920 -180 {}
N 900 300 900 400 {}
N 900 400 920 400 {}
N 1760 -180 1780 -180 {}
N 2060 -180 2080 -180 {}
N 2480 -180 2500 -180 {}
N 2480 -180 2480 100 {}
N 2480 100 2500 100 {}
N 900 -90 920 -90 {}
N 1100 400 1120 400 {}
N 2940 -150 2940 100 {}
N 2940 100 2940 370 {}
N 2940 100 3020 100 {}
N 3020 100 3140 100 {}
N 3020 100 3020 150 {}
N 960 -150 960 -120 {}
N 960 -60 960 300 {}
N 960 300 960 370 {}
N 960 300 1000 300 {}
N 1000 300 1040 300 {}
N 1040 300 1160 300 {}
N 1160 300 1160 370 {}
N 1000 300 1000 660 {}
N 1000 660 3140 660 {}
N 1040 300 1040 450 {}
N 1440 60 1460 60 {}
N 0 -340 1320 -340 {}
N 1320 -340 1320 -180 {}
N 1320 -180 1340 -180 {}
N 1600 -180 1620 -180 {}
N 1600 -180 1600 -80 {}
N 1600 -80 1620 -80 {}
N 0 -300 60 -300 {}
N 1660 110 1660 160 {}
N 1380 -150 1380 -90 {}
N 1380 -90 1380 -30 {}
N 1320 0 1340 0 {}
N 1320 -90 1320 0 {}
N 1320 -90 1380 -90 {}
N 1380 -90 1500 -90 {}
N 1500 -90 1500 30 {}
N 1600 80 1620 80 {}
N 1380 30 1380 80 {}
N 1380 80 1380 130 {}
N 1320 160 1340 160 {}
N 1320 80 1320 160 {}
N 1320 80 1380 80 {}
N 1260 80 1260 370 {}
N 1260 80 1320 80 {}
N 1920 160 1940 160 {}
N 1660 -150 1660 -110 {}
N 1660 -50 1660 0 {}
N 1660 0 1660 50 {}
N 1660 0 1740 0 {}
N 1740 0 1820 0 {}
N 1820 0 1900 0 {}
N 1820 -150 1820 0 {}
N 1740 0 1740 230 {}
N 1900 -180 1900 0 {}
N 1900 -180 1940 -180 {}
N 1980 -150 1980 40 {}
N 1980 40 1980 130 {}
N 1980 40 2120 40 {}
N 2120 40 2160 40 {}
N 2160 40 2200 40 {}
N 2120 -150 2120 40 {}
N 2160 40 2160 230 {}
N 2200 -180 2220 -180 {}
N 2200 -180 2200 40 {}
N 2200 40 2200 400 {}
N 2200 400 2220 400 {}
N 2260 -150 2260 300 {}
N 2260 300 2260 370 {}
N 2260 300 2400 300 {}
N 2400 300 2400 380 {}
N 2400 380 2500 380 {}
N 2780 -180 2800 -180 {}
N 2540 -150 2540 -100 {}
N 2680 -150 2680 -100 {}
N 2840 -150 2840 -100 {}
N 2540 -100 2680 -100 {}
N 2680 -100 2840 -100 {}
N 2840 -100 2880 -100 {}
N 2540 -100 2540 70 {}
N 2880 -180 2900 -180 {}
N 2880 -180 2880 -100 {}
N 2880 -100 2880 400 {}
N 2880 400 2900 400 {}
N 2540 130 2540 210 {}
N 2540 270 2540 350 {}
N 0 -380 2420 -380 {}
N 2420 -380 2640 -380 {}
N 2640 -380 2640 -180 {}
N 2420 -380 2420 240 {}
N 2420 240 2500 240 {}
