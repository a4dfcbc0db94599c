v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_bias.sch        Ring bias mirror and run_b inverter
------------------------------------------------------------} -20 -520 0 0 0.4 0.4 {}
T {Written by scripts/draw_leaves.py} -20 -380 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 140 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} 0 -340 0 0 {name=p2 lab=run_l}
C {devices/iopin.sym} 0 -260 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} 0 400 0 1 {name=p4 lab=VSS}
C {devices/opin.sym} 900 480 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} 900 40 0 0 {name=p6 lab=run_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 1 {name=MNB
l=20u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {20/20: I_S diode,
400 um2, weighs on
both ring currents,
never clamped (R6)} 10 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNM
l=20u
w=11u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {11/20: I_S/2 to the
PMOS diode, so pbias
settles before core_ok} 240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MPB
l=14u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {7/14: diode at I_S/2, 98 um2
for a fast pbias, never
clamped (R6)} 440 -30 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 200 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -100 0 0 {name=MRP
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=MRN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {run_b for the
bypass devices} 680 250 0 0 0.2 0.2 {}
N 0 140 180 140 {}
N 180 140 240 140 {}
N 240 140 240 200 {}
N 180 140 180 170 {}
N 220 200 240 200 {}
N 240 200 380 200 {}
N 172 200 180 200 {}
N 172 200 172 260 {}
N 172 260 180 260 {}
N 180 230 180 260 {}
N 180 260 180 400 {}
N 420 200 428 200 {}
N 428 200 428 260 {}
N 420 260 428 260 {}
N 420 230 420 260 {}
N 420 260 420 400 {}
N 660 200 668 200 {}
N 668 200 668 260 {}
N 660 260 668 260 {}
N 660 230 660 260 {}
N 660 260 660 400 {}
N 0 400 180 400 {}
N 180 400 420 400 {}
N 420 400 660 400 {}
N 360 -100 380 -100 {}
N 360 -100 360 -40 {}
N 360 -40 420 -40 {}
N 420 -70 420 -40 {}
N 420 -40 420 40 {}
N 420 40 420 170 {}
N 420 40 500 40 {}
N 500 40 500 480 {}
N 500 480 900 480 {}
N 420 -100 428 -100 {}
N 428 -160 428 -100 {}
N 420 -160 428 -160 {}
N 420 -160 420 -130 {}
N 420 -260 420 -160 {}
N 660 -100 668 -100 {}
N 668 -160 668 -100 {}
N 660 -160 668 -160 {}
N 660 -160 660 -130 {}
N 660 -260 660 -160 {}
N 0 -260 420 -260 {}
N 420 -260 660 -260 {}
N 0 -340 600 -340 {}
N 600 -340 600 -100 {}
N 600 -100 600 200 {}
N 600 200 620 200 {}
N 600 -100 620 -100 {}
N 660 -70 660 40 {}
N 660 40 660 170 {}
N 660 40 900 40 {}
