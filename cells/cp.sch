v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {cp.sch  --  300 uA charge pump with replica current matching} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -520 -440 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -520 -400 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -520 -360 0 0 {name=p4 lab=dnb}
C {devices/opin.sym} -520 -320 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -520 -280 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -520 -240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -520 -200 0 0 {name=p8 lab=vss}
T {bias} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=nb1}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {self-cascode diode for ib} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -480 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=ib}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=nb1}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vss}
T {wide top half of the diode} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -480 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l9 lab=nb2}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l12 lab=vss}
T {copy of M1, 20 uA} 580 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -480 0 0 {name=M4 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 940 -480 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l15 lab=nb2}
C {devices/lab_pin.sym} 980 -480 0 1 {name=l16 lab=vss}
T {holds M3 drain at M1 level} 900 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -480 0 0 {name=M5 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -510 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1260 -480 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1300 -480 0 1 {name=l20 lab=vdd}
T {up source reference, 20 uA} 1220 -430 0 0 0.2 0.2 {}
T {sources and switches} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M6 l=2u w=480u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l23 lab=up_drain}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l24 lab=vdd}
T {up source, 15 x M5} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M7 l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l25 lab=up_drain}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l26 lab=upb}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l28 lab=vdd}
T {up switch, 4u fingers as M13} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=M8 l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l29 lab=up_drain}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l30 lab=up}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l31 lab=dummy}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l32 lab=vdd}
T {up steering to dummy} 580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=M9 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l35 lab=down_drain}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l36 lab=vss}
T {down switch, 2u fingers as M14} 900 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -80 0 0 {name=M10 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l37 lab=dummy}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l38 lab=dnb}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l39 lab=down_drain}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l40 lab=vss}
T {down steering to dummy} 1220 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=M11 l=2u w=240u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l41 lab=down_drain}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l44 lab=vss}
T {down sink, 5 x M15} 1540 -30 0 0 0.2 0.2 {}
T {replica branch} -200 230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M12 l=2u w=96u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 20 350 0 1 {name=l47 lab=replica_p}
C {devices/lab_pin.sym} 20 320 0 1 {name=l48 lab=vdd}
T {one fifth of M6, L 2u for matching} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 320 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l49 lab=replica_p}
C {devices/lab_pin.sym} 300 320 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 340 350 0 1 {name=l51 lab=replica}
C {devices/lab_pin.sym} 340 320 0 1 {name=l52 lab=vdd}
T {one fifth of M7, always on} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 1 {name=l53 lab=replica}
C {devices/lab_pin.sym} 620 320 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 660 350 0 1 {name=l55 lab=replica_n}
C {devices/lab_pin.sym} 660 320 0 1 {name=l56 lab=vss}
T {one fifth of M9, always on} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=M15 l=2u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l57 lab=replica_n}
C {devices/lab_pin.sym} 940 320 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 980 350 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 980 320 0 1 {name=l60 lab=vss}
T {one fifth of M11} 900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 320 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l61 lab=replica}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l62 lab=sense}
T {1k test point for the loop-gain bench} 1220 370 0 0 0.2 0.2 {}
T {amplifier NMOS pair} -200 630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l63 lab=nt}
C {devices/lab_pin.sym} -20 720 0 0 {name=l64 lab=ib}
C {devices/lab_pin.sym} 20 750 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l66 lab=vss}
T {tail, half of M1} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=M17 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 690 0 1 {name=l67 lab=ntail}
C {devices/lab_pin.sym} 300 720 0 0 {name=l68 lab=ib}
C {devices/lab_pin.sym} 340 750 0 1 {name=l69 lab=nt}
C {devices/lab_pin.sym} 340 720 0 1 {name=l70 lab=vss}
T {10 uA tail} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 1 {name=l71 lab=na}
C {devices/lab_pin.sym} 620 720 0 0 {name=l72 lab=sense}
C {devices/lab_pin.sym} 660 750 0 1 {name=l73 lab=ntail}
C {devices/lab_pin.sym} 660 720 0 1 {name=l74 lab=vss}
T {L 1u, low VTN for 0.45 V input} 580 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 1 {name=l75 lab=nb}
C {devices/lab_pin.sym} 940 720 0 0 {name=l76 lab=out}
C {devices/lab_pin.sym} 980 750 0 1 {name=l77 lab=ntail}
C {devices/lab_pin.sym} 980 720 0 1 {name=l78 lab=vss}
T {matches M18} 900 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l80 lab=na}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l81 lab=na}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l82 lab=vdd}
T {L 1u mirror, 5 uA at low overdrive} 1220 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l84 lab=na}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l86 lab=vdd}
T {sources M18 current into vbn} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -20 980 0 0 {name=l88 lab=nb}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l89 lab=nb}
C {devices/lab_pin.sym} 20 980 0 1 {name=l90 lab=vdd}
T {matches M20} -60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 980 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 950 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 300 980 0 0 {name=l92 lab=nb}
C {devices/lab_pin.sym} 340 1010 0 1 {name=l93 lab=nc}
C {devices/lab_pin.sym} 340 980 0 1 {name=l94 lab=vdd}
T {folds M19 current down} 260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 980 0 0 {name=M24 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 950 0 1 {name=l95 lab=nc}
C {devices/lab_pin.sym} 620 980 0 0 {name=l96 lab=nc}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 660 980 0 1 {name=l98 lab=vss}
T {L 1u mirror for 5 uA} 580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 980 0 0 {name=M25 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 950 0 1 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 940 980 0 0 {name=l100 lab=nc}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 980 980 0 1 {name=l102 lab=vss}
T {sinks M19 current from vbn} 900 1030 0 0 0.2 0.2 {}
T {amplifier PMOS pair} -200 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=M26 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l105 lab=ptail}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l106 lab=vdd}
T {10 uA tail} -60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1380 0 0 {name=M27 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l107 lab=ptail}
C {devices/lab_pin.sym} 300 1380 0 0 {name=l108 lab=sense}
C {devices/lab_pin.sym} 340 1410 0 1 {name=l109 lab=pc}
C {devices/lab_pin.sym} 340 1380 0 1 {name=l110 lab=vdd}
T {works below 0.5 V input} 260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1380 0 0 {name=M28 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l111 lab=ptail}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l112 lab=out}
C {devices/lab_pin.sym} 660 1410 0 1 {name=l113 lab=vbn}
C {devices/lab_pin.sym} 660 1380 0 1 {name=l114 lab=vdd}
T {matches M27} 580 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1380 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l115 lab=pc}
C {devices/lab_pin.sym} 940 1380 0 0 {name=l116 lab=pc}
C {devices/lab_pin.sym} 980 1410 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 980 1380 0 1 {name=l118 lab=vss}
T {L 1u mirror for 5 uA} 900 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1380 0 0 {name=M30 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l119 lab=vbn}
C {devices/lab_pin.sym} 1260 1380 0 0 {name=l120 lab=pc}
C {devices/lab_pin.sym} 1300 1410 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1300 1380 0 1 {name=l122 lab=vss}
T {folds M27 current into vbn} 1220 1430 0 0 0.2 0.2 {}
T {compensation} -200 1690 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1780 0 0 {name=R2 w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1750 0 1 {name=l123 lab=vbn}
C {devices/lab_pin.sym} 0 1810 0 1 {name=l124 lab=miller}
T {5k puts the Miller zero in the left half-plane} -60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1780 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l125 lab=miller}
C {devices/lab_pin.sym} 320 1810 0 1 {name=l126 lab=replica}
T {1.95 pF Miller capacitor} 260 1830 0 0 0.2 0.2 {}
T {estimated wiring} -200 2090 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2180 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l127 lab=out}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l128 lab=vss}
T {100 um to the filter} -60 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2180 0 0 {name=Cw2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l129 lab=vbn}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l130 lab=vss}
T {across both sinks and the amplifier} 260 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2180 0 0 {name=Cw3 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 640 2150 0 1 {name=l131 lab=vbp}
C {devices/lab_pin.sym} 640 2210 0 1 {name=l132 lab=vss}
T {across both up sources} 580 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2180 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 2150 0 1 {name=l133 lab=dummy}
C {devices/lab_pin.sym} 960 2210 0 1 {name=l134 lab=vss}
T {short net between the steering pairs} 900 2230 0 0 0.2 0.2 {}
