v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
startup.sch         Core kick, core_ok delay and headroom replica
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=en_h}
C {devices/ipin.sym} -400 20 0 0 {name=p4 lab=pd_h}
C {devices/ipin.sym} -400 60 0 0 {name=p5 lab=pg}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=core_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPS
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=st}
C {devices/lab_pin.sym} 20 50 1 1 {name=l0_d sig_type=std_logic lab=st}
N -20 0 -40 0 {lab=pg}
C {devices/lab_pin.sym} -40 0 0 0 {name=l0_g sig_type=std_logic lab=pg}
N 20 -30 20 -50 {lab=VDDH}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l0_s sig_type=std_logic lab=VDDH}
N 20 0 40 0 {lab=VDDH}
C {devices/lab_pin.sym} 40 0 0 1 {name=l0_b sig_type=std_logic lab=VDDH}
T {4/20: core current ends the kick} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CS
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
N 420 -30 420 -50 {lab=st}
C {devices/lab_pin.sym} 420 -50 3 1 {name=l1_c0 sig_type=std_logic lab=st}
N 420 30 420 50 {lab=VSS}
C {devices/lab_pin.sym} 420 50 1 1 {name=l1_c1 sig_type=std_logic lab=VSS}
T {sets kick length, swamps coupling from VDDH} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MSR
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 -30 860 -50 {lab=st}
C {devices/lab_pin.sym} 860 -50 3 1 {name=l2_d sig_type=std_logic lab=st}
N 820 0 800 0 {lab=pd_h}
C {devices/lab_pin.sym} 800 0 0 0 {name=l2_g sig_type=std_logic lab=pd_h}
N 860 30 860 50 {lab=VSS}
C {devices/lab_pin.sym} 860 50 1 1 {name=l2_s sig_type=std_logic lab=VSS}
N 860 0 880 0 {lab=VSS}
C {devices/lab_pin.sym} 880 0 0 1 {name=l2_b sig_type=std_logic lab=VSS}
T {sense reset in power-down} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPK
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 30 1280 50 {lab=kn}
C {devices/lab_pin.sym} 1280 50 1 1 {name=l3_d sig_type=std_logic lab=kn}
N 1240 0 1220 0 {lab=st}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3_g sig_type=std_logic lab=st}
N 1280 -30 1280 -50 {lab=VDDH}
C {devices/lab_pin.sym} 1280 -50 3 1 {name=l3_s sig_type=std_logic lab=VDDH}
N 1280 0 1300 0 {lab=VDDH}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l3_b sig_type=std_logic lab=VDDH}
T {low-threshold inverter, small gate} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNK
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 -30 1700 -50 {lab=kn}
C {devices/lab_pin.sym} 1700 -50 3 1 {name=l4_d sig_type=std_logic lab=kn}
N 1660 0 1640 0 {lab=st}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l4_g sig_type=std_logic lab=st}
N 1700 30 1700 50 {lab=VSS}
C {devices/lab_pin.sym} 1700 50 1 1 {name=l4_s sig_type=std_logic lab=VSS}
N 1700 0 1720 0 {lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l4_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MKE
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 230 20 210 {lab=pg}
C {devices/lab_pin.sym} 20 210 3 1 {name=l5_d sig_type=std_logic lab=pg}
N -20 260 -40 260 {lab=en_h}
C {devices/lab_pin.sym} -40 260 0 0 {name=l5_g sig_type=std_logic lab=en_h}
N 20 290 20 310 {lab=km}
C {devices/lab_pin.sym} 20 310 1 1 {name=l5_s sig_type=std_logic lab=km}
N 20 260 40 260 {lab=VSS}
C {devices/lab_pin.sym} 40 260 0 1 {name=l5_b sig_type=std_logic lab=VSS}
T {kick only while enabled} 60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1500 0 0 {name=MKK1
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 1470 -280 1450 {lab=km}
C {devices/lab_pin.sym} -280 1450 3 1 {name=lkk0_d sig_type=std_logic lab=km}
N -320 1500 -340 1500 {lab=kn}
C {devices/lab_pin.sym} -340 1500 0 0 {name=lkk0_g sig_type=std_logic lab=kn}
N -280 1530 -280 1550 {lab=kk1}
C {devices/lab_pin.sym} -280 1550 1 1 {name=lkk0_s sig_type=std_logic lab=kk1}
N -280 1500 -260 1500 {lab=VSS}
C {devices/lab_pin.sym} -260 1500 0 1 {name=lkk0_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 1500 0 0 {name=MKK2
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -100 1470 -100 1450 {lab=kk1}
C {devices/lab_pin.sym} -100 1450 3 1 {name=lkk1_d sig_type=std_logic lab=kk1}
N -140 1500 -160 1500 {lab=kn}
C {devices/lab_pin.sym} -160 1500 0 0 {name=lkk1_g sig_type=std_logic lab=kn}
N -100 1530 -100 1550 {lab=kk2}
C {devices/lab_pin.sym} -100 1550 1 1 {name=lkk1_s sig_type=std_logic lab=kk2}
N -100 1500 -80 1500 {lab=VSS}
C {devices/lab_pin.sym} -80 1500 0 1 {name=lkk1_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1500 0 0 {name=MKK3
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 1470 80 1450 {lab=kk2}
C {devices/lab_pin.sym} 80 1450 3 1 {name=lkk2_d sig_type=std_logic lab=kk2}
N 40 1500 20 1500 {lab=kn}
C {devices/lab_pin.sym} 20 1500 0 0 {name=lkk2_g sig_type=std_logic lab=kn}
N 80 1530 80 1550 {lab=kk3}
C {devices/lab_pin.sym} 80 1550 1 1 {name=lkk2_s sig_type=std_logic lab=kk3}
N 80 1500 100 1500 {lab=VSS}
C {devices/lab_pin.sym} 100 1500 0 1 {name=lkk2_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1500 0 0 {name=MKK4
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 1470 260 1450 {lab=kk3}
C {devices/lab_pin.sym} 260 1450 3 1 {name=lkk3_d sig_type=std_logic lab=kk3}
N 220 1500 200 1500 {lab=kn}
C {devices/lab_pin.sym} 200 1500 0 0 {name=lkk3_g sig_type=std_logic lab=kn}
N 260 1530 260 1550 {lab=kk4}
C {devices/lab_pin.sym} 260 1550 1 1 {name=lkk3_s sig_type=std_logic lab=kk4}
N 260 1500 280 1500 {lab=VSS}
C {devices/lab_pin.sym} 280 1500 0 1 {name=lkk3_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=MKK5
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 1470 440 1450 {lab=kk4}
C {devices/lab_pin.sym} 440 1450 3 1 {name=lkk4_d sig_type=std_logic lab=kk4}
N 400 1500 380 1500 {lab=kn}
C {devices/lab_pin.sym} 380 1500 0 0 {name=lkk4_g sig_type=std_logic lab=kn}
N 440 1530 440 1550 {lab=kk5}
C {devices/lab_pin.sym} 440 1550 1 1 {name=lkk4_s sig_type=std_logic lab=kk5}
N 440 1500 460 1500 {lab=VSS}
C {devices/lab_pin.sym} 460 1500 0 1 {name=lkk4_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MKK6
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 1470 620 1450 {lab=kk5}
C {devices/lab_pin.sym} 620 1450 3 1 {name=lkk5_d sig_type=std_logic lab=kk5}
N 580 1500 560 1500 {lab=kn}
C {devices/lab_pin.sym} 560 1500 0 0 {name=lkk5_g sig_type=std_logic lab=kn}
N 620 1530 620 1550 {lab=kk6}
C {devices/lab_pin.sym} 620 1550 1 1 {name=lkk5_s sig_type=std_logic lab=kk6}
N 620 1500 640 1500 {lab=VSS}
C {devices/lab_pin.sym} 640 1500 0 1 {name=lkk5_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1500 0 0 {name=MKK7
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 1470 800 1450 {lab=kk6}
C {devices/lab_pin.sym} 800 1450 3 1 {name=lkk6_d sig_type=std_logic lab=kk6}
N 760 1500 740 1500 {lab=kn}
C {devices/lab_pin.sym} 740 1500 0 0 {name=lkk6_g sig_type=std_logic lab=kn}
N 800 1530 800 1550 {lab=kk7}
C {devices/lab_pin.sym} 800 1550 1 1 {name=lkk6_s sig_type=std_logic lab=kk7}
N 800 1500 820 1500 {lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=lkk6_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1500 0 0 {name=MKK8
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 1470 980 1450 {lab=kk7}
C {devices/lab_pin.sym} 980 1450 3 1 {name=lkk7_d sig_type=std_logic lab=kk7}
N 940 1500 920 1500 {lab=kn}
C {devices/lab_pin.sym} 920 1500 0 0 {name=lkk7_g sig_type=std_logic lab=kn}
N 980 1530 980 1550 {lab=VSS}
C {devices/lab_pin.sym} 980 1550 1 1 {name=lkk7_s sig_type=std_logic lab=VSS}
N 980 1500 1000 1500 {lab=VSS}
C {devices/lab_pin.sym} 1000 1500 0 1 {name=lkk7_b sig_type=std_logic lab=VSS}
T {eight 0.5/50 in series: kick current limit, 0.5/400 in all} -300 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MPT
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 290 860 310 {lab=tm}
C {devices/lab_pin.sym} 860 310 1 1 {name=l7_d sig_type=std_logic lab=tm}
N 820 260 800 260 {lab=pg}
C {devices/lab_pin.sym} 800 260 0 0 {name=l7_g sig_type=std_logic lab=pg}
N 860 230 860 210 {lab=VDDH}
C {devices/lab_pin.sym} 860 210 3 1 {name=l7_s sig_type=std_logic lab=VDDH}
N 860 260 880 260 {lab=VDDH}
C {devices/lab_pin.sym} 880 260 0 1 {name=l7_b sig_type=std_logic lab=VDDH}
T {1/20: I_P/4 times core_ok} 900 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=CT
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
N 1260 230 1260 210 {lab=tm}
C {devices/lab_pin.sym} 1260 210 3 1 {name=l8_c0 sig_type=std_logic lab=tm}
N 1260 290 1260 310 {lab=VSS}
C {devices/lab_pin.sym} 1260 310 1 1 {name=l8_c1 sig_type=std_logic lab=VSS}
T {core_ok delay, core settles within 10 %} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MTR
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 230 1700 210 {lab=tm}
C {devices/lab_pin.sym} 1700 210 3 1 {name=l9_d sig_type=std_logic lab=tm}
N 1660 260 1640 260 {lab=kn}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l9_g sig_type=std_logic lab=kn}
N 1700 290 1700 310 {lab=VSS}
C {devices/lab_pin.sym} 1700 310 1 1 {name=l9_s sig_type=std_logic lab=VSS}
N 1700 260 1720 260 {lab=VSS}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l9_b sig_type=std_logic lab=VSS}
T {held while kicking} 1740 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MTRP
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 490 20 470 {lab=tm}
C {devices/lab_pin.sym} 20 470 3 1 {name=l10_d sig_type=std_logic lab=tm}
N -20 520 -40 520 {lab=pd_h}
C {devices/lab_pin.sym} -40 520 0 0 {name=l10_g sig_type=std_logic lab=pd_h}
N 20 550 20 570 {lab=VSS}
C {devices/lab_pin.sym} 20 570 1 1 {name=l10_s sig_type=std_logic lab=VSS}
N 20 520 40 520 {lab=VSS}
C {devices/lab_pin.sym} 40 520 0 1 {name=l10_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MPO
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 550 440 570 {lab=so}
C {devices/lab_pin.sym} 440 570 1 1 {name=l11_d sig_type=std_logic lab=so}
N 400 520 380 520 {lab=tm}
C {devices/lab_pin.sym} 380 520 0 0 {name=l11_g sig_type=std_logic lab=tm}
N 440 490 440 470 {lab=VDDH}
C {devices/lab_pin.sym} 440 470 3 1 {name=l11_s sig_type=std_logic lab=VDDH}
N 440 520 460 520 {lab=VDDH}
C {devices/lab_pin.sym} 460 520 0 1 {name=l11_b sig_type=std_logic lab=VDDH}
T {trip near VDDH/2 stretches the delay at 3.3 V} 480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MNO
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 490 860 470 {lab=so}
C {devices/lab_pin.sym} 860 470 3 1 {name=l12_d sig_type=std_logic lab=so}
N 820 520 800 520 {lab=tm}
C {devices/lab_pin.sym} 800 520 0 0 {name=l12_g sig_type=std_logic lab=tm}
N 860 550 860 570 {lab=VSS}
C {devices/lab_pin.sym} 860 570 1 1 {name=l12_s sig_type=std_logic lab=VSS}
N 860 520 880 520 {lab=VSS}
C {devices/lab_pin.sym} 880 520 0 1 {name=l12_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MPH
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 550 1280 570 {lab=hr}
C {devices/lab_pin.sym} 1280 570 1 1 {name=l13_d sig_type=std_logic lab=hr}
N 1240 520 1220 520 {lab=pg}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l13_g sig_type=std_logic lab=pg}
N 1280 490 1280 470 {lab=VDDH}
C {devices/lab_pin.sym} 1280 470 3 1 {name=l13_s sig_type=std_logic lab=VDDH}
N 1280 520 1300 520 {lab=VDDH}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l13_b sig_type=std_logic lab=VDDH}
T {1/20: headroom replica at I_P/4} 1320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MH1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 490 1700 470 {lab=hr}
C {devices/lab_pin.sym} 1700 470 3 1 {name=l14_d sig_type=std_logic lab=hr}
N 1660 520 1640 520 {lab=hr}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l14_g sig_type=std_logic lab=hr}
N 1700 550 1700 570 {lab=hm}
C {devices/lab_pin.sym} 1700 570 1 1 {name=l14_s sig_type=std_logic lab=hm}
N 1700 520 1720 520 {lab=VSS}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l14_b sig_type=std_logic lab=VSS}
T {0.5/20: two stacked diodes, taller than vref plus margin} 1740 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MH0
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 750 20 730 {lab=hm}
C {devices/lab_pin.sym} 20 730 3 1 {name=l15_d sig_type=std_logic lab=hm}
N -20 780 -40 780 {lab=hm}
C {devices/lab_pin.sym} -40 780 0 0 {name=l15_g sig_type=std_logic lab=hm}
N 20 810 20 830 {lab=VSS}
C {devices/lab_pin.sym} 20 830 1 1 {name=l15_s sig_type=std_logic lab=VSS}
N 20 780 40 780 {lab=VSS}
C {devices/lab_pin.sym} 40 780 0 1 {name=l15_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MHS
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 750 440 730 {lab=hs}
C {devices/lab_pin.sym} 440 730 3 1 {name=l16_d sig_type=std_logic lab=hs}
N 400 780 380 780 {lab=hm}
C {devices/lab_pin.sym} 380 780 0 0 {name=l16_g sig_type=std_logic lab=hm}
N 440 810 440 830 {lab=VSS}
C {devices/lab_pin.sym} 440 830 1 1 {name=l16_s sig_type=std_logic lab=VSS}
N 440 780 460 780 {lab=VSS}
C {devices/lab_pin.sym} 460 780 0 1 {name=l16_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MPHL
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 810 860 830 {lab=hs}
C {devices/lab_pin.sym} 860 830 1 1 {name=l17_d sig_type=std_logic lab=hs}
N 820 780 800 780 {lab=pg}
C {devices/lab_pin.sym} 800 780 0 0 {name=l17_g sig_type=std_logic lab=pg}
N 860 750 860 730 {lab=VDDH}
C {devices/lab_pin.sym} 860 730 3 1 {name=l17_s sig_type=std_logic lab=VDDH}
N 860 780 880 780 {lab=VDDH}
C {devices/lab_pin.sym} 880 780 0 1 {name=l17_b sig_type=std_logic lab=VDDH}
T {I_P/8 against the replica} 900 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=MPHC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 810 1280 830 {lab=hs}
C {devices/lab_pin.sym} 1280 830 1 1 {name=l18_d sig_type=std_logic lab=hs}
N 1240 780 1220 780 {lab=en_h}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l18_g sig_type=std_logic lab=en_h}
N 1280 750 1280 730 {lab=VDDH}
C {devices/lab_pin.sym} 1280 730 3 1 {name=l18_s sig_type=std_logic lab=VDDH}
N 1280 780 1300 780 {lab=VDDH}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l18_b sig_type=std_logic lab=VDDH}
T {power-down clamps} 1320 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 780 0 0 {name=MNHC
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 750 1700 730 {lab=hr}
C {devices/lab_pin.sym} 1700 730 3 1 {name=l19_d sig_type=std_logic lab=hr}
N 1660 780 1640 780 {lab=pd_h}
C {devices/lab_pin.sym} 1640 780 0 0 {name=l19_g sig_type=std_logic lab=pd_h}
N 1700 810 1700 830 {lab=VSS}
C {devices/lab_pin.sym} 1700 830 1 1 {name=l19_s sig_type=std_logic lab=VSS}
N 1700 780 1720 780 {lab=VSS}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l19_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MNHC0
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1010 20 990 {lab=hm}
C {devices/lab_pin.sym} 20 990 3 1 {name=l20_d sig_type=std_logic lab=hm}
N -20 1040 -40 1040 {lab=pd_h}
C {devices/lab_pin.sym} -40 1040 0 0 {name=l20_g sig_type=std_logic lab=pd_h}
N 20 1070 20 1090 {lab=VSS}
C {devices/lab_pin.sym} 20 1090 1 1 {name=l20_s sig_type=std_logic lab=VSS}
N 20 1040 40 1040 {lab=VSS}
C {devices/lab_pin.sym} 40 1040 0 1 {name=l20_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MPN1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 1070 440 1090 {lab=nn}
C {devices/lab_pin.sym} 440 1090 1 1 {name=l21_d sig_type=std_logic lab=nn}
N 400 1040 380 1040 {lab=so}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l21_g sig_type=std_logic lab=so}
N 440 1010 440 990 {lab=VDDH}
C {devices/lab_pin.sym} 440 990 3 1 {name=l21_s sig_type=std_logic lab=VDDH}
N 440 1040 460 1040 {lab=VDDH}
C {devices/lab_pin.sym} 460 1040 0 1 {name=l21_b sig_type=std_logic lab=VDDH}
T {core_ok NOR, weak pull-up rides out ramp glitches} 480 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MPN2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 1070 860 1090 {lab=core_ok}
C {devices/lab_pin.sym} 860 1090 1 1 {name=l22_d sig_type=std_logic lab=core_ok}
N 820 1040 800 1040 {lab=hs}
C {devices/lab_pin.sym} 800 1040 0 0 {name=l22_g sig_type=std_logic lab=hs}
N 860 1010 860 990 {lab=nn}
C {devices/lab_pin.sym} 860 990 3 1 {name=l22_s sig_type=std_logic lab=nn}
N 860 1040 880 1040 {lab=VDDH}
C {devices/lab_pin.sym} 880 1040 0 1 {name=l22_b sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MNN1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 1010 1280 990 {lab=core_ok}
C {devices/lab_pin.sym} 1280 990 3 1 {name=l23_d sig_type=std_logic lab=core_ok}
N 1240 1040 1220 1040 {lab=so}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l23_g sig_type=std_logic lab=so}
N 1280 1070 1280 1090 {lab=VSS}
C {devices/lab_pin.sym} 1280 1090 1 1 {name=l23_s sig_type=std_logic lab=VSS}
N 1280 1040 1300 1040 {lab=VSS}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l23_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=MNN2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 1010 1700 990 {lab=core_ok}
C {devices/lab_pin.sym} 1700 990 3 1 {name=l24_d sig_type=std_logic lab=core_ok}
N 1660 1040 1640 1040 {lab=hs}
C {devices/lab_pin.sym} 1640 1040 0 0 {name=l24_g sig_type=std_logic lab=hs}
N 1700 1070 1700 1090 {lab=VSS}
C {devices/lab_pin.sym} 1700 1090 1 1 {name=l24_s sig_type=std_logic lab=VSS}
N 1700 1040 1720 1040 {lab=VSS}
C {devices/lab_pin.sym} 1720 1040 0 1 {name=l24_b sig_type=std_logic lab=VSS}
