v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {div2.sch  --  CML master-slave divide-by-two} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -520 -440 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -520 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -520 -360 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -520 -320 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -520 -280 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -240 0 0 {name=p7 lab=vss}
T {clock coupling and bias} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {diode for ib, clock gate bias} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -480 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l5 lab=inp}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l6 lab=clock_p}
T {150 fF, removes input common mode} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -480 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l7 lab=inn}
C {devices/lab_pin.sym} 640 -450 0 1 {name=l8 lab=clock_n}
T {150 fF, removes input common mode} 580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -480 0 0 {name=R1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -510 0 1 {name=l9 lab=ib}
C {devices/lab_pin.sym} 960 -450 0 1 {name=l10 lab=clock_p}
T {10k feed, corner 100 MHz} 900 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -480 0 0 {name=R2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -510 0 1 {name=l11 lab=ib}
C {devices/lab_pin.sym} 1280 -450 0 1 {name=l12 lab=clock_n}
T {10k feed, corner 100 MHz} 1220 -430 0 0 0.2 0.2 {}
T {master, tracks while clock_p is high} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R3 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l14 lab=master_p}
T {load, 1.37k, 0.3 V swing} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -80 0 0 {name=R4 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l16 lab=master_n}
T {load, 1.37k, 0.3 V swing} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -80 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l17 lab=master_n}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l19 lab=master_track}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l20 lab=vss}
T {data pair} 580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l21 lab=master_p}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l23 lab=master_track}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l24 lab=vss}
T {data pair} 900 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -80 0 0 {name=M4 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l25 lab=master_n}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l26 lab=master_p}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l27 lab=master_hold}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l28 lab=vss}
T {latch pair, 2x data for regeneration} 1220 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=M5 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l29 lab=master_p}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l30 lab=master_n}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l31 lab=master_hold}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l32 lab=vss}
T {latch pair, 2x data for regeneration} 1540 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l33 lab=master_track}
C {devices/lab_pin.sym} -20 180 0 0 {name=l34 lab=clock_p}
C {devices/lab_pin.sym} 20 210 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l36 lab=vss}
T {clock, 4x mirror of M1} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 150 0 1 {name=l37 lab=master_hold}
C {devices/lab_pin.sym} 300 180 0 0 {name=l38 lab=clock_n}
C {devices/lab_pin.sym} 340 210 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 340 180 0 1 {name=l40 lab=vss}
T {clock, 4x mirror of M1} 260 230 0 0 0.2 0.2 {}
T {slave, tracks while clock_n is high} -200 490 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=R5 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 0 610 0 1 {name=l42 lab=outp}
T {load, 1.37k, 0.3 V swing} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 580 0 0 {name=R6 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 550 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 320 610 0 1 {name=l44 lab=outn}
T {load, 1.37k, 0.3 V swing} 260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 620 580 0 0 {name=l46 lab=master_p}
C {devices/lab_pin.sym} 660 610 0 1 {name=l47 lab=slave_track}
C {devices/lab_pin.sym} 660 580 0 1 {name=l48 lab=vss}
T {data pair} 580 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 940 580 0 0 {name=l50 lab=master_n}
C {devices/lab_pin.sym} 980 610 0 1 {name=l51 lab=slave_track}
C {devices/lab_pin.sym} 980 580 0 1 {name=l52 lab=vss}
T {data pair} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 580 0 0 {name=M10 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l53 lab=outn}
C {devices/lab_pin.sym} 1260 580 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l55 lab=slave_hold}
C {devices/lab_pin.sym} 1300 580 0 1 {name=l56 lab=vss}
T {latch pair, 2x data for regeneration} 1220 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=M11 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l59 lab=slave_hold}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l60 lab=vss}
T {latch pair, 2x data for regeneration} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l61 lab=slave_track}
C {devices/lab_pin.sym} -20 840 0 0 {name=l62 lab=clock_n}
C {devices/lab_pin.sym} 20 870 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l64 lab=vss}
T {clock, 4x mirror of M1} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l65 lab=slave_hold}
C {devices/lab_pin.sym} 300 840 0 0 {name=l66 lab=clock_p}
C {devices/lab_pin.sym} 340 870 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 340 840 0 1 {name=l68 lab=vss}
T {clock, 4x mirror of M1} 260 890 0 0 0.2 0.2 {}
T {estimated wire loads} -200 1150 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1240 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l70 lab=vss}
T {30 um to cml2cmos} -60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1240 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 320 1210 0 1 {name=l71 lab=outn}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l72 lab=vss}
T {30 um to cml2cmos} 260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1240 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 1210 0 1 {name=l73 lab=master_p}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l74 lab=vss}
T {master to slave} 580 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1240 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 1210 0 1 {name=l75 lab=master_n}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l76 lab=vss}
T {master to slave} 900 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1240 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1210 0 1 {name=l77 lab=clock_p}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l78 lab=vss}
T {four clock gates} 1220 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1240 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1210 0 1 {name=l79 lab=clock_n}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l80 lab=vss}
T {four clock gates} 1540 1290 0 0 0.2 0.2 {}
