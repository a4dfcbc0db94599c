v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ptat_core.sch       PTAT loop with triode MOS resistor and clamps
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -260 0 1 {name=p1 lab=VDDH}
C {devices/iopin.sym} -40 420 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 300 0 0 {name=p4 lab=pd_h}
C {devices/ipin.sym} -40 360 0 0 {name=p5 lab=vg}
C {devices/iopin.sym} -40 -110 0 1 {name=p6 lab=pg}
C {devices/opin.sym} 2400 20 0 0 {name=p7 lab=nb}
C {devices/opin.sym} 2400 -40 0 0 {name=p8 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -180 0 0 {name=MP1
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 100 0 0 {name=M1
l=25u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 380 -60 3 0 {name=l1 sig_type=std_logic lab=nb}
T {4/25: loop device 100 um2 (R10)} 400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 100 0 0 {name=MNC1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 110 100 0 0 {name=l2 sig_type=std_logic lab=pd_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M2
l=5u
w=19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {19/5: 24x density step,
VDS(MR) = VT ln 24} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -180 0 0 {name=MP2A
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -180 0 0 {name=MP2B
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {4/20: mirror unit I_P,
long L for line} 840 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 100 0 1 {name=M4
l=5u
w=19u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -180 0 0 {name=MP3
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=M3
l=25u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1460 -60 3 0 {name=l3 sig_type=std_logic lab=c}
T {second pair, same sizes (R10)} 1480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 100 0 0 {name=MNC2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 100 0 0 {name=l4 sig_type=std_logic lab=pd_h}
C {devices/lab_wire.sym} 760 200 0 0 {name=l5 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 890 280 0 0 {name=MR
l=60u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 280 0 0 {name=l6 sig_type=std_logic lab=vg}
T {0.5/60: triode MOS resistor,
overdrive > 0.3 V} 930 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 280 0 0 {name=MNC3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 280 0 0 {name=l7 sig_type=std_logic lab=pd_h}
T {power-down clamps} 1120 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -180 0 0 {name=MPB
l=20u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {3/20: I_S = 0.75 I_P into the vco diode} 1880 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 -180 2 0 {name=CPG
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
T {pg follows fast VDDH steps; top plate on pg,
so the bottom plate loads VDDH, not pg} 2060 -100 0 0 0.2 0.2 {}
T {mirror gate line} 0 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -60 0 0 {name=MCNB
l=1.5u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l30 sig_type=std_logic lab=VDDH}
T {0.8/1.5 gate on nb, channel on VDDH: about 7 fF;
VDDH ramps push C S into nb, which cancels the drawn
core's lag of pg and of the stack gates} 560 -110 0 0 0.2 0.2 {}
N 380 -210 380 -180 {}
N 380 -260 380 -210 {}
N 340 -180 340 -110 {}
N 380 100 380 130 {}
N 380 130 380 420 {}
N 380 -150 380 20 {}
N 380 20 380 70 {}
N 320 100 340 100 {}
N 320 20 320 100 {}
N 320 20 380 20 {}
N 180 100 180 130 {}
N 180 130 180 420 {}
N 180 20 180 70 {}
N 180 20 320 20 {}
N 110 100 140 100 {}
N 380 20 540 20 {}
N 540 20 540 100 {}
N 540 100 580 100 {}
N 620 -110 620 70 {}
N 820 -210 820 -180 {}
N 820 -260 820 -210 {}
N 780 -180 780 -110 {}
N 820 -150 820 -110 {}
N 1020 -210 1020 -180 {}
N 1020 -260 1020 -210 {}
N 980 -180 980 -110 {}
N 1020 -150 1020 -110 {}
N 1200 -110 1200 70 {}
N 1460 -210 1460 -180 {}
N 1460 -260 1460 -210 {}
N 1420 -180 1420 -110 {}
N 1460 100 1460 130 {}
N 1460 130 1460 420 {}
N 1460 -150 1460 20 {}
N 1460 20 1460 70 {}
N 1240 100 1400 100 {}
N 1400 100 1420 100 {}
N 1400 20 1400 100 {}
N 1400 20 1460 20 {}
N 1660 100 1660 130 {}
N 1660 130 1660 420 {}
N 1460 20 1660 20 {}
N 1660 20 1660 70 {}
N 1590 100 1620 100 {}
N 620 130 620 200 {}
N 620 200 910 200 {}
N 910 200 1100 200 {}
N 1100 200 1200 200 {}
N 1200 130 1200 200 {}
N 620 100 628 100 {}
N 628 100 628 160 {}
N 628 160 700 160 {}
N 700 160 1192 160 {}
N 1192 100 1192 160 {}
N 1192 100 1200 100 {}
N 700 160 700 420 {}
N 910 280 910 310 {}
N 910 310 910 420 {}
N 910 200 910 250 {}
N 840 280 870 280 {}
N 1100 280 1100 310 {}
N 1100 310 1100 420 {}
N 1100 200 1100 250 {}
N 1030 280 1060 280 {}
N 1860 -210 1860 -180 {}
N 1860 -260 1860 -210 {}
N 1820 -180 1820 -110 {}
N 1860 -150 1860 -40 {}
N 1860 -40 2400 -40 {}
N 2040 -260 2040 -210 {}
N 2040 -150 2040 -110 {}
N -40 -110 340 -110 {}
N 340 -110 620 -110 {}
N 620 -110 780 -110 {}
N 780 -110 820 -110 {}
N 820 -110 980 -110 {}
N 980 -110 1020 -110 {}
N 1020 -110 1200 -110 {}
N 1200 -110 1420 -110 {}
N 1420 -110 1820 -110 {}
N 1820 -110 2040 -110 {}
N -40 -260 380 -260 {}
N 380 -260 820 -260 {}
N 820 -260 1020 -260 {}
N 1020 -260 1460 -260 {}
N 1460 -260 1860 -260 {}
N 1860 -260 2040 -260 {}
N -40 420 180 420 {}
N 180 420 380 420 {}
N 380 420 700 420 {}
N 700 420 910 420 {}
N 910 420 1100 420 {}
N 1100 420 1460 420 {}
N 1460 420 1660 420 {}
N 1660 420 1680 420 {}
N 380 -60 480 -60 {}
N 520 -90 520 -60 {}
N 520 -60 520 -30 {}
