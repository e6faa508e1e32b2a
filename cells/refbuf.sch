v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {refbuf.sch  --  reference input buffer, two inverters} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=in}
C {devices/opin.sym} -520 -440 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -520 -360 0 0 {name=p4 lab=vss}
T {inverters} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {small pad load} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -480 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vdd}
T {small pad load} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -480 0 0 {name=M3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l12 lab=vss}
T {edges under 100 ps into 30 fF} 580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -480 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 940 -480 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 980 -480 0 1 {name=l16 lab=vdd}
T {edges under 100 ps into 30 fF} 900 -430 0 0 0.2 0.2 {}
T {estimated wire loads} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 -80 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l18 lab=vss}
T {30 um to the PFD} -60 -30 0 0 0.2 0.2 {}
