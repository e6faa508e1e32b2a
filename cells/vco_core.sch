v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {vco_core.sch  --  LC VCO core, varactors and 4-bit bank} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/opin.sym} -520 -480 0 0 {name=p1 lab=outp}
C {devices/opin.sym} -520 -440 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -520 -400 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -520 -360 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} -520 -320 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -520 -280 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -520 -240 0 0 {name=p7 lab=b3}
C {devices/iopin.sym} -520 -200 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -520 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -520 -120 0 0 {name=p10 lab=vss}
T {bias mirror and tail} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MD l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
T {diode for the 20 uA sink at ib} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -480 0 0 {name=MT1 l=0.26u w=580u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l8 lab=vdd}
T {half of 1160 um, 3 mA at low Vdsat, 1:145} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -480 0 0 {name=MT2 l=0.26u w=580u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -510 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l102 lab=ib}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l103 lab=tail}
C {devices/lab_pin.sym} 660 -480 0 1 {name=l104 lab=vdd}
T {other half, drawn beside the PMOS row} 580 -430 0 0 0.2 0.2 {}
T {cross-coupled pairs} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MN1 l=0.4u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 lab=vss}
T {L 0.4 for low 1/f noise, Vgs near 0.5 V} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=MN2 l=0.4u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l16 lab=vss}
T {common centroid with MN1} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=MP1 l=0.4u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l18 lab=gp1}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l20 lab=tail}
T {L 0.4 for low 1/f noise, wide for low Vsg} 580 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -80 0 0 {name=MP2 l=0.4u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l22 lab=gp2}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l24 lab=tail}
T {common centroid with MP1} 900 -30 0 0 0.2 0.2 {}
T {PMOS gate coupling and bias} -200 230 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CC1a model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 0 350 0 1 {name=l26 lab=gp1}
T {one of four 20 um units, 2.4 pF} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 320 0 0 {name=CC2a model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 320 350 0 1 {name=l28 lab=gp2}
T {one of four 20 um units, 2.4 pF} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=RG1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 290 0 1 {name=l29 lab=gp1}
C {devices/lab_pin.sym} 640 350 0 1 {name=l30 lab=vbp}
T {2.6 k, settles in 6 ns} 580 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=RG2 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 290 0 1 {name=l31 lab=gp2}
C {devices/lab_pin.sym} 960 350 0 1 {name=l32 lab=vbp}
T {2.6 k, settles in 6 ns} 900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 320 0 0 {name=RS1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l34 lab=vbp}
T {10 k, tank common-mode sense} 1220 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=RS2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l36 lab=vbp}
T {10 k, tank common-mode sense} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=RB w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 0 610 0 1 {name=l38 lab=vss}
T {PMOS gates at a third of the tank level} -60 630 0 0 0.2 0.2 {}
T {varactor bias ladder} -200 890 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 980 0 0 {name=RL1 w=1e-6 l=10.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 950 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l40 lab=vb2}
T {ladder of 12 k, 100 uA, for a 2 to 3 k source} -60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 980 0 0 {name=RL2 w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 950 0 1 {name=l41 lab=vb2}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l42 lab=vb1}
T {ladder of 12 k, 100 uA, for a 2 to 3 k source} 260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 980 0 0 {name=RL3 w=1e-6 l=21.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 950 0 1 {name=l43 lab=vb1}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l44 lab=vss}
T {ladder of 12 k, 100 uA, for a 2 to 3 k source} 580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 980 0 0 {name=CL1a model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 950 0 1 {name=l45 lab=vb1}
C {devices/lab_pin.sym} 960 1010 0 1 {name=l46 lab=vss}
T {one of four 20 um units, 2.4 pF} 900 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 980 0 0 {name=CL2a model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 950 0 1 {name=l47 lab=vb2}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l48 lab=vss}
T {one of four 20 um units, 2.4 pF} 1220 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CC1b model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 1 {name=l200 lab=outn}
C {devices/lab_pin.sym} 0 750 0 1 {name=l201 lab=gp1}
T {kit MIM stops at 30 um} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 720 0 0 {name=CC1c model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=l202 lab=outn}
C {devices/lab_pin.sym} 320 750 0 1 {name=l203 lab=gp1}
T {kit MIM stops at 30 um} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 720 0 0 {name=CC1d model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 1 {name=l204 lab=outn}
C {devices/lab_pin.sym} 640 750 0 1 {name=l205 lab=gp1}
T {kit MIM stops at 30 um} 580 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 720 0 0 {name=CC2b model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 690 0 1 {name=l206 lab=outp}
C {devices/lab_pin.sym} 960 750 0 1 {name=l207 lab=gp2}
T {kit MIM stops at 30 um} 900 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 720 0 0 {name=CC2c model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l208 lab=outp}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l209 lab=gp2}
T {kit MIM stops at 30 um} 1220 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 720 0 0 {name=CC2d model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 690 0 1 {name=l210 lab=outp}
C {devices/lab_pin.sym} 1600 750 0 1 {name=l211 lab=gp2}
T {kit MIM stops at 30 um} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1160 0 0 {name=CL1b model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l212 lab=vb1}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l213 lab=vss}
T {kit MIM stops at 30 um} -60 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1160 0 0 {name=CL1c model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l214 lab=vb1}
C {devices/lab_pin.sym} 320 1190 0 1 {name=l215 lab=vss}
T {kit MIM stops at 30 um} 260 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1160 0 0 {name=CL1d model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l216 lab=vb1}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l217 lab=vss}
T {kit MIM stops at 30 um} 580 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1160 0 0 {name=CL2b model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1130 0 1 {name=l218 lab=vb2}
C {devices/lab_pin.sym} 960 1190 0 1 {name=l219 lab=vss}
T {kit MIM stops at 30 um} 900 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1160 0 0 {name=CL2c model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l220 lab=vb2}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l221 lab=vss}
T {kit MIM stops at 30 um} 1220 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1160 0 0 {name=CL2d model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1130 0 1 {name=l222 lab=vb2}
C {devices/lab_pin.sym} 1600 1190 0 1 {name=l223 lab=vss}
T {kit MIM stops at 30 um} 1540 1210 0 0 0.2 0.2 {}
T {varactor sections} -200 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1380 0 0 {name=CV1p model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l50 lab=gv1p}
T {about twice the varactor} -60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1380 0 0 {name=RV1p w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l51 lab=gv1p}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l52 lab=vb1}
T {5.2 k, settles in 8 ns} 260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1380 0 0 {name=MV1p l=0.5u w=2u ng=2 m=57 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l53 lab=vctrl}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l54 lab=gv1p}
C {devices/lab_pin.sym} 660 1410 0 1 {name=l55 lab=vctrl}
C {devices/lab_pin.sym} 660 1380 0 1 {name=l56 lab=vss}
T {57 x 2/0.5, section 1} 580 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1380 0 0 {name=CV1n model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1350 0 1 {name=l57 lab=outn}
C {devices/lab_pin.sym} 960 1410 0 1 {name=l58 lab=gv1n}
T {about twice the varactor} 900 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1380 0 0 {name=RV1n w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l59 lab=gv1n}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l60 lab=vb1}
T {5.2 k, settles in 8 ns} 1220 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1380 0 0 {name=MV1n l=0.5u w=2u ng=2 m=57 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l61 lab=vctrl}
C {devices/lab_pin.sym} 1580 1380 0 0 {name=l62 lab=gv1n}
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l63 lab=vctrl}
C {devices/lab_pin.sym} 1620 1380 0 1 {name=l64 lab=vss}
T {57 x 2/0.5, section 1} 1540 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1640 0 0 {name=CV2p model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1610 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l66 lab=gv2p}
T {about twice the varactor} -60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1640 0 0 {name=RV2p w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 1610 0 1 {name=l67 lab=gv2p}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l68 lab=vb2}
T {5.2 k, settles in 8 ns} 260 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1640 0 0 {name=MV2p l=0.5u w=2u ng=2 m=29 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1610 0 1 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 620 1640 0 0 {name=l70 lab=gv2p}
C {devices/lab_pin.sym} 660 1670 0 1 {name=l71 lab=vctrl}
C {devices/lab_pin.sym} 660 1640 0 1 {name=l72 lab=vss}
T {29 x 2/0.5, section 2} 580 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1640 0 0 {name=CV2n model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1610 0 1 {name=l73 lab=outn}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l74 lab=gv2n}
T {about twice the varactor} 900 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1640 0 0 {name=RV2n w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 1610 0 1 {name=l75 lab=gv2n}
C {devices/lab_pin.sym} 1280 1670 0 1 {name=l76 lab=vb2}
T {5.2 k, settles in 8 ns} 1220 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1640 0 0 {name=MV2n l=0.5u w=2u ng=2 m=29 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1610 0 1 {name=l77 lab=vctrl}
C {devices/lab_pin.sym} 1580 1640 0 0 {name=l78 lab=gv2n}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l79 lab=vctrl}
C {devices/lab_pin.sym} 1620 1640 0 1 {name=l80 lab=vss}
T {29 x 2/0.5, section 2} 1540 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CV3p model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l81 lab=outp}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l82 lab=gv3p}
T {about twice the varactor} -60 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1900 0 0 {name=RV3p w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l83 lab=gv3p}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l84 lab=vdd}
T {5.2 k, settles in 8 ns} 260 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1900 0 0 {name=MV3p l=0.5u w=2u ng=2 m=57 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1870 0 1 {name=l85 lab=vctrl}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l86 lab=gv3p}
C {devices/lab_pin.sym} 660 1930 0 1 {name=l87 lab=vctrl}
C {devices/lab_pin.sym} 660 1900 0 1 {name=l88 lab=vss}
T {57 x 2/0.5, section 3} 580 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1900 0 0 {name=CV3n model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1870 0 1 {name=l89 lab=outn}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l90 lab=gv3n}
T {about twice the varactor} 900 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1900 0 0 {name=RV3n w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=l91 lab=gv3n}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l92 lab=vdd}
T {5.2 k, settles in 8 ns} 1220 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=MV3n l=0.5u w=2u ng=2 m=57 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1870 0 1 {name=l93 lab=vctrl}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l94 lab=gv3n}
C {devices/lab_pin.sym} 1620 1930 0 1 {name=l95 lab=vctrl}
C {devices/lab_pin.sym} 1620 1900 0 1 {name=l96 lab=vss}
T {57 x 2/0.5, section 3} 1540 1950 0 0 0.2 0.2 {}
T {capacitor bank} -200 2210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l98 lab=b0}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l99 lab=bb0}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l100 lab=vdd}
T {1 um wide for its contacts, static load} -60 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2300 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2270 0 1 {name=l101 lab=bb0}
C {devices/lab_pin.sym} 300 2300 0 0 {name=l102 lab=b0}
C {devices/lab_pin.sym} 340 2330 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 340 2300 0 1 {name=l104 lab=vss}
T {1 um wide for its contacts, static load} 260 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2300 0 0 {name=CB0p model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 2270 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 640 2330 0 1 {name=l106 lab=s0p}
T {1 x 124 fF, about 33 MHz} 580 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2300 0 0 {name=RB0p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 2270 0 1 {name=l107 lab=s0p}
C {devices/lab_pin.sym} 960 2330 0 1 {name=l108 lab=bb0}
T {10 k, holds the off switch reverse biased} 900 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2300 0 0 {name=CB0n model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 1280 2330 0 1 {name=l110 lab=s0n}
T {1 x 124 fF, about 33 MHz} 1220 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2300 0 0 {name=RB0n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 2270 0 1 {name=l111 lab=s0n}
C {devices/lab_pin.sym} 1600 2330 0 1 {name=l112 lab=bb0}
T {10 k, holds the off switch reverse biased} 1540 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MS0 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l113 lab=s0p}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l114 lab=b0}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l115 lab=s0n}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l116 lab=vss}
T {20 um, on-branch Q about 24 at slow} -60 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2560 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2530 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 300 2560 0 0 {name=l118 lab=b1}
C {devices/lab_pin.sym} 340 2590 0 1 {name=l119 lab=bb1}
C {devices/lab_pin.sym} 340 2560 0 1 {name=l120 lab=vdd}
T {1 um wide for its contacts, static load} 260 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2560 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2530 0 1 {name=l121 lab=bb1}
C {devices/lab_pin.sym} 620 2560 0 0 {name=l122 lab=b1}
C {devices/lab_pin.sym} 660 2590 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 660 2560 0 1 {name=l124 lab=vss}
T {1 um wide for its contacts, static load} 580 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2560 0 0 {name=CB1p model=cap_cmim w=9.1e-6 l=9.1e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 2530 0 1 {name=l125 lab=outp}
C {devices/lab_pin.sym} 960 2590 0 1 {name=l126 lab=s1p}
T {2 x 124 fF, about 66 MHz} 900 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 2560 0 0 {name=RB1p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 2530 0 1 {name=l127 lab=s1p}
C {devices/lab_pin.sym} 1280 2590 0 1 {name=l128 lab=bb1}
T {10 k, holds the off switch reverse biased} 1220 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2560 0 0 {name=CB1n model=cap_cmim w=9.1e-6 l=9.1e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2530 0 1 {name=l129 lab=outn}
C {devices/lab_pin.sym} 1600 2590 0 1 {name=l130 lab=s1n}
T {2 x 124 fF, about 66 MHz} 1540 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2820 0 0 {name=RB1n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2790 0 1 {name=l131 lab=s1n}
C {devices/lab_pin.sym} 0 2850 0 1 {name=l132 lab=bb1}
T {10 k, holds the off switch reverse biased} -60 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2820 0 0 {name=MS1 l=0.13u w=20u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2790 0 1 {name=l133 lab=s1p}
C {devices/lab_pin.sym} 300 2820 0 0 {name=l134 lab=b1}
C {devices/lab_pin.sym} 340 2850 0 1 {name=l135 lab=s1n}
C {devices/lab_pin.sym} 340 2820 0 1 {name=l136 lab=vss}
T {40 um, on-branch Q about 24 at slow} 260 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2820 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 2790 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 620 2820 0 0 {name=l138 lab=b2}
C {devices/lab_pin.sym} 660 2850 0 1 {name=l139 lab=bb2}
C {devices/lab_pin.sym} 660 2820 0 1 {name=l140 lab=vdd}
T {1 um wide for its contacts, static load} 580 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2820 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2790 0 1 {name=l141 lab=bb2}
C {devices/lab_pin.sym} 940 2820 0 0 {name=l142 lab=b2}
C {devices/lab_pin.sym} 980 2850 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 980 2820 0 1 {name=l144 lab=vss}
T {1 um wide for its contacts, static load} 900 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2820 0 0 {name=CB2p model=cap_cmim w=9.1e-6 l=9.1e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2790 0 1 {name=l145 lab=outp}
C {devices/lab_pin.sym} 1280 2850 0 1 {name=l146 lab=s2p}
T {4 x 124 fF, about 132 MHz} 1220 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2820 0 0 {name=RB2p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 2790 0 1 {name=l147 lab=s2p}
C {devices/lab_pin.sym} 1600 2850 0 1 {name=l148 lab=bb2}
T {10 k, holds the off switch reverse biased} 1540 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3080 0 0 {name=CB2n model=cap_cmim w=9.1e-6 l=9.1e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 3050 0 1 {name=l149 lab=outn}
C {devices/lab_pin.sym} 0 3110 0 1 {name=l150 lab=s2n}
T {4 x 124 fF, about 132 MHz} -60 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3080 0 0 {name=RB2n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 3050 0 1 {name=l151 lab=s2n}
C {devices/lab_pin.sym} 320 3110 0 1 {name=l152 lab=bb2}
T {10 k, holds the off switch reverse biased} 260 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3080 0 0 {name=MS2 l=0.13u w=20u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 3050 0 1 {name=l153 lab=s2p}
C {devices/lab_pin.sym} 620 3080 0 0 {name=l154 lab=b2}
C {devices/lab_pin.sym} 660 3110 0 1 {name=l155 lab=s2n}
C {devices/lab_pin.sym} 660 3080 0 1 {name=l156 lab=vss}
T {80 um, on-branch Q about 24 at slow} 580 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3080 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3050 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 940 3080 0 0 {name=l158 lab=b3}
C {devices/lab_pin.sym} 980 3110 0 1 {name=l159 lab=bb3}
C {devices/lab_pin.sym} 980 3080 0 1 {name=l160 lab=vdd}
T {1 um wide for its contacts, static load} 900 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3080 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 3050 0 1 {name=l161 lab=bb3}
C {devices/lab_pin.sym} 1260 3080 0 0 {name=l162 lab=b3}
C {devices/lab_pin.sym} 1300 3110 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1300 3080 0 1 {name=l164 lab=vss}
T {1 um wide for its contacts, static load} 1220 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3080 0 0 {name=CB3p model=cap_cmim w=9.1e-6 l=9.1e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3050 0 1 {name=l165 lab=outp}
C {devices/lab_pin.sym} 1600 3110 0 1 {name=l166 lab=s3p}
T {8 x 124 fF, about 264 MHz} 1540 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3340 0 0 {name=RB3p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3310 0 1 {name=l167 lab=s3p}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l168 lab=bb3}
T {10 k, holds the off switch reverse biased} -60 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3340 0 0 {name=CB3n model=cap_cmim w=9.1e-6 l=9.1e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3310 0 1 {name=l169 lab=outn}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l170 lab=s3n}
T {8 x 124 fF, about 264 MHz} 260 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3340 0 0 {name=RB3n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 3310 0 1 {name=l171 lab=s3n}
C {devices/lab_pin.sym} 640 3370 0 1 {name=l172 lab=bb3}
T {10 k, holds the off switch reverse biased} 580 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3340 0 0 {name=MS3 l=0.13u w=20u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3310 0 1 {name=l173 lab=s3p}
C {devices/lab_pin.sym} 940 3340 0 0 {name=l174 lab=b3}
C {devices/lab_pin.sym} 980 3370 0 1 {name=l175 lab=s3n}
C {devices/lab_pin.sym} 980 3340 0 1 {name=l176 lab=vss}
T {160 um, on-branch Q about 24 at slow} 900 3390 0 0 0.2 0.2 {}

