v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ls_down.sch         Run signal from VDDH down to VDDL
------------------------------------------------------------} -20 -380 0 0 0.4 0.4 {}
T {Written by scripts/draw_leaves.py} -20 -240 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 20 0 0 {name=p1 lab=run_h}
C {devices/iopin.sym} 0 -200 0 1 {name=p2 lab=VDDL}
C {devices/iopin.sym} 0 300 0 1 {name=p3 lab=VSS}
C {devices/opin.sym} 760 20 0 0 {name=p4 lab=run_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/0.5: gate sees VDDH,
off while run_h is
above VDDL} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.6: gate
sees VDDH} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -60 0 0 {name=MP2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {output inverter} 560 160 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 20 0 0 {name=l1 sig_type=std_logic lab=run_b}
C {sg13g2_pr/cap_cpara.sym} 360 180 0 0 {name=CP1
model=cparasitic C=2f
spiceprefix=X
}
T {local wire} 370 230 0 0 0.2 0.2 {}
N 160 -60 180 -60 {}
N 160 -60 160 20 {}
N 160 20 160 100 {}
N 160 100 180 100 {}
N 0 20 160 20 {}
N 220 -30 220 20 {}
N 220 20 220 70 {}
N 480 -60 500 -60 {}
N 480 -60 480 20 {}
N 480 20 480 100 {}
N 480 100 500 100 {}
N 220 20 360 20 {}
N 360 20 480 20 {}
N 360 20 360 150 {}
N 220 -120 220 -90 {}
N 220 -200 220 -120 {}
N 220 -60 228 -60 {}
N 228 -120 228 -60 {}
N 220 -120 228 -120 {}
N 540 -120 540 -90 {}
N 540 -200 540 -120 {}
N 540 -60 548 -60 {}
N 548 -120 548 -60 {}
N 540 -120 548 -120 {}
N 0 -200 220 -200 {}
N 220 -200 540 -200 {}
N 220 130 220 160 {}
N 220 160 220 300 {}
N 220 100 228 100 {}
N 228 100 228 160 {}
N 220 160 228 160 {}
N 540 130 540 160 {}
N 540 160 540 300 {}
N 540 100 548 100 {}
N 548 100 548 160 {}
N 540 160 548 160 {}
N 360 210 360 300 {}
N 0 300 220 300 {}
N 220 300 360 300 {}
N 360 300 540 300 {}
N 540 -30 540 20 {}
N 540 20 540 70 {}
N 540 20 760 20 {}
