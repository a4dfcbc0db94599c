v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vref_stage.sch      Subthreshold diode stack for vref and MR gate
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -260 0 1 {name=p1 lab=VDDH}
C {devices/iopin.sym} -40 700 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 400 0 0 {name=p3 lab=pd_h}
C {devices/ipin.sym} -40 -110 0 0 {name=p4 lab=pg}
C {devices/ipin.sym} -40 640 0 0 {name=p5 lab=nb}
C {devices/opin.sym} 2460 60 0 0 {name=p6 lab=vref}
C {devices/opin.sym} 2460 -20 0 0 {name=p7 lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -180 0 0 {name=MPA1
l=30u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {2/30: I_P/3 feeds} 340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MA1
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 320 -40 3 0 {name=l1 sig_type=std_logic lab=g1}
T {1/30: dense diode,
150x density step} 340 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 240 0 0 {name=MNC3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 50 240 0 0 {name=l2 sig_type=std_logic lab=pd_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MB1
l=2.8u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 608 110 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {14/2.8: sparse follower,
L against DIBL} 650 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 560 0 0 {name=MS1A2
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 580 270 3 0 {name=l4 sig_type=std_logic lab=q1}
T {4 x 1/9.4: sink 2/3 I_P,
two strings of two units,
halves the mismatch} 635 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=MNC5
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 440 0 0 {name=l5 sig_type=std_logic lab=pd_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -180 0 0 {name=MPA2
l=30u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 240 0 0 {name=MA2
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 840 -80 3 0 {name=l6 sig_type=std_logic lab=g2}
T {second pair adds
another VT ln 150} 895 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 140 0 0 {name=MNC4
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 140 0 0 {name=l7 sig_type=std_logic lab=pd_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 60 0 0 {name=MB2
l=2.8u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1208 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 560 0 0 {name=MS2A2
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1180 270 3 0 {name=l9 sig_type=std_logic lab=q2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 440 0 0 {name=MNC6
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l10 sig_type=std_logic lab=pd_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -180 0 0 {name=MPG
l=30u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 240 0 0 {name=MTG
l=36u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/36: MR gate diode,
off the 0.5 pF load} 1495 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 60 0 0 {name=MNC2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l11 sig_type=std_logic lab=pd_h}
C {devices/lab_wire.sym} 1540 -20 0 0 {name=l12 sig_type=std_logic lab=vg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 60 0 0 {name=MB3
l=2.8u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1908 110 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {own follower, vref
charging leaves q2 alone} 1950 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 560 0 0 {name=MS3A2
l=9.4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1880 270 3 0 {name=l14 sig_type=std_logic lab=q3}
T {4 x 2/9.4: sink 4/3 I_P,
two strings of two units} 1935 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 440 0 0 {name=MNC7
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l15 sig_type=std_logic lab=pd_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -180 0 0 {name=MPT
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {4/20: full I_P charges
the 0.5 pF load} 2160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 240 0 0 {name=MT
l=4.67u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 2400 60 0 0 {name=l16 sig_type=std_logic lab=vref}
T {1/4.67: output diode,
density trims tempco} 2180 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 240 0 0 {name=MNC1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 240 0 0 {name=l17 sig_type=std_logic lab=pd_h}
T {power-down clamps} 2360 285 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2300 0 0 0 {name=l40 sig_type=std_logic lab=vb}
T {follower drains on vb, a node held from VSS:
their gate-drain charge no longer couples
VDDH ramps into g1 and g2} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -180 0 0 {name=MPVB
l=10u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {3/10: 3/2 I_P feeds the
followers' I_P and the clamp} 2760 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 240 0 0 {name=MVB
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/10: clamp diode holds vb
0.6 to 0.75 V, 0.25 V over q3} 2560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 240 0 0 {name=MNC8
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 240 0 0 {name=l41 sig_type=std_logic lab=pd_h}
T {power-down clamp of vb} 2940 290 0 0 0.2 0.2 {}
N 320 -210 320 -180 {}
N 320 -260 320 -210 {}
N 280 -180 280 -110 {}
N 320 240 320 270 {}
N 320 270 320 700 {}
N 320 -150 320 60 {}
N 320 60 320 160 {}
N 320 160 320 210 {}
N 260 240 280 240 {}
N 260 160 260 240 {}
N 260 160 320 160 {}
N 120 240 120 270 {}
N 120 270 120 700 {}
N 120 160 120 210 {}
N 50 240 80 240 {}
N 120 160 260 160 {}
N 580 0 580 30 {}
N 580 60 608 60 {}
N 608 60 608 110 {}
N 320 60 540 60 {}
N 580 560 580 590 {}
N 580 590 580 700 {}
N 580 90 580 330 {}
N 580 330 580 430 {}
N 580 490 580 530 {}
N 800 440 800 470 {}
N 800 470 800 700 {}
N 800 330 800 410 {}
N 740 440 760 440 {}
N 840 -210 840 -180 {}
N 840 -260 840 -210 {}
N 800 -180 800 -110 {}
N 840 -150 840 -40 {}
N 840 -40 840 60 {}
N 840 60 840 160 {}
N 840 160 840 210 {}
N 780 240 800 240 {}
N 780 160 780 240 {}
N 780 160 840 160 {}
N 840 240 868 240 {}
N 868 240 868 700 {}
N 840 270 840 330 {}
N 800 330 840 330 {}
N 580 330 800 330 {}
N 1020 140 1020 170 {}
N 1020 170 1020 700 {}
N 1020 60 1020 110 {}
N 960 140 980 140 {}
N 1180 0 1180 30 {}
N 1180 60 1208 60 {}
N 1208 60 1208 110 {}
N 840 60 1020 60 {}
N 1020 60 1140 60 {}
N 1180 560 1180 590 {}
N 1180 590 1180 700 {}
N 1180 90 1180 330 {}
N 1180 330 1180 430 {}
N 1180 490 1180 530 {}
N 1300 440 1300 470 {}
N 1300 470 1300 700 {}
N 1300 330 1300 410 {}
N 1240 440 1260 440 {}
N 1440 -210 1440 -180 {}
N 1440 -260 1440 -210 {}
N 1400 -180 1400 -110 {}
N 1440 -150 1440 -20 {}
N 1440 -20 1440 160 {}
N 1440 160 1440 210 {}
N 1380 240 1400 240 {}
N 1380 160 1380 240 {}
N 1380 160 1440 160 {}
N 1440 240 1468 240 {}
N 1468 240 1468 700 {}
N 1440 270 1440 330 {}
N 1300 330 1440 330 {}
N 1180 330 1300 330 {}
N 1640 60 1640 90 {}
N 1640 90 1640 700 {}
N 1640 -20 1640 30 {}
N 1580 60 1600 60 {}
N 1440 -20 1640 -20 {}
N 1880 0 1880 30 {}
N 1880 60 1908 60 {}
N 1908 60 1908 110 {}
N 840 -40 1820 -40 {}
N 1820 -40 1820 60 {}
N 1820 60 1840 60 {}
N 1880 560 1880 590 {}
N 1880 590 1880 700 {}
N 1880 90 1880 330 {}
N 1880 330 1880 430 {}
N 1880 490 1880 530 {}
N 2060 440 2060 470 {}
N 2060 470 2060 700 {}
N 2060 330 2060 410 {}
N 2000 440 2020 440 {}
N 2140 -210 2140 -180 {}
N 2140 -260 2140 -210 {}
N 2100 -180 2100 -110 {}
N 2140 -150 2140 60 {}
N 2140 60 2140 160 {}
N 2140 160 2140 210 {}
N 2080 240 2100 240 {}
N 2080 160 2080 240 {}
N 2080 160 2140 160 {}
N 2140 240 2168 240 {}
N 2168 240 2168 700 {}
N 2140 270 2140 330 {}
N 2060 330 2140 330 {}
N 1880 330 2060 330 {}
N 2140 60 2340 60 {}
N 2340 60 2460 60 {}
N 2340 240 2340 270 {}
N 2340 270 2340 700 {}
N 2340 60 2340 210 {}
N 2280 240 2300 240 {}
N -40 640 440 640 {}
N 440 640 540 640 {}
N 540 640 1040 640 {}
N 1040 640 1140 640 {}
N 1140 640 1740 640 {}
N 1740 640 1840 640 {}
N 540 560 540 640 {}
N 1140 560 1140 640 {}
N 1840 560 1840 640 {}
N -40 -110 280 -110 {}
N 280 -110 800 -110 {}
N 800 -110 1400 -110 {}
N 1400 -110 2100 -110 {}
N -40 -260 320 -260 {}
N 320 -260 580 -260 {}
N 580 -260 840 -260 {}
N 840 -260 1180 -260 {}
N 1180 -260 1440 -260 {}
N 1440 -260 1880 -260 {}
N 1880 -260 2140 -260 {}
N 2140 -260 2160 -260 {}
N -40 700 120 700 {}
N 120 700 320 700 {}
N 320 700 480 700 {}
N 480 700 580 700 {}
N 580 700 800 700 {}
N 800 700 868 700 {}
N 868 700 1020 700 {}
N 1020 700 1080 700 {}
N 1080 700 1180 700 {}
N 1180 700 1300 700 {}
N 1300 700 1468 700 {}
N 1468 700 1640 700 {}
N 1640 700 1780 700 {}
N 1780 700 1880 700 {}
N 1880 700 2060 700 {}
N 2060 700 2168 700 {}
N 2168 700 2340 700 {}
N 2340 700 2360 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 460 0 0 {name=MS1A1
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 460 0 0 {name=MS1B1
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 560 0 0 {name=MS1B2
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 460 540 560 {}
N 480 330 480 430 {}
N 480 330 580 330 {}
N 480 490 480 530 {}
N 480 560 480 590 {}
N 480 590 480 700 {}
N 440 460 440 560 {}
N 440 560 440 640 {}
N 580 460 608 460 {}
N 608 460 608 480 {}
C {devices/lab_pin.sym} 608 480 0 1 {name=lsb1 sig_type=std_logic lab=VSS}
N 480 460 508 460 {}
N 508 460 508 480 {}
C {devices/lab_pin.sym} 508 480 0 1 {name=lsb2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 460 0 0 {name=MS2A1
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 460 0 0 {name=MS2B1
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 560 0 0 {name=MS2B2
l=9.4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 460 1140 560 {}
N 1080 330 1080 430 {}
N 1080 330 1180 330 {}
N 1080 490 1080 530 {}
N 1080 560 1080 590 {}
N 1080 590 1080 700 {}
N 1040 460 1040 560 {}
N 1040 560 1040 640 {}
N 1180 460 1208 460 {}
N 1208 460 1208 480 {}
C {devices/lab_pin.sym} 1208 480 0 1 {name=lsb3 sig_type=std_logic lab=VSS}
N 1080 460 1108 460 {}
N 1108 460 1108 480 {}
C {devices/lab_pin.sym} 1108 480 0 1 {name=lsb4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 460 0 0 {name=MS3A1
l=9.4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 460 0 0 {name=MS3B1
l=9.4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 560 0 0 {name=MS3B2
l=9.4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1840 460 1840 560 {}
N 1780 330 1780 430 {}
N 1780 330 1880 330 {}
N 1780 490 1780 530 {}
N 1780 560 1780 590 {}
N 1780 590 1780 700 {}
N 1740 460 1740 560 {}
N 1740 560 1740 640 {}
N 1880 460 1908 460 {}
N 1908 460 1908 480 {}
C {devices/lab_pin.sym} 1908 480 0 1 {name=lsb5 sig_type=std_logic lab=VSS}
N 1780 460 1808 460 {}
N 1808 460 1808 480 {}
C {devices/lab_pin.sym} 1808 480 0 1 {name=lsb6 sig_type=std_logic lab=VSS}
N 580 0 1180 0 {}
N 1180 0 1880 0 {}
N 1880 0 2720 0 {}
N 2160 -260 2720 -260 {}
N 2720 -260 2720 -210 {}
N 2720 -210 2720 -180 {}
N 2100 -110 2680 -110 {}
N 2680 -180 2680 -110 {}
N 2720 -150 2720 0 {}
N 2720 0 2720 160 {}
N 2720 160 2720 210 {}
N 2680 240 2680 160 {}
N 2680 160 2720 160 {}
N 2720 270 2720 700 {}
N 2720 240 2748 240 {}
N 2748 240 2748 700 {}
N 2360 700 2720 700 {}
N 2720 700 2748 700 {}
N 2748 700 2948 700 {}
N 2720 0 2920 0 {}
N 2920 0 2920 210 {}
N 2920 270 2920 700 {}
N 2920 240 2948 240 {}
N 2948 240 2948 700 {}
N 2840 240 2880 240 {}
