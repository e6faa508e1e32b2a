v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {vhold.sch  --  calibration hold switches for vctrl and vc2} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -520 -440 0 0 {name=p2 lab=vcal}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -520 -360 0 0 {name=p4 lab=vc2}
C {devices/iopin.sym} -520 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -280 0 0 {name=p6 lab=vss}
T {hold complement} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=hold}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=holdb}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
T {drives 0.2 pF of PMOS gates} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -480 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=holdb}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=hold}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vss}
T {half of M1, the usual P to N ratio} 260 -430 0 0 0.2 0.2 {}
T {vctrl switch} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M3 l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 lab=vcal}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 lab=hold}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
T {L 1u for its low VTN at ss -40 C} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M4 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l13 lab=vcal}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l14 lab=holdb}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l16 lab=vdd}
T {carries the top of the range} 260 -30 0 0 0.2 0.2 {}
T {vc2 switch} -200 230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M5 l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=vcal}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=hold}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=vc2}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
T {same as M3} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 320 0 0 {name=M6 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l21 lab=vcal}
C {devices/lab_pin.sym} 300 320 0 0 {name=l22 lab=holdb}
C {devices/lab_pin.sym} 340 350 0 1 {name=l23 lab=vc2}
C {devices/lab_pin.sym} 340 320 0 1 {name=l24 lab=vdd}
T {same as M4} 260 370 0 0 0.2 0.2 {}
T {estimated wiring} -200 630 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 1 {name=l25 lab=holdb}
C {devices/lab_pin.sym} 0 750 0 1 {name=l26 lab=vss}
T {short local net} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 720 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=l27 lab=vctrl}
C {devices/lab_pin.sym} 320 750 0 1 {name=l28 lab=vss}
T {60 um to the filter} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 720 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 1 {name=l29 lab=vc2}
C {devices/lab_pin.sym} 640 750 0 1 {name=l30 lab=vss}
T {60 um to the filter} 580 770 0 0 0.2 0.2 {}
