v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {div5.sch  --  TSPC divide-by-five with synchronous restart} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -520 -440 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -520 -400 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -520 -360 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -520 -320 0 0 {name=p5 lab=vss}
T {reset synchronizer} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=reset_n}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {min} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -480 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=reset_n}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vdd}
T {min} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l11 lab=sync_eval}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l12 lab=vdd}
T {precharge} 580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -480 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l13 lab=sync_eval}
C {devices/lab_pin.sym} 940 -480 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l15 lab=sync_n1}
C {devices/lab_pin.sym} 980 -480 0 1 {name=l16 lab=vss}
T {samples rst} 900 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -480 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -510 0 1 {name=l17 lab=sync_n1}
C {devices/lab_pin.sym} 1260 -480 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 -480 0 1 {name=l20 lab=vss}
T {evaluate} 1220 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -480 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1580 -480 0 0 {name=l22 lab=sync_eval}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l23 lab=sync}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l24 lab=vdd}
T {min} 1540 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l25 lab=sync}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l27 lab=sync_n2}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l28 lab=vss}
T {three in series} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -250 0 1 {name=l29 lab=sync_n2}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l30 lab=sync_eval}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l31 lab=sync_n3}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l32 lab=vss}
T {three in series} 260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -220 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l33 lab=sync_n3}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l34 lab=reset_n}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l36 lab=vss}
T {no dip while set} 580 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -250 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 940 -220 0 0 {name=l38 lab=reset_n}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l39 lab=sync}
C {devices/lab_pin.sym} 980 -220 0 1 {name=l40 lab=vdd}
T {asynchronous set} 900 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -220 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l41 lab=clear_n}
C {devices/lab_pin.sym} 1260 -220 0 0 {name=l42 lab=sync}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l44 lab=vss}
T {min} 1220 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -220 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=l46 lab=sync}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l47 lab=clear_n}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l48 lab=vdd}
T {min} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l49 lab=sync}
C {devices/lab_pin.sym} -20 40 0 0 {name=l50 lab=clear_n}
C {devices/lab_pin.sym} 20 70 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l52 lab=vss}
T {weak keeper} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 40 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 10 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 300 40 0 0 {name=l54 lab=clear_n}
C {devices/lab_pin.sym} 340 70 0 1 {name=l55 lab=sync}
C {devices/lab_pin.sym} 340 40 0 1 {name=l56 lab=vdd}
T {weak keeper} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 10 0 1 {name=l57 lab=clear}
C {devices/lab_pin.sym} 620 40 0 0 {name=l58 lab=clear_n}
C {devices/lab_pin.sym} 660 70 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 660 40 0 1 {name=l60 lab=vss}
T {min} 580 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 40 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 10 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 940 40 0 0 {name=l62 lab=clear_n}
C {devices/lab_pin.sym} 980 70 0 1 {name=l63 lab=clear}
C {devices/lab_pin.sym} 980 40 0 1 {name=l64 lab=vdd}
T {min} 900 90 0 0 0.2 0.2 {}
T {flop a, next a = nor(qb_n, qc), out} -200 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=qb_n}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 lab=a_p1}
C {devices/lab_pin.sym} 20 440 0 1 {name=l68 lab=vdd}
T {three in series} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l69 lab=a_p1}
C {devices/lab_pin.sym} 300 440 0 0 {name=l70 lab=qc}
C {devices/lab_pin.sym} 340 470 0 1 {name=l71 lab=a_p2}
C {devices/lab_pin.sym} 340 440 0 1 {name=l72 lab=vdd}
T {three in series} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l73 lab=a_p2}
C {devices/lab_pin.sym} 620 440 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 660 470 0 1 {name=l75 lab=a_first}
C {devices/lab_pin.sym} 660 440 0 1 {name=l76 lab=vdd}
T {three in series} 580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l77 lab=a_first}
C {devices/lab_pin.sym} 940 440 0 0 {name=l78 lab=qb_n}
C {devices/lab_pin.sym} 980 470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 980 440 0 1 {name=l80 lab=vss}
T {min} 900 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l81 lab=a_first}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l82 lab=qc}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l84 lab=vss}
T {min} 1220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l87 lab=a_second}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l88 lab=vdd}
T {precharge} 1540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l89 lab=a_second}
C {devices/lab_pin.sym} -20 700 0 0 {name=l90 lab=a_first}
C {devices/lab_pin.sym} 20 730 0 1 {name=l91 lab=a_n1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l92 lab=vss}
T {fast evaluate, output path} -60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 670 0 1 {name=l93 lab=a_n1}
C {devices/lab_pin.sym} 300 700 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 340 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 340 700 0 1 {name=l96 lab=vss}
T {fast evaluate, output path} 260 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 700 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 670 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 620 700 0 0 {name=l98 lab=a_second}
C {devices/lab_pin.sym} 660 730 0 1 {name=l99 lab=qa}
C {devices/lab_pin.sym} 660 700 0 1 {name=l100 lab=vdd}
T {output path} 580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 700 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 670 0 1 {name=l101 lab=qa}
C {devices/lab_pin.sym} 940 700 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 980 730 0 1 {name=l103 lab=a_n2}
C {devices/lab_pin.sym} 980 700 0 1 {name=l104 lab=vss}
T {falls a period later} 900 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l105 lab=a_n2}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l106 lab=a_second}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l108 lab=vss}
T {falls a period later} 1220 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l110 lab=clear_n}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l111 lab=a_second}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l112 lab=vdd}
T {holds 1 in reset} 1540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l113 lab=qa}
C {devices/lab_pin.sym} -20 960 0 0 {name=l114 lab=clear}
C {devices/lab_pin.sym} 20 990 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l116 lab=vss}
T {holds 0 in reset} -60 1010 0 0 0.2 0.2 {}
T {flop b, next b = nand(qa_n, qc), held at 1} -200 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l118 lab=qa_n}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l119 lab=b_p1}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l120 lab=vdd}
T {half a period to rise} -60 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1360 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 300 1360 0 0 {name=l122 lab=qc}
C {devices/lab_pin.sym} 340 1390 0 1 {name=l123 lab=b_p1}
C {devices/lab_pin.sym} 340 1360 0 1 {name=l124 lab=vdd}
T {half a period to rise} 260 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1360 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l125 lab=b_p1}
C {devices/lab_pin.sym} 620 1360 0 0 {name=l126 lab=clk}
C {devices/lab_pin.sym} 660 1390 0 1 {name=l127 lab=b_first}
C {devices/lab_pin.sym} 660 1360 0 1 {name=l128 lab=vdd}
T {half a period to rise} 580 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1360 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l129 lab=b_first}
C {devices/lab_pin.sym} 940 1360 0 0 {name=l130 lab=qa_n}
C {devices/lab_pin.sym} 980 1390 0 1 {name=l131 lab=b_n1}
C {devices/lab_pin.sym} 980 1360 0 1 {name=l132 lab=vss}
T {three in series} 900 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1360 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l133 lab=b_n1}
C {devices/lab_pin.sym} 1260 1360 0 0 {name=l134 lab=qc}
C {devices/lab_pin.sym} 1300 1390 0 1 {name=l135 lab=b_n2}
C {devices/lab_pin.sym} 1300 1360 0 1 {name=l136 lab=vss}
T {three in series} 1220 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1360 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l137 lab=b_n2}
C {devices/lab_pin.sym} 1580 1360 0 0 {name=l138 lab=clear_n}
C {devices/lab_pin.sym} 1620 1390 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1620 1360 0 1 {name=l140 lab=vss}
T {opens in reset} 1540 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l142 lab=clear_n}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l143 lab=b_first}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l144 lab=vdd}
T {holds 1 in reset} -60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1620 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 300 1620 0 0 {name=l146 lab=clk}
C {devices/lab_pin.sym} 340 1650 0 1 {name=l147 lab=b_second}
C {devices/lab_pin.sym} 340 1620 0 1 {name=l148 lab=vdd}
T {precharge} 260 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1620 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1590 0 1 {name=l149 lab=b_second}
C {devices/lab_pin.sym} 620 1620 0 0 {name=l150 lab=b_first}
C {devices/lab_pin.sym} 660 1650 0 1 {name=l151 lab=b_n3}
C {devices/lab_pin.sym} 660 1620 0 1 {name=l152 lab=vss}
T {fast evaluate, small dip on qb} 580 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1620 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l153 lab=b_n3}
C {devices/lab_pin.sym} 940 1620 0 0 {name=l154 lab=clk}
C {devices/lab_pin.sym} 980 1650 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 980 1620 0 1 {name=l156 lab=vss}
T {fast evaluate, small dip on qb} 900 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1620 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1260 1620 0 0 {name=l158 lab=b_second}
C {devices/lab_pin.sym} 1300 1650 0 1 {name=l159 lab=qb}
C {devices/lab_pin.sym} 1300 1620 0 1 {name=l160 lab=vdd}
T {internal load only} 1220 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1620 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l161 lab=qb}
C {devices/lab_pin.sym} 1580 1620 0 0 {name=l162 lab=clk}
C {devices/lab_pin.sym} 1620 1650 0 1 {name=l163 lab=b_n4}
C {devices/lab_pin.sym} 1620 1620 0 1 {name=l164 lab=vss}
T {weak against M38, M39} 1540 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l165 lab=b_n4}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l166 lab=b_second}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l168 lab=vss}
T {weak against M38, M39} -60 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1880 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1850 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 300 1880 0 0 {name=l170 lab=clear_n}
C {devices/lab_pin.sym} 340 1910 0 1 {name=l171 lab=qb}
C {devices/lab_pin.sym} 340 1880 0 1 {name=l172 lab=vdd}
T {holds 1 in reset} 260 1930 0 0 0.2 0.2 {}
T {flop c, next c = qb} -200 2190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} -20 2280 0 0 {name=l174 lab=qb_n}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l175 lab=c_p1}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l176 lab=vdd}
T {half a period to rise} -60 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2280 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2250 0 1 {name=l177 lab=c_p1}
C {devices/lab_pin.sym} 300 2280 0 0 {name=l178 lab=clk}
C {devices/lab_pin.sym} 340 2310 0 1 {name=l179 lab=c_first}
C {devices/lab_pin.sym} 340 2280 0 1 {name=l180 lab=vdd}
T {half a period to rise} 260 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2280 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2250 0 1 {name=l181 lab=c_first}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l182 lab=qb_n}
C {devices/lab_pin.sym} 660 2310 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 660 2280 0 1 {name=l184 lab=vss}
T {min} 580 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2280 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2250 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 940 2280 0 0 {name=l186 lab=clear_n}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l187 lab=c_first}
C {devices/lab_pin.sym} 980 2280 0 1 {name=l188 lab=vdd}
T {holds 1 in reset} 900 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2280 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 2250 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1260 2280 0 0 {name=l190 lab=clk}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=l191 lab=c_second}
C {devices/lab_pin.sym} 1300 2280 0 1 {name=l192 lab=vdd}
T {precharge} 1220 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2280 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l193 lab=c_second}
C {devices/lab_pin.sym} 1580 2280 0 0 {name=l194 lab=c_first}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l195 lab=c_n1}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l196 lab=vss}
T {fast evaluate, small dip on qc} 1540 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l197 lab=c_n1}
C {devices/lab_pin.sym} -20 2540 0 0 {name=l198 lab=clk}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l200 lab=vss}
T {fast evaluate, small dip on qc} -60 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2540 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2510 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 300 2540 0 0 {name=l202 lab=c_second}
C {devices/lab_pin.sym} 340 2570 0 1 {name=l203 lab=qc}
C {devices/lab_pin.sym} 340 2540 0 1 {name=l204 lab=vdd}
T {internal load only} 260 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2540 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2510 0 1 {name=l205 lab=qc}
C {devices/lab_pin.sym} 620 2540 0 0 {name=l206 lab=clk}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l207 lab=c_n2}
C {devices/lab_pin.sym} 660 2540 0 1 {name=l208 lab=vss}
T {weak against M49, M50} 580 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2540 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2510 0 1 {name=l209 lab=c_n2}
C {devices/lab_pin.sym} 940 2540 0 0 {name=l210 lab=c_second}
C {devices/lab_pin.sym} 980 2570 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 980 2540 0 1 {name=l212 lab=vss}
T {weak against M49, M50} 900 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2540 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 2510 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1260 2540 0 0 {name=l214 lab=clear_n}
C {devices/lab_pin.sym} 1300 2570 0 1 {name=l215 lab=qc}
C {devices/lab_pin.sym} 1300 2540 0 1 {name=l216 lab=vdd}
T {holds 1 in reset} 1220 2590 0 0 0.2 0.2 {}
T {inverted states and output} -200 2850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2940 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l217 lab=qb_n}
C {devices/lab_pin.sym} -20 2940 0 0 {name=l218 lab=qb}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 20 2940 0 1 {name=l220 lab=vss}
T {low trip, ignores qb dips} -60 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2940 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2910 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 300 2940 0 0 {name=l222 lab=qb}
C {devices/lab_pin.sym} 340 2970 0 1 {name=l223 lab=qb_n}
C {devices/lab_pin.sym} 340 2940 0 1 {name=l224 lab=vdd}
T {low trip, ignores qb dips} 260 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2940 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2910 0 1 {name=l225 lab=qa_n}
C {devices/lab_pin.sym} 620 2940 0 0 {name=l226 lab=qa}
C {devices/lab_pin.sym} 660 2970 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 660 2940 0 1 {name=l228 lab=vss}
T {also drives M59, M60} 580 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2940 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2910 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 940 2940 0 0 {name=l230 lab=qa}
C {devices/lab_pin.sym} 980 2970 0 1 {name=l231 lab=qa_n}
C {devices/lab_pin.sym} 980 2940 0 1 {name=l232 lab=vdd}
T {also drives M59, M60} 900 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2940 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 2910 0 1 {name=l233 lab=out}
C {devices/lab_pin.sym} 1260 2940 0 0 {name=l234 lab=qa_n}
C {devices/lab_pin.sym} 1300 2970 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1300 2940 0 1 {name=l236 lab=vss}
T {next clock net or PFD} 1220 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2940 0 0 {name=M60 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2910 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1580 2940 0 0 {name=l238 lab=qa_n}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l239 lab=out}
C {devices/lab_pin.sym} 1620 2940 0 1 {name=l240 lab=vdd}
T {next clock net or PFD} 1540 2990 0 0 0.2 0.2 {}
T {estimated wire loads} -200 3250 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 3340 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 3310 0 1 {name=l241 lab=out}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l242 lab=vss}
T {40 um route} -60 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 3340 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 320 3310 0 1 {name=l243 lab=clk}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l244 lab=vss}
T {clock spine to 13 gates} 260 3390 0 0 0.2 0.2 {}
