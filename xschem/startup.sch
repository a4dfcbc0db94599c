v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
startup.sch         Core kick, core_ok delay, headroom and VDDH slew sense
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -260 0 1 {name=p1 lab=VDDH}
C {devices/iopin.sym} 80 760 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 80 360 0 0 {name=p3 lab=en_h}
C {devices/ipin.sym} 80 420 0 0 {name=p4 lab=pd_h}
C {devices/ipin.sym} 80 -110 0 0 {name=p5 lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MPS
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {4/20: core current ends the kick} 260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 20 0 0 {name=CS
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 20 0 0 {name=MSR
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 300 -40 0 0 {name=l1 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 370 20 0 0 {name=l2 sig_type=std_logic lab=pd_h}
T {kick length,
swamps VDDH coupling} 232 90 0 0 0.2 0.2 {}
T {sense reset in power-down} 470 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 0 {name=MPK
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 20 0 0 {name=MNK
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {low-threshold inverter, small gate} 700 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 20 0 0 {name=MKK1
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 660 0 0 {name=l3 sig_type=std_logic lab=en_h}
T {kick only while enabled, at the foot:
pg sees one 0.5 um drain of the kick} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=MKK2
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 60 0 0 {name=l4 sig_type=std_logic lab=kk1}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 180 0 0 {name=MKK3
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 140 0 0 {name=l5 sig_type=std_logic lab=kk2}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MKK4
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 220 0 0 {name=l6 sig_type=std_logic lab=kk3}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 340 0 0 {name=MKK5
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 300 0 0 {name=l7 sig_type=std_logic lab=kk4}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 420 0 0 {name=MKK6
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 380 0 0 {name=l8 sig_type=std_logic lab=kk5}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 500 0 0 {name=MKK7
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 460 0 0 {name=l9 sig_type=std_logic lab=kk6}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 580 0 0 {name=MKK8
l=50u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 540 0 0 {name=l10 sig_type=std_logic lab=kk7}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 660 0 0 {name=MKE
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 980 620 0 0 {name=l11 sig_type=std_logic lab=km}
C {devices/lab_wire.sym} 760 -40 0 0 {name=l12 sig_type=std_logic lab=kn}
T {eight 0.5/50 in series: kick current limit, 0.5/400 in all} 1040 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -180 0 0 {name=MPT
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1/20: I_P/4 times core_ok} 1420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 120 0 0 {name=MTR
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {held while kicking} 1420 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 120 0 0 {name=CT
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 120 0 0 {name=MTRP
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1460 20 0 0 {name=l13 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l14 sig_type=std_logic lab=pd_h}
T {14x14: core_ok delay,
core settles within 10 %} 1550 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -180 0 0 {name=MPO
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 120 0 0 {name=MNO
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 20 2 0 {name=l15 sig_type=std_logic lab=so}
T {trip near VDDH/2 stretches the delay at 3.3 V} 2020 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -180 0 0 {name=MPH
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1/20: headroom replica at I_P/4} 2420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 40 0 0 {name=MH1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 180 0 0 {name=MH0
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 2380 -100 3 0 {name=l16 sig_type=std_logic lab=hr}
T {0.5/20: two stacked diodes,
taller than vref plus margin} 2400 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 40 0 0 {name=MNHC
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2510 40 0 0 {name=l17 sig_type=std_logic lab=pd_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 240 0 0 {name=MNHC0
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 2460 110 0 0 {name=l18 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 2650 240 0 0 {name=l19 sig_type=std_logic lab=pd_h}
T {power-down clamps} 2760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -180 0 0 {name=MPHL
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {I_P/8 against the replica} 2980 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -180 0 0 {name=MPHC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3070 -180 0 0 {name=l20 sig_type=std_logic lab=en_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 180 0 0 {name=MHS
l=20u
w=0.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 2940 60 3 0 {name=l21 sig_type=std_logic lab=hs}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -180 0 0 {name=MPN1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -60 0 0 {name=MPN2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 3340 -120 3 0 {name=l22 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 3260 -180 0 0 {name=l23 sig_type=std_logic lab=so}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 120 0 0 {name=MNN2
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 120 0 0 {name=MNN1
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 120 0 0 {name=l24 sig_type=std_logic lab=so}
C {devices/opin.sym} 3720 20 0 0 {name=p6 lab=core_ok}
T {core_ok NOR, weak pull-up
rides out ramp glitches} 3380 -138 0 0 0.2 0.2 {}
T {0.75/20: 3/8 I_P, four times MPHL} 2980 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 200 0 0 {name=MPFU
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1/20: pull-up, I_P/4} 3800 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3780 150 0 1 {name=l101 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 3720 200 0 0 {name=l102 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 420 0 0 {name=MFD
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2/5: opens as f falls below VSS, strong enough
to pull fo under a falling VDDH} 3800 410 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3780 300 0 0 {name=l103 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 3720 420 0 0 {name=l104 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 3808 420 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 620 0 0 {name=MFS
l=40u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/40: holds f at about 30 mV} 3800 610 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3780 520 0 0 {name=l106 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 3720 620 0 0 {name=l107 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 3780 700 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3920 520 0 0 {name=CF
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
T {7x7: 75 fF, fall trip near 0.07 V/us} 3950 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 580 0 1 {name=l109 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 200 0 0 {name=MPFC
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {power-down clamp of fo} 4100 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4080 150 0 1 {name=l110 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 4000 200 0 0 {name=l111 sig_type=std_logic lab=en_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 200 0 0 {name=MPFI
l=0.5u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {3/0.5: wide, trips near VDDH - 0.25 V} 4320 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4300 150 0 1 {name=l112 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 420 0 0 {name=MNFI
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/10: I_P/2 sink, no static current at rest} 4320 410 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4300 320 0 0 {name=l113 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 4240 420 0 0 {name=l114 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 4300 480 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 420 0 0 {name=MNFC
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {power-down clamp of fd} 4520 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4420 420 0 0 {name=l116 sig_type=std_logic lab=pd_h}
C {devices/lab_pin.sym} 4500 480 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {VDDH fall sense: CF draws CF S out of f; past the trip f falls below VSS,
MFD opens exponentially and pulls fo down, and fd rises} 3700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 200 0 0 {name=MPRU
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5/20: pull-up, I_P/8} 4880 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4860 150 0 1 {name=l118 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 4800 200 0 0 {name=l119 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 420 0 0 {name=MRD
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1/20: closes as r rises} 4880 410 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4860 300 0 0 {name=l120 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 4800 420 0 0 {name=l121 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 4888 420 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 620 0 0 {name=MRS
l=20u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2/20: sinks up to I_P from r} 4880 610 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4860 520 0 0 {name=l123 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 4800 620 0 0 {name=l124 sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 4860 700 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5000 520 0 0 {name=CR
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X
}
T {8x8: 0.1 pF, rise trip near 0.15 V/us} 5030 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5000 580 0 1 {name=l126 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 5140 420 0 0 {name=MNRC
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {power-down clamp of ro} 5180 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5080 420 0 0 {name=l127 sig_type=std_logic lab=pd_h}
C {devices/lab_pin.sym} 5160 480 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {VDDH rise sense: CR pushes CR S into r; past the trip r rises,
MRD closes and MPRU pulls ro up} 4780 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 420 0 0 {name=MNN3
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5/0.6: core_ok low on a fall; run_l then resets
the sequencer, so the count starts afresh} 5380 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5420 370 0 1 {name=l129 sig_type=std_logic lab=core_ok}
C {devices/lab_pin.sym} 5360 420 0 0 {name=l130 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 5420 470 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5620 420 0 0 {name=MNN4
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {on a rise} 5600 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5640 370 0 1 {name=l132 sig_type=std_logic lab=core_ok}
C {devices/lab_pin.sym} 5580 420 0 0 {name=l133 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 5640 470 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5300 300 0 0 {name=CRO
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5300 360 0 1 {name=l190 sig_type=std_logic lab=VDDH}
T {3x3: 14 fF, a rise pushes ro up at once} 5330 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 620 0 0 {name=MFK
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {f to VSS while kicking} 3560 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3640 620 0 0 {name=l191 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 3700 700 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 620 0 0 {name=MRK
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {r to VSS while kicking} 4640 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4720 620 0 0 {name=l193 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 4780 700 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 200 0 0 {name=MPEB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 420 0 0 {name=MNEB
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 150 0 1 {name=l195 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 6020 480 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5920 310 0 0 {name=l197 sig_type=std_logic lab=en_h}
C {devices/lab_wire.sym} 6080 310 0 0 {name=l198 sig_type=std_logic lab=enb}
T {0.5/0.5 over 0.5/0.6: en_h inverted} 5900 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 420 0 0 {name=MSE
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6220 300 0 1 {name=l199 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 6220 480 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {2/0.6: st to VSS within tens of ns of en falling,
ahead of pd_h, so every low of en arms the kick} 6160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6360 200 0 0 {name=MPCH
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6380 150 0 1 {name=l201 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 6300 200 0 0 {name=l202 sig_type=std_logic lab=enb}
T {0.5/0.5: holds pcs at VDDH while en is high,
so that it never floats} 6280 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 200 0 0 {name=MPCT
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 320 0 0 {name=MPCE
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 150 0 1 {name=l203 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 6540 200 0 0 {name=l204 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 6540 320 0 0 {name=l205 sig_type=std_logic lab=en_h}
C {devices/lab_wire.sym} 6620 260 0 0 {name=l206 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 6620 400 0 1 {name=l207 sig_type=std_logic lab=pg}
T {1/0.5 each: pg to VDDH only while en is low
and once the timer is cleared (kn high)} 6740 170 0 0 0.2 0.2 {}
T {en low: kick re-armed and timer cleared before the core stops} 5920 600 0 0 0.2 0.2 {}
N 220 -210 220 -180 {}
N 220 -260 220 -210 {}
N 180 -180 180 -110 {}
N 440 20 440 50 {}
N 440 50 440 760 {}
N 220 -150 220 -40 {}
N 220 -40 220 -10 {}
N 220 50 220 760 {}
N 220 -40 440 -40 {}
N 440 -40 440 -10 {}
N 370 20 400 20 {}
N 660 -210 660 -180 {}
N 660 -260 660 -210 {}
N 660 20 660 50 {}
N 660 50 660 760 {}
N 600 -180 620 -180 {}
N 600 -180 600 -40 {}
N 600 -40 600 20 {}
N 600 20 620 20 {}
N 440 -40 600 -40 {}
N 660 -150 660 -40 {}
N 660 -40 660 -10 {}
N 980 -110 980 -10 {}
N 920 20 940 20 {}
N 920 20 920 100 {}
N 980 50 980 70 {}
N 920 100 940 100 {}
N 980 130 980 150 {}
N 920 180 940 180 {}
N 980 210 980 230 {}
N 920 260 940 260 {}
N 980 290 980 310 {}
N 920 340 940 340 {}
N 980 370 980 390 {}
N 920 420 940 420 {}
N 980 450 980 470 {}
N 920 500 940 500 {}
N 980 530 980 550 {}
N 920 580 940 580 {}
N 980 610 980 630 {}
N 900 660 940 660 {}
N 980 690 980 730 {}
N 980 730 980 760 {}
N 980 20 988 20 {}
N 980 100 988 100 {}
N 980 180 988 180 {}
N 980 260 988 260 {}
N 980 340 988 340 {}
N 980 420 988 420 {}
N 980 500 988 500 {}
N 980 580 988 580 {}
N 980 660 988 660 {}
N 988 20 988 100 {}
N 988 100 988 180 {}
N 988 180 988 260 {}
N 988 260 988 340 {}
N 988 340 988 420 {}
N 988 420 988 500 {}
N 988 500 988 580 {}
N 988 580 988 660 {}
N 988 660 988 730 {}
N 980 730 988 730 {}
N 920 100 920 180 {}
N 920 180 920 260 {}
N 920 260 920 340 {}
N 920 340 920 420 {}
N 920 420 920 500 {}
N 920 500 920 580 {}
N 660 -40 840 -40 {}
N 840 -40 840 100 {}
N 840 100 920 100 {}
N 1380 -210 1380 -180 {}
N 1380 -260 1380 -210 {}
N 1340 -180 1340 -110 {}
N 1380 120 1380 150 {}
N 1380 150 1380 760 {}
N 840 -40 1280 -40 {}
N 1280 -40 1280 120 {}
N 1280 120 1340 120 {}
N 1740 120 1740 150 {}
N 1740 150 1740 760 {}
N 1380 -150 1380 20 {}
N 1380 20 1380 90 {}
N 1380 20 1540 20 {}
N 1540 20 1540 90 {}
N 1540 150 1540 760 {}
N 1540 20 1740 20 {}
N 1740 20 1740 90 {}
N 1680 120 1700 120 {}
N 1980 -210 1980 -180 {}
N 1980 -260 1980 -210 {}
N 1980 120 1980 150 {}
N 1980 150 1980 760 {}
N 1920 -180 1940 -180 {}
N 1920 -180 1920 20 {}
N 1920 20 1920 120 {}
N 1920 120 1940 120 {}
N 1740 20 1920 20 {}
N 1980 -150 1980 20 {}
N 1980 20 1980 90 {}
N 1980 20 2060 20 {}
N 2380 -210 2380 -180 {}
N 2380 -260 2380 -210 {}
N 2340 -180 2340 -110 {}
N 2380 -150 2380 -60 {}
N 2380 -60 2380 -20 {}
N 2380 -20 2380 10 {}
N 2320 40 2340 40 {}
N 2320 -20 2320 40 {}
N 2320 -20 2380 -20 {}
N 2380 70 2380 110 {}
N 2380 110 2380 150 {}
N 2320 180 2340 180 {}
N 2320 110 2320 180 {}
N 2320 110 2380 110 {}
N 2380 180 2380 210 {}
N 2380 210 2380 240 {}
N 2380 240 2380 760 {}
N 2380 40 2388 40 {}
N 2388 40 2388 240 {}
N 2380 240 2388 240 {}
N 2580 40 2580 70 {}
N 2580 70 2580 760 {}
N 2380 -60 2580 -60 {}
N 2580 -60 2580 10 {}
N 2510 40 2540 40 {}
N 2720 240 2720 270 {}
N 2720 270 2720 760 {}
N 2380 110 2720 110 {}
N 2720 110 2720 210 {}
N 2650 240 2680 240 {}
N 2940 -210 2940 -180 {}
N 2940 -260 2940 -210 {}
N 2900 -180 2900 -110 {}
N 3140 -210 3140 -180 {}
N 3140 -260 3140 -210 {}
N 3070 -180 3100 -180 {}
N 2940 180 2940 210 {}
N 2940 210 2940 760 {}
N 2940 -150 2940 -60 {}
N 2940 -60 2940 150 {}
N 3140 -150 3140 -60 {}
N 2720 110 2860 110 {}
N 2860 110 2860 180 {}
N 2860 180 2900 180 {}
N 3340 -210 3340 -180 {}
N 3340 -260 3340 -230 {}
N 3340 -230 3340 -210 {}
N 3340 -60 3348 -60 {}
N 3348 -230 3348 -60 {}
N 3340 -230 3348 -230 {}
N 3340 -150 3340 -90 {}
N 3260 -180 3300 -180 {}
N 2940 -60 3140 -60 {}
N 3140 -60 3280 -60 {}
N 3280 -60 3300 -60 {}
N 3280 -60 3280 120 {}
N 3340 120 3340 150 {}
N 3340 150 3340 760 {}
N 3580 120 3580 150 {}
N 3580 150 3580 760 {}
N 3280 120 3300 120 {}
N 3500 120 3540 120 {}
N 3340 -30 3340 20 {}
N 3340 20 3340 90 {}
N 3340 20 3580 20 {}
N 3580 20 3580 90 {}
N 3580 20 3720 20 {}
N 80 -110 180 -110 {}
N 180 -110 980 -110 {}
N 980 -110 1340 -110 {}
N 1340 -110 2340 -110 {}
N 2340 -110 2900 -110 {}
N 80 -260 220 -260 {}
N 220 -260 660 -260 {}
N 660 -260 1380 -260 {}
N 1380 -260 1980 -260 {}
N 1980 -260 2380 -260 {}
N 2380 -260 2940 -260 {}
N 2940 -260 3140 -260 {}
N 3140 -260 3340 -260 {}
N 3340 -260 3400 -260 {}
N 80 760 220 760 {}
N 220 760 440 760 {}
N 440 760 660 760 {}
N 660 760 980 760 {}
N 980 760 1380 760 {}
N 1380 760 1540 760 {}
N 1540 760 1740 760 {}
N 1740 760 1980 760 {}
N 1980 760 2380 760 {}
N 2380 760 2580 760 {}
N 2580 760 2720 760 {}
N 2720 760 2940 760 {}
N 2940 760 3340 760 {}
N 3340 760 3580 760 {}
N 3580 760 3620 760 {}
N 3780 150 3780 170 {}
N 3780 170 3780 200 {}
N 3720 200 3740 200 {}
N 3780 230 3780 390 {}
N 3720 420 3740 420 {}
N 3780 420 3808 420 {}
N 3780 450 3780 590 {}
N 3720 620 3740 620 {}
N 3780 620 3780 650 {}
N 3780 650 3780 700 {}
N 3920 490 3920 470 {}
N 3780 470 3920 470 {}
N 3920 550 3920 580 {}
N 4080 150 4080 170 {}
N 4080 170 4080 200 {}
N 4000 200 4040 200 {}
N 4080 230 4080 300 {}
N 3780 300 4080 300 {}
N 4300 150 4300 170 {}
N 4300 170 4300 200 {}
N 4260 200 4220 200 {}
N 4220 200 4220 300 {}
N 4080 300 4220 300 {}
N 4300 230 4300 390 {}
N 4240 420 4260 420 {}
N 4300 420 4300 450 {}
N 4300 450 4300 480 {}
N 4500 390 4500 320 {}
N 4300 320 4500 320 {}
N 4420 420 4460 420 {}
N 4500 420 4500 450 {}
N 4500 450 4500 480 {}
N 4860 150 4860 170 {}
N 4860 170 4860 200 {}
N 4800 200 4820 200 {}
N 4860 230 4860 390 {}
N 4800 420 4820 420 {}
N 4860 420 4888 420 {}
N 4860 450 4860 590 {}
N 4800 620 4820 620 {}
N 4860 620 4860 650 {}
N 4860 650 4860 700 {}
N 5000 490 5000 470 {}
N 4860 470 5000 470 {}
N 5000 550 5000 580 {}
N 5160 390 5160 300 {}
N 4860 300 5160 300 {}
N 5080 420 5120 420 {}
N 5160 420 5160 450 {}
N 5160 450 5160 480 {}
N 5420 370 5420 390 {}
N 5360 420 5380 420 {}
N 5420 420 5420 450 {}
N 5420 450 5420 470 {}
N 5640 370 5640 390 {}
N 5580 420 5600 420 {}
N 5640 420 5640 450 {}
N 5640 450 5640 470 {}
N 5160 300 5300 300 {}
N 5300 300 5300 270 {}
N 5300 330 5300 360 {}
N 3640 620 3660 620 {}
N 3700 590 3700 540 {}
N 3700 540 3780 540 {}
N 3700 620 3700 650 {}
N 3700 650 3700 700 {}
N 4720 620 4740 620 {}
N 4780 590 4780 540 {}
N 4780 540 4860 540 {}
N 4780 620 4780 650 {}
N 4780 650 4780 700 {}
N 6020 150 6020 170 {}
N 6020 170 6020 200 {}
N 6020 420 6020 450 {}
N 6020 450 6020 480 {}
N 6020 230 6020 310 {}
N 6020 310 6020 390 {}
N 5980 200 5960 200 {}
N 5960 200 5960 310 {}
N 5960 310 5960 420 {}
N 5960 420 5980 420 {}
N 5920 310 5960 310 {}
N 6020 310 6140 310 {}
N 6140 310 6140 420 {}
N 6140 420 6180 420 {}
N 6220 300 6220 390 {}
N 6220 420 6220 450 {}
N 6220 450 6220 480 {}
N 6380 150 6380 170 {}
N 6380 170 6380 200 {}
N 6300 200 6340 200 {}
N 6380 230 6380 260 {}
N 6380 260 6620 260 {}
N 6620 150 6620 170 {}
N 6620 170 6620 200 {}
N 6540 200 6580 200 {}
N 6540 320 6580 320 {}
N 6620 230 6620 260 {}
N 6620 260 6620 290 {}
N 6620 350 6620 400 {}
N 6620 320 6628 320 {}
N 6628 320 6628 150 {}
N 6620 150 6628 150 {}
