v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Ports, in the order of the .subckt line} -900 -640 0 0 0.4 0.4 {}
T {dice_latch: DICE latch, transparent while E is high (eslice specification, section 4)} -400 -780 0 0 0.6 0.6 {}
T {Widths: NMOS -wn, PMOS -wp for the ring, write drivers, enable and data inverters (eslice_wn, eslice_wp:} -400 -720 0 0 0.4 0.4 {}
T {set by eslice::views from the options of the built cell); output inverter PMOS 0.90 um, NMOS 0.45 um; L 0.13 um} -400 -690 0 0 0.4 0.4 {}
T {Storage ring (DICE): node Xi pulled up by X(i-1), pulled down by X(i+1)} -400 -380 0 0 0.4 0.4 {}
T {Enable inverters: ENi = not E, one per node} 600 -380 0 0 0.4 0.4 {}
T {Write drivers, one per node: inverter from DIi to Wi, then transmission gate from Wi to Xi (NMOS E, PMOS ENi)} -400 40 0 0 0.4 0.4 {}
T {data in: DI0 = DN0, DI1 = D, DI2 = DN2, DI3 = D} -400 70 0 0 0.4 0.4 {}
T {Data inverters: DN0, DN2 = not D (even nodes)} 1400 40 0 0 0.4 0.4 {}
T {Output inverter: Q = not X1} 1400 500 0 0 0.4 0.4 {}
N -840 -560 -800 -560 {lab=}
N -840 -510 -800 -510 {lab=}
N -840 -460 -800 -460 {lab=}
N -840 -410 -800 -410 {lab=}
N -840 -360 -800 -360 {lab=}
N -420 -340 310 -340 {lab=}
N -420 -40 310 -40 {lab=}
N -300 -340 -300 -290 {lab=}
N -300 -90 -300 -40 {lab=}
N -300 -260 -290 -260 {lab=}
N -360 -260 -340 -260 {lab=}
N -300 -120 -290 -120 {lab=}
N -360 -120 -340 -120 {lab=}
N -290 -340 -290 -260 {lab=}
N -290 -120 -290 -40 {lab=}
N -300 -230 -300 -190 {lab=}
N -300 -190 -300 -150 {lab=}
N -300 -190 -260 -190 {lab=}
N -100 -340 -100 -290 {lab=}
N -100 -90 -100 -40 {lab=}
N -100 -260 -90 -260 {lab=}
N -160 -260 -140 -260 {lab=}
N -100 -120 -90 -120 {lab=}
N -160 -120 -140 -120 {lab=}
N -90 -340 -90 -260 {lab=}
N -90 -120 -90 -40 {lab=}
N -100 -230 -100 -190 {lab=}
N -100 -190 -100 -150 {lab=}
N -100 -190 -60 -190 {lab=}
N 100 -340 100 -290 {lab=}
N 100 -90 100 -40 {lab=}
N 100 -260 110 -260 {lab=}
N 40 -260 60 -260 {lab=}
N 100 -120 110 -120 {lab=}
N 40 -120 60 -120 {lab=}
N 110 -340 110 -260 {lab=}
N 110 -120 110 -40 {lab=}
N 100 -230 100 -190 {lab=}
N 100 -190 100 -150 {lab=}
N 100 -190 140 -190 {lab=}
N 300 -340 300 -290 {lab=}
N 300 -90 300 -40 {lab=}
N 300 -260 310 -260 {lab=}
N 240 -260 260 -260 {lab=}
N 300 -120 310 -120 {lab=}
N 240 -120 260 -120 {lab=}
N 310 -340 310 -260 {lab=}
N 310 -120 310 -40 {lab=}
N 300 -230 300 -190 {lab=}
N 300 -190 300 -150 {lab=}
N 300 -190 340 -190 {lab=}
N 600 -340 1390 -340 {lab=}
N 600 -40 1390 -40 {lab=}
N 720 -340 720 -290 {lab=}
N 720 -90 720 -40 {lab=}
N 720 -260 730 -260 {lab=}
N 720 -120 730 -120 {lab=}
N 730 -340 730 -260 {lab=}
N 730 -120 730 -40 {lab=}
N 720 -230 720 -190 {lab=}
N 720 -190 720 -150 {lab=}
N 720 -190 760 -190 {lab=}
N 680 -260 660 -260 {lab=}
N 660 -260 660 -190 {lab=}
N 660 -190 660 -120 {lab=}
N 660 -120 680 -120 {lab=}
N 640 -190 660 -190 {lab=}
N 940 -340 940 -290 {lab=}
N 940 -90 940 -40 {lab=}
N 940 -260 950 -260 {lab=}
N 940 -120 950 -120 {lab=}
N 950 -340 950 -260 {lab=}
N 950 -120 950 -40 {lab=}
N 940 -230 940 -190 {lab=}
N 940 -190 940 -150 {lab=}
N 940 -190 980 -190 {lab=}
N 900 -260 880 -260 {lab=}
N 880 -260 880 -190 {lab=}
N 880 -190 880 -120 {lab=}
N 880 -120 900 -120 {lab=}
N 860 -190 880 -190 {lab=}
N 1160 -340 1160 -290 {lab=}
N 1160 -90 1160 -40 {lab=}
N 1160 -260 1170 -260 {lab=}
N 1160 -120 1170 -120 {lab=}
N 1170 -340 1170 -260 {lab=}
N 1170 -120 1170 -40 {lab=}
N 1160 -230 1160 -190 {lab=}
N 1160 -190 1160 -150 {lab=}
N 1160 -190 1200 -190 {lab=}
N 1120 -260 1100 -260 {lab=}
N 1100 -260 1100 -190 {lab=}
N 1100 -190 1100 -120 {lab=}
N 1100 -120 1120 -120 {lab=}
N 1080 -190 1100 -190 {lab=}
N 1380 -340 1380 -290 {lab=}
N 1380 -90 1380 -40 {lab=}
N 1380 -260 1390 -260 {lab=}
N 1380 -120 1390 -120 {lab=}
N 1390 -340 1390 -260 {lab=}
N 1390 -120 1390 -40 {lab=}
N 1380 -230 1380 -190 {lab=}
N 1380 -190 1380 -150 {lab=}
N 1380 -190 1420 -190 {lab=}
N 1340 -260 1320 -260 {lab=}
N 1320 -260 1320 -190 {lab=}
N 1320 -190 1320 -120 {lab=}
N 1320 -120 1340 -120 {lab=}
N 1300 -190 1320 -190 {lab=}
N -420 120 1170 120 {lab=}
N -420 460 1170 460 {lab=}
N -300 120 -300 170 {lab=}
N -300 410 -300 460 {lab=}
N -300 200 -290 200 {lab=}
N -300 380 -290 380 {lab=}
N -290 120 -290 200 {lab=}
N -290 380 -290 460 {lab=}
N -300 230 -300 290 {lab=}
N -300 290 -300 350 {lab=}
N -300 290 -260 290 {lab=}
N -340 200 -360 200 {lab=}
N -360 200 -360 290 {lab=}
N -360 290 -360 380 {lab=}
N -360 380 -340 380 {lab=}
N -380 290 -360 290 {lab=}
N -100 170 -100 190 {lab=}
N -100 390 -100 410 {lab=}
N -100 220 -90 220 {lab=}
N -160 220 -140 220 {lab=}
N -100 360 -90 360 {lab=}
N -160 360 -140 360 {lab=}
N -90 120 -90 220 {lab=}
N -90 360 -90 460 {lab=}
N -100 250 -100 290 {lab=}
N -100 290 -100 330 {lab=}
N -100 290 -60 290 {lab=}
N 120 120 120 170 {lab=}
N 120 410 120 460 {lab=}
N 120 200 130 200 {lab=}
N 120 380 130 380 {lab=}
N 130 120 130 200 {lab=}
N 130 380 130 460 {lab=}
N 120 230 120 290 {lab=}
N 120 290 120 350 {lab=}
N 120 290 160 290 {lab=}
N 80 200 60 200 {lab=}
N 60 200 60 290 {lab=}
N 60 290 60 380 {lab=}
N 60 380 80 380 {lab=}
N 40 290 60 290 {lab=}
N 320 170 320 190 {lab=}
N 320 390 320 410 {lab=}
N 320 220 330 220 {lab=}
N 260 220 280 220 {lab=}
N 320 360 330 360 {lab=}
N 260 360 280 360 {lab=}
N 330 120 330 220 {lab=}
N 330 360 330 460 {lab=}
N 320 250 320 290 {lab=}
N 320 290 320 330 {lab=}
N 320 290 360 290 {lab=}
N 540 120 540 170 {lab=}
N 540 410 540 460 {lab=}
N 540 200 550 200 {lab=}
N 540 380 550 380 {lab=}
N 550 120 550 200 {lab=}
N 550 380 550 460 {lab=}
N 540 230 540 290 {lab=}
N 540 290 540 350 {lab=}
N 540 290 580 290 {lab=}
N 500 200 480 200 {lab=}
N 480 200 480 290 {lab=}
N 480 290 480 380 {lab=}
N 480 380 500 380 {lab=}
N 460 290 480 290 {lab=}
N 740 170 740 190 {lab=}
N 740 390 740 410 {lab=}
N 740 220 750 220 {lab=}
N 680 220 700 220 {lab=}
N 740 360 750 360 {lab=}
N 680 360 700 360 {lab=}
N 750 120 750 220 {lab=}
N 750 360 750 460 {lab=}
N 740 250 740 290 {lab=}
N 740 290 740 330 {lab=}
N 740 290 780 290 {lab=}
N 960 120 960 170 {lab=}
N 960 410 960 460 {lab=}
N 960 200 970 200 {lab=}
N 960 380 970 380 {lab=}
N 970 120 970 200 {lab=}
N 970 380 970 460 {lab=}
N 960 230 960 290 {lab=}
N 960 290 960 350 {lab=}
N 960 290 1000 290 {lab=}
N 920 200 900 200 {lab=}
N 900 200 900 290 {lab=}
N 900 290 900 380 {lab=}
N 900 380 920 380 {lab=}
N 880 290 900 290 {lab=}
N 1160 170 1160 190 {lab=}
N 1160 390 1160 410 {lab=}
N 1160 220 1170 220 {lab=}
N 1100 220 1120 220 {lab=}
N 1160 360 1170 360 {lab=}
N 1100 360 1120 360 {lab=}
N 1170 120 1170 220 {lab=}
N 1170 360 1170 460 {lab=}
N 1160 250 1160 290 {lab=}
N 1160 290 1160 330 {lab=}
N 1160 290 1200 290 {lab=}
N 1400 120 1790 120 {lab=}
N 1400 420 1790 420 {lab=}
N 1520 120 1520 170 {lab=}
N 1520 370 1520 420 {lab=}
N 1520 200 1530 200 {lab=}
N 1520 340 1530 340 {lab=}
N 1530 120 1530 200 {lab=}
N 1530 340 1530 420 {lab=}
N 1520 230 1520 270 {lab=}
N 1520 270 1520 310 {lab=}
N 1520 270 1560 270 {lab=}
N 1480 200 1460 200 {lab=}
N 1460 200 1460 270 {lab=}
N 1460 270 1460 340 {lab=}
N 1460 340 1480 340 {lab=}
N 1440 270 1460 270 {lab=}
N 1780 120 1780 170 {lab=}
N 1780 370 1780 420 {lab=}
N 1780 200 1790 200 {lab=}
N 1780 340 1790 340 {lab=}
N 1790 120 1790 200 {lab=}
N 1790 340 1790 420 {lab=}
N 1780 230 1780 270 {lab=}
N 1780 270 1780 310 {lab=}
N 1780 270 1820 270 {lab=}
N 1740 200 1720 200 {lab=}
N 1720 200 1720 270 {lab=}
N 1720 270 1720 340 {lab=}
N 1720 340 1740 340 {lab=}
N 1700 270 1720 270 {lab=}
N 1400 580 1530 580 {lab=}
N 1400 880 1530 880 {lab=}
N 1520 580 1520 630 {lab=}
N 1520 830 1520 880 {lab=}
N 1520 660 1530 660 {lab=}
N 1520 800 1530 800 {lab=}
N 1530 580 1530 660 {lab=}
N 1530 800 1530 880 {lab=}
N 1520 690 1520 730 {lab=}
N 1520 730 1520 770 {lab=}
N 1520 730 1560 730 {lab=}
N 1480 660 1460 660 {lab=}
N 1460 660 1460 730 {lab=}
N 1460 730 1460 800 {lab=}
N 1460 800 1480 800 {lab=}
N 1440 730 1460 730 {lab=}
C {ipin.sym} -840 -560 0 0 {name=p1 lab=D sim_pinnumber=1}
C {lab_pin.sym} -800 -560 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -840 -510 0 0 {name=p2 lab=E sim_pinnumber=2}
C {lab_pin.sym} -800 -510 0 1 {name=l2 sig_type=std_logic lab=E}
C {opin.sym} -800 -460 0 0 {name=p3 lab=Q sim_pinnumber=3}
C {lab_pin.sym} -840 -460 0 0 {name=l3 sig_type=std_logic lab=Q}
C {iopin.sym} -840 -410 0 1 {name=p4 lab=VDD sim_pinnumber=4}
C {lab_pin.sym} -800 -410 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -840 -360 0 1 {name=p5 lab=VSS sim_pinnumber=5}
C {lab_pin.sym} -800 -360 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 -340 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -40 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -260 0 0 {name=MP0
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -360 -260 0 0 {name=l8 sig_type=std_logic lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -120 0 0 {name=MN0
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -360 -120 0 0 {name=l9 sig_type=std_logic lab=X1}
C {lab_pin.sym} -260 -190 0 1 {name=l10 sig_type=std_logic lab=X0}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -260 0 0 {name=MP1
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 -260 0 0 {name=l11 sig_type=std_logic lab=X0}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -120 0 0 {name=MN1
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 -120 0 0 {name=l12 sig_type=std_logic lab=X2}
C {lab_pin.sym} -60 -190 0 1 {name=l13 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -260 0 0 {name=MP2
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 40 -260 0 0 {name=l14 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -120 0 0 {name=MN2
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 -120 0 0 {name=l15 sig_type=std_logic lab=X3}
C {lab_pin.sym} 140 -190 0 1 {name=l16 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -260 0 0 {name=MP3
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -260 0 0 {name=l17 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -120 0 0 {name=MN3
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -120 0 0 {name=l18 sig_type=std_logic lab=X0}
C {lab_pin.sym} 340 -190 0 1 {name=l19 sig_type=std_logic lab=X3}
C {lab_pin.sym} 600 -340 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -40 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 0 {name=MPEN0
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MNEN0
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -190 0 1 {name=l22 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 640 -190 0 0 {name=l23 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -260 0 0 {name=MPEN1
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -120 0 0 {name=MNEN1
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -190 0 1 {name=l24 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 860 -190 0 0 {name=l25 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -260 0 0 {name=MPEN2
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -120 0 0 {name=MNEN2
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1200 -190 0 1 {name=l26 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1080 -190 0 0 {name=l27 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -260 0 0 {name=MPEN3
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -120 0 0 {name=MNEN3
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -190 0 1 {name=l28 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 1300 -190 0 0 {name=l29 sig_type=std_logic lab=E}
C {lab_pin.sym} -420 120 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 460 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 200 0 0 {name=MPW0
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 380 0 0 {name=MNW0
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -260 290 0 1 {name=l32 sig_type=std_logic lab=W0}
C {lab_pin.sym} -380 290 0 0 {name=l33 sig_type=std_logic lab=DN0}
C {lab_pin.sym} -100 170 0 1 {name=l34 sig_type=std_logic lab=W0}
C {lab_pin.sym} -100 410 0 1 {name=l35 sig_type=std_logic lab=W0}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 220 0 0 {name=MPT0
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -160 220 0 0 {name=l36 sig_type=std_logic lab=EN0}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 360 0 0 {name=MNT0
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -160 360 0 0 {name=l37 sig_type=std_logic lab=E}
C {lab_pin.sym} -60 290 0 1 {name=l38 sig_type=std_logic lab=X0}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPW1
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=MNW1
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 290 0 1 {name=l39 sig_type=std_logic lab=W1}
C {lab_pin.sym} 40 290 0 0 {name=l40 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 170 0 1 {name=l41 sig_type=std_logic lab=W1}
C {lab_pin.sym} 320 410 0 1 {name=l42 sig_type=std_logic lab=W1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPT1
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 220 0 0 {name=l43 sig_type=std_logic lab=EN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNT1
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 360 0 0 {name=l44 sig_type=std_logic lab=E}
C {lab_pin.sym} 360 290 0 1 {name=l45 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPW2
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=MNW2
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 290 0 1 {name=l46 sig_type=std_logic lab=W2}
C {lab_pin.sym} 460 290 0 0 {name=l47 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 740 170 0 1 {name=l48 sig_type=std_logic lab=W2}
C {lab_pin.sym} 740 410 0 1 {name=l49 sig_type=std_logic lab=W2}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=MPT2
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 220 0 0 {name=l50 sig_type=std_logic lab=EN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=MNT2
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 360 0 0 {name=l51 sig_type=std_logic lab=E}
C {lab_pin.sym} 780 290 0 1 {name=l52 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 200 0 0 {name=MPW3
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 380 0 0 {name=MNW3
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 290 0 1 {name=l53 sig_type=std_logic lab=W3}
C {lab_pin.sym} 880 290 0 0 {name=l54 sig_type=std_logic lab=D}
C {lab_pin.sym} 1160 170 0 1 {name=l55 sig_type=std_logic lab=W3}
C {lab_pin.sym} 1160 410 0 1 {name=l56 sig_type=std_logic lab=W3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 220 0 0 {name=MPT3
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 220 0 0 {name=l57 sig_type=std_logic lab=EN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 360 0 0 {name=MNT3
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 360 0 0 {name=l58 sig_type=std_logic lab=E}
C {lab_pin.sym} 1200 290 0 1 {name=l59 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1400 120 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 420 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPDN0
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=MNDN0
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 270 0 1 {name=l62 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1440 270 0 0 {name=l63 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MPDN2
l=0.13u
w=tcleval($\{eslice_wp\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 340 0 0 {name=MNDN2
l=0.13u
w=tcleval($\{eslice_wn\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 270 0 1 {name=l64 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1700 270 0 0 {name=l65 sig_type=std_logic lab=D}
C {lab_pin.sym} 1400 580 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 880 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=MPQ
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNQ
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 730 0 1 {name=l68 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1440 730 0 0 {name=l69 sig_type=std_logic lab=X1}
