v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {cml2cmos.sch  --  CML to rail-to-rail clock converter} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -520 -440 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -520 -400 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -520 -360 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -520 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -280 0 0 {name=p6 lab=vss}
T {differential pair with mirror load} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {diode for ib} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -480 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vss}
T {tail, 3x ib, 60 uA} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -480 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l12 lab=vss}
T {pair, switches fully at 0.3 V} 580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -480 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l13 lab=amp}
C {devices/lab_pin.sym} 940 -480 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 980 -480 0 1 {name=l16 lab=vss}
T {pair} 900 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -480 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -510 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1260 -480 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 1300 -480 0 1 {name=l20 lab=vdd}
T {mirror diode} 1220 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -480 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1580 -480 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l23 lab=amp}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l24 lab=vdd}
T {mirror output} 1540 -430 0 0 0.2 0.2 {}
T {rail-to-rail drivers} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l25 lab=sharp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l26 lab=amp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l28 lab=vss}
T {first inverter} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l30 lab=amp}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l31 lab=sharp}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l32 lab=vdd}
T {first inverter} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -80 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l34 lab=sharp}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l36 lab=vss}
T {drives the div5 clock net} 580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -80 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l38 lab=sharp}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l40 lab=vdd}
T {drives the div5 clock net} 900 -30 0 0 0.2 0.2 {}
T {estimated wire loads} -200 230 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 0 350 0 1 {name=l42 lab=vss}
T {30 um to div5} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 320 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l43 lab=amp}
C {devices/lab_pin.sym} 320 350 0 1 {name=l44 lab=vss}
T {local} 260 370 0 0 0.2 0.2 {}
