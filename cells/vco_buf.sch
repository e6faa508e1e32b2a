v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {vco_buf.sch  --  CML buffer from the tank to the LO} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -520 -440 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -520 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -520 -360 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -520 -320 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -520 -280 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -240 0 0 {name=p7 lab=vss}
T {bias mirror and tail} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {diode for the 20 uA fed into ib} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -480 0 0 {name=MT l=0.5u w=4u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vss}
T {50 x 4/0.5 for 1 mA, long for matching} 260 -430 0 0 0.2 0.2 {}
T {differential pair and loads} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
T {switches fully on a 0.3 V swing} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=M2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l16 lab=vss}
T {common centroid with M1} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -80 0 0 {name=RL1 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -110 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l18 lab=outn}
T {375 ohm: 0.19 V drop, 0.4 V swing} 580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -80 0 0 {name=RL2 w=2e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -110 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l20 lab=outp}
T {375 ohm: 0.19 V drop, 0.4 V swing} 900 -30 0 0 0.2 0.2 {}
T {input coupling and gate bias} -200 230 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CI1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l21 lab=inp}
C {devices/lab_pin.sym} 0 350 0 1 {name=l22 lab=gp}
T {216 fF, five times the gate} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 320 0 0 {name=CI2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l23 lab=inn}
C {devices/lab_pin.sym} 320 350 0 1 {name=l24 lab=gn}
T {216 fF, five times the gate} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=RG1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 290 0 1 {name=l25 lab=gp}
C {devices/lab_pin.sym} 640 350 0 1 {name=l26 lab=vg}
T {21 k, light load on the tank} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=RG2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 290 0 1 {name=l27 lab=gn}
C {devices/lab_pin.sym} 960 350 0 1 {name=l28 lab=vg}
T {21 k, light load on the tank} 900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 320 0 0 {name=RU w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l30 lab=vg}
T {gates at 0.8 vdd} 1220 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=RD w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l31 lab=vg}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l32 lab=vss}
T {11 uA divider} 1540 370 0 0 0.2 0.2 {}
T {estimated wire loads} -200 630 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 0 750 0 1 {name=l34 lab=vss}
T {130 um to the LO port and divider} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 720 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 320 750 0 1 {name=l36 lab=vss}
T {130 um to the LO port and divider} 260 770 0 0 0.2 0.2 {}
