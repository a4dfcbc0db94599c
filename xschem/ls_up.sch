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
C {devices/opin.sym} 2260 20 0 0 {name=p6 lab=out_h}
C {devices/ipin.sym} 0 -420 0 0 {name=p7 lab=pg}
C {devices/lab_pin.sym} 60 -380 0 0 {name=l1 sig_type=std_logic lab=run_h}
C {devices/lab_pin.sym} 60 -420 0 0 {name=l2 sig_type=std_logic lab=pg}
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
C {devices/lab_wire.sym} 280 20 0 0 {name=l3 sig_type=std_logic lab=in_b}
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
C {devices/lab_pin.sym} 440 220 0 0 {name=l4 sig_type=std_logic lab=in_l}
C {devices/lab_pin.sym} 640 220 0 0 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_wire.sym} 500 140 3 0 {name=l6 sig_type=std_logic lab=lat_a}
C {devices/lab_wire.sym} 700 140 3 0 {name=l7 sig_type=std_logic lab=lat_b}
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
C {devices/lab_pin.sym} 880 100 0 0 {name=l8 sig_type=std_logic lab=lat_b}
T {latch
wire} 830 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -160 0 0 {name=MPD
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.3/20: copy of the
core mirror, 1.5 nA} 960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -160 0 0 {name=MPDR
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.5: det high
while run_h is low} 1190 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MND1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 40 0 0 {name=MND2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.45:
VDDL gates} 1060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=MNDR
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.6: no path
in power-down} 860 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -160 0 0 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l10 sig_type=std_logic lab=run_h}
C {devices/lab_wire.sym} 1100 -60 0 0 {name=l11 sig_type=std_logic lab=det}
C {devices/lab_wire.sym} 1100 120 0 0 {name=l12 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 960 40 0 0 {name=l13 sig_type=std_logic lab=in_l}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1028 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1188 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 220 0 0 {name=l17 sig_type=std_logic lab=run_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -160 0 0 {name=MPK
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MNK
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/0.6: trips near
Vtn against 1.5 nA} 1340 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_wire.sym} 1320 -40 3 0 {name=l19 sig_type=std_logic lab=dk}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=det}
C {sg13g2_pr/cap_cpara.sym} 1400 160 0 0 {name=CP4
model=cparasitic C=1f
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -60 0 0 {name=MPA1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -60 0 0 {name=MPA2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -60 0 0 {name=MPA3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MNA1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MNA2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MNA3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {out_h low unless run_h (R1)
and one input high (R28)} 1560 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l21 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l22 sig_type=std_logic lab=run_h}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l23 sig_type=std_logic lab=dk}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l24 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l25 sig_type=std_logic lab=run_h}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l26 sig_type=std_logic lab=dk}
C {devices/lab_wire.sym} 1760 20 0 0 {name=l27 sig_type=std_logic lab=nd}
C {devices/lab_wire.sym} 1520 150 3 0 {name=l28 sig_type=std_logic lab=na}
C {devices/lab_wire.sym} 1520 250 3 0 {name=l29 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -60 0 0 {name=MPO
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1/0.5: drives 115 fF
in a few ns} 2040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MNO
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2140 160 0 0 {name=CP3
model=cparasitic C=3f
spiceprefix=X
}
T {output wire} 2150 230 0 0 0.2 0.2 {}
N 0 -380 60 -380 {}
N 1120 -160 1140 -160 {}
N 960 220 980 220 {}
N 1620 -60 1640 -60 {}
N 1460 200 1480 200 {}
N 0 -420 60 -420 {}
N 960 -160 980 -160 {}
N 1260 -160 1280 -160 {}
N 0 20 160 20 {}
N 160 -60 180 -60 {}
N 160 -60 160 20 {}
N 160 20 160 100 {}
N 160 100 180 100 {}
N 440 220 460 220 {}
N 960 40 980 40 {}
N 220 -30 220 20 {}
N 220 20 220 70 {}
N 220 20 300 20 {}
N 640 220 660 220 {}
N 1120 40 1140 40 {}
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
N 1020 40 1028 40 {}
N 1028 40 1028 100 {}
N 1180 40 1188 40 {}
N 1188 40 1188 100 {}
N 1020 250 1020 280 {}
N 1020 280 1020 380 {}
N 1020 220 1028 220 {}
N 1028 220 1028 280 {}
N 1020 280 1028 280 {}
N 1320 130 1320 160 {}
N 1320 160 1320 380 {}
N 1320 100 1328 100 {}
N 1328 100 1328 160 {}
N 1320 160 1328 160 {}
N 1400 190 1400 380 {}
N 1520 330 1520 350 {}
N 1520 350 1520 380 {}
N 1520 100 1528 100 {}
N 1528 100 1528 200 {}
N 1528 200 1528 300 {}
N 1528 300 1528 350 {}
N 1520 350 1528 350 {}
N 1520 200 1528 200 {}
N 1520 300 1528 300 {}
N 2020 130 2020 160 {}
N 2020 160 2020 380 {}
N 2020 100 2028 100 {}
N 2028 100 2028 160 {}
N 2020 160 2028 160 {}
N 2140 190 2140 380 {}
N 0 380 220 380 {}
N 220 380 380 380 {}
N 380 380 500 380 {}
N 500 380 700 380 {}
N 700 380 820 380 {}
N 820 380 1020 380 {}
N 1020 380 1320 380 {}
N 1320 380 1400 380 {}
N 1400 380 1520 380 {}
N 1520 380 2020 380 {}
N 2020 380 2140 380 {}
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
N 1020 -300 1020 -220 {}
N 1020 -220 1020 -190 {}
N 1020 -160 1028 -160 {}
N 1028 -220 1028 -160 {}
N 1020 -220 1028 -220 {}
N 1180 -300 1180 -220 {}
N 1180 -220 1180 -190 {}
N 1180 -160 1188 -160 {}
N 1188 -220 1188 -160 {}
N 1180 -220 1188 -220 {}
N 1320 -300 1320 -220 {}
N 1320 -220 1320 -190 {}
N 1320 -160 1328 -160 {}
N 1328 -220 1328 -160 {}
N 1320 -220 1328 -220 {}
N 1520 -120 1520 -90 {}
N 1520 -300 1520 -120 {}
N 1520 -60 1528 -60 {}
N 1528 -120 1528 -60 {}
N 1520 -120 1528 -120 {}
N 1680 -120 1680 -90 {}
N 1680 -300 1680 -120 {}
N 1680 -60 1688 -60 {}
N 1688 -120 1688 -60 {}
N 1680 -120 1688 -120 {}
N 1840 -120 1840 -90 {}
N 1840 -300 1840 -120 {}
N 1840 -60 1848 -60 {}
N 1848 -120 1848 -60 {}
N 1840 -120 1848 -120 {}
N 2020 -120 2020 -90 {}
N 2020 -300 2020 -120 {}
N 2020 -60 2028 -60 {}
N 2028 -120 2028 -60 {}
N 2020 -120 2028 -120 {}
N 0 -300 500 -300 {}
N 500 -300 700 -300 {}
N 700 -300 1020 -300 {}
N 1020 -300 1180 -300 {}
N 1180 -300 1320 -300 {}
N 1320 -300 1520 -300 {}
N 1520 -300 1680 -300 {}
N 1680 -300 1840 -300 {}
N 1840 -300 2020 -300 {}
N 540 -60 560 -60 {}
N 560 -60 560 0 {}
N 560 0 700 0 {}
N 700 -30 700 0 {}
N 700 0 700 100 {}
N 700 100 700 190 {}
N 700 100 820 100 {}
N 820 100 880 100 {}
N 820 100 820 130 {}
N 1460 -60 1480 -60 {}
N 1460 100 1480 100 {}
N 640 -60 660 -60 {}
N 640 -60 640 40 {}
N 500 40 640 40 {}
N 500 -30 500 40 {}
N 500 40 500 100 {}
N 500 100 500 190 {}
N 380 100 500 100 {}
N 380 100 380 130 {}
N 1020 -130 1020 -60 {}
N 1020 -60 1020 10 {}
N 1180 -130 1180 -60 {}
N 1180 -60 1180 10 {}
N 1020 -60 1100 -60 {}
N 1100 -60 1180 -60 {}
N 1260 100 1280 100 {}
N 1020 70 1020 120 {}
N 1020 120 1020 190 {}
N 1180 70 1180 120 {}
N 1020 120 1180 120 {}
N 1320 -130 1320 20 {}
N 1320 20 1320 70 {}
N 1320 20 1400 20 {}
N 1400 20 1400 130 {}
N 1780 -60 1800 -60 {}
N 1460 300 1480 300 {}
N 1520 -30 1520 20 {}
N 1520 20 1520 70 {}
N 1680 -30 1680 20 {}
N 1840 -30 1840 20 {}
N 1520 20 1680 20 {}
N 1680 20 1840 20 {}
N 1840 20 1960 20 {}
N 1960 -60 1980 -60 {}
N 1960 -60 1960 20 {}
N 1960 20 1960 100 {}
N 1960 100 1980 100 {}
N 1520 130 1520 170 {}
N 1520 230 1520 270 {}
N 2020 -30 2020 20 {}
N 2020 20 2020 70 {}
N 2020 20 2140 20 {}
N 2140 20 2260 20 {}
N 2140 20 2140 130 {}
