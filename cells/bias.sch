v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {bias.sch  --  bias current distribution from ibias} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -520 -440 0 0 {name=p2 lab=ib_vco}
C {devices/opin.sym} -520 -400 0 0 {name=p3 lab=ib_buf}
C {devices/opin.sym} -520 -360 0 0 {name=p4 lab=ib_div2}
C {devices/opin.sym} -520 -320 0 0 {name=p5 lab=ib_cml}
C {devices/opin.sym} -520 -280 0 0 {name=p6 lab=ib_cp}
C {devices/iopin.sym} -520 -240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -520 -200 0 0 {name=p8 lab=vss}
T {input diode} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {self-cascode pair, about 0.4 V at 20 uA} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -480 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vss}
T {wide top device holds M1 drain still} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -480 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 640 -450 0 1 {name=l10 lab=vss}
T {2 pF gate filter} 580 -430 0 0 0.2 0.2 {}
T {VCO tail sink} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l11 lab=n2}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l14 lab=vss}
T {copy of M1} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=M4 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l15 lab=ib_vco}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l16 lab=ibias}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l17 lab=n2}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l18 lab=vss}
T {holds M3 drain for 0.3 to 0.9 V out} 260 -30 0 0 0.2 0.2 {}
T {PMOS reference} -200 230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=n3}
C {devices/lab_pin.sym} -20 320 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 20 350 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l22 lab=vss}
T {half of M1, 10 uA} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l23 lab=pref}
C {devices/lab_pin.sym} 300 320 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 340 350 0 1 {name=l25 lab=n3}
C {devices/lab_pin.sym} 340 320 0 1 {name=l26 lab=vss}
T {half of M2} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=M7 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l28 lab=pref}
C {devices/lab_pin.sym} 660 350 0 1 {name=l29 lab=pref}
C {devices/lab_pin.sym} 660 320 0 1 {name=l30 lab=vdd}
T {10 uA, low overdrive for 0.35 V headroom} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 320 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 1 {name=l31 lab=pref}
C {devices/lab_pin.sym} 960 350 0 1 {name=l32 lab=vdd}
T {2 pF gate filter} 900 370 0 0 0.2 0.2 {}
T {PMOS outputs} -200 630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M8 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=l34 lab=pref}
C {devices/lab_pin.sym} 20 750 0 1 {name=l35 lab=ib_buf}
C {devices/lab_pin.sym} 20 720 0 1 {name=l36 lab=vdd}
T {twice M7, 20 uA} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=M9 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 690 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 300 720 0 0 {name=l38 lab=pref}
C {devices/lab_pin.sym} 340 750 0 1 {name=l39 lab=ib_div2}
C {devices/lab_pin.sym} 340 720 0 1 {name=l40 lab=vdd}
T {twice M7} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=M10 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 720 0 0 {name=l42 lab=pref}
C {devices/lab_pin.sym} 660 750 0 1 {name=l43 lab=ib_cml}
C {devices/lab_pin.sym} 660 720 0 1 {name=l44 lab=vdd}
T {twice M7} 580 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=M11 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 940 720 0 0 {name=l46 lab=pref}
C {devices/lab_pin.sym} 980 750 0 1 {name=l47 lab=ib_cp}
C {devices/lab_pin.sym} 980 720 0 1 {name=l48 lab=vdd}
T {twice M7} 900 770 0 0 0.2 0.2 {}
T {estimated wiring} -200 1030 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=Cw1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l49 lab=ib_vco}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l50 lab=vss}
T {200 um to the VCO} -60 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1120 0 0 {name=Cw2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l51 lab=ib_buf}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l52 lab=vss}
T {200 um to the buffer} 260 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1120 0 0 {name=Cw3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l53 lab=ib_div2}
C {devices/lab_pin.sym} 640 1150 0 1 {name=l54 lab=vss}
T {200 um to the divider} 580 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1120 0 0 {name=Cw4 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 960 1090 0 1 {name=l55 lab=ib_cml}
C {devices/lab_pin.sym} 960 1150 0 1 {name=l56 lab=vss}
T {200 um to the converter} 900 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1120 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1090 0 1 {name=l57 lab=ib_cp}
C {devices/lab_pin.sym} 1280 1150 0 1 {name=l58 lab=vss}
T {100 um to the pump} 1220 1170 0 0 0.2 0.2 {}
