v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -820 3000 -820 {}
T {vco_core.sch  --  LC VCO core, varactors and 4-bit bank} -560 -805 0 0 0.4 0.4 {}
L 4 -560 -760 3000 -760 {}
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
T {bias mirror and tail} -160 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -200 0 0 {name=MD l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -160 -300 0 0 {name=l3 lab=ib}
N -160 -300 -100 -300 {lab=ib}
N -100 -300 160 -300 {lab=ib}
N 160 -300 440 -300 {lab=ib}
N -100 -300 -100 -200 {lab=ib}
N -100 -200 -80 -200 {lab=ib}
N -100 -200 -100 -140 {lab=ib}
N -100 -140 -40 -140 {lab=ib}
N -40 -140 -40 -170 {lab=ib}
T {2 x 4/0.26 diode for} -340 -230 0 0 0.2 0.2 {}
T {the 20 uA at ib} -340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=MT1 l=0.26u w=580u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l5 lab=vdd}
N 160 -200 160 -300 {lab=ib}
N 200 -170 200 -100 {lab=tail}
T {half of 1160/0.26, 1:145 for 3 mA} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 1 {name=MT2 l=0.26u w=580u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l7 lab=vdd}
N 440 -200 440 -300 {lab=ib}
N 400 -170 400 -100 {lab=tail}
T {other half, drawn beside the PMOS row} 320 -345 0 0 0.2 0.2 {}
T {cross-coupled pairs} -340 -70 0 0 0.4 0.4 {}
N 0 -100 200 -100 {lab=tail}
N 200 -100 300 -100 {lab=tail}
N 300 -100 400 -100 {lab=tail}
N 400 -100 600 -100 {lab=tail}
C {devices/lab_wire.sym} 300 -100 0 0 {name=l8 sig_type=std_logic lab=tail}
N 0 -100 0 -60 {lab=tail}
N 0 -60 0 -30 {lab=tail}
N 600 -100 600 -60 {lab=tail}
N 600 -60 600 -30 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 1 {name=MP1 l=0.4u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 0 -40 0 {lab=tail}
N -40 0 -40 -60 {lab=tail}
N -40 -60 0 -60 {lab=tail}
T {240/0.4, long channel for low 1/f} -260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=MP2 l=0.4u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 0 640 0 {lab=tail}
N 640 0 640 -60 {lab=tail}
N 640 -60 600 -60 {lab=tail}
T {common centroid with MP1} 660 20 0 0 0.2 0.2 {}
N 40 0 40 120 {lab=gp1}
N 40 120 220 120 {lab=gp1}
N 220 120 470 120 {lab=gp1}
C {sg13g2_pr/cap_cmim.sym} 500 120 1 0 {name=CC1 model=cap_cmim w=20e-6 l=20e-6 m=4 spiceprefix=X}
N 530 120 600 120 {lab=outn}
T {4 x 20 um units, 2.4 pF, 3x the gate} 430 70 0 0 0.2 0.2 {}
N 560 0 560 180 {lab=gp2}
N 560 180 400 180 {lab=gp2}
N 400 180 130 180 {lab=gp2}
C {sg13g2_pr/cap_cmim.sym} 100 180 3 0 {name=CC2 model=cap_cmim w=20e-6 l=20e-6 m=4 spiceprefix=X}
N 70 180 0 180 {lab=outp}
T {4 x 20 um, 2.4 pF} 50 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 240 0 0 {name=RG1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 120 220 210 {lab=gp1}
N 220 270 220 300 {lab=vbp}
T {2.6 k, 6 ns} 235 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=RG2 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 180 400 210 {lab=gp2}
N 400 270 400 300 {lab=vbp}
T {2.6 k, 6 ns} 415 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 300 3 0 {name=RS1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 300 90 300 {lab=outp}
T {10 k, tank level sense} 20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 300 1 0 {name=RS2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 510 300 600 300 {lab=outn}
T {10 k} 500 345 0 0 0.2 0.2 {}
N 150 300 220 300 {lab=vbp}
N 220 300 310 300 {lab=vbp}
N 310 300 400 300 {lab=vbp}
N 400 300 450 300 {lab=vbp}
C {sg13g2_pr/rppd.sym} 310 400 0 0 {name=RB w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 310 300 310 370 {lab=vbp}
C {devices/lab_pin.sym} 310 430 0 1 {name=l10 lab=vss}
T {2.6 k, gates at a third} 330 385 0 0 0.2 0.2 {}
T {of the tank level} 330 403 0 0 0.2 0.2 {}
N 0 30 0 180 {lab=outp}
N 0 180 0 300 {lab=outp}
N 0 300 0 390 {lab=outp}
N 0 390 0 470 {lab=outp}
N 0 470 0 570 {lab=outp}
N 0 390 -60 390 {lab=outp}
C {devices/lab_pin.sym} -60 390 0 0 {name=l11 lab=outp}
N 600 30 600 120 {lab=outn}
N 600 120 600 300 {lab=outn}
N 600 300 600 390 {lab=outn}
N 600 390 600 500 {lab=outn}
N 600 500 600 570 {lab=outn}
N 600 390 660 390 {lab=outn}
C {devices/lab_pin.sym} 660 390 0 1 {name=l12 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 600 0 1 {name=MN1 l=0.4u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 600 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 0 630 0 0 {name=l14 lab=vss}
T {150/0.4, long channel for low 1/f} -240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 600 0 0 {name=MN2 l=0.4u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 600 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 600 630 0 1 {name=l16 lab=vss}
T {common centroid with MN1} 620 650 0 0 0.2 0.2 {}
N 40 600 40 500 {lab=outn}
N 40 500 600 500 {lab=outn}
N 560 600 560 470 {lab=outp}
N 560 470 0 470 {lab=outp}
T {varactor bias ladder} 940 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RL1 w=0.5e-6 l=10.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l17 lab=vdd}
T {vb2 at 0.76 vdd} 860 -295 0 0 0.2 0.2 {}
N 1000 -270 1000 -240 {lab=vb2}
N 1000 -240 1000 -210 {lab=vb2}
C {sg13g2_pr/rppd.sym} 1000 -180 0 0 {name=RL2 w=0.5e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vb1 at 0.46 vdd} 860 -175 0 0 0.2 0.2 {}
N 1000 -150 1000 -120 {lab=vb1}
N 1000 -120 1000 -90 {lab=vb1}
C {sg13g2_pr/rppd.sym} 1000 -60 0 0 {name=RL3 w=0.5e-6 l=21.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l18 lab=vss}
T {24 k in all, 50 uA, 4 to 6 k} 860 0 0 0 0.2 0.2 {}
T {at the taps, 10 to 14 ns with CL} 860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -210 0 0 {name=CL2 model=cap_cmim w=20e-6 l=20e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l19 lab=vss}
N 1000 -240 1120 -240 {lab=vb2}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l82 lab=vb2}
T {2.4 pF} 1135 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -90 0 0 {name=CL1 model=cap_cmim w=20e-6 l=20e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l20 lab=vss}
N 1000 -120 1120 -120 {lab=vb1}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=l83 lab=vb1}
T {2.4 pF} 1135 -55 0 0 0.2 0.2 {}
N 1120 -120 1400 -120 {lab=vb1}
N 1120 -240 1240 -240 {lab=vb2}
N 1240 -240 1240 180 {lab=vb2}
N 1240 180 1400 180 {lab=vb2}
T {varactor sections} 1440 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=CV1p model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l21 lab=outp}
T {about twice the varactor} 1280 -360 0 0 0.2 0.2 {}
N 1400 -270 1400 -240 {lab=gv1p}
N 1400 -240 1520 -240 {lab=gv1p}
N 1400 -240 1400 -210 {lab=gv1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -240 0 0 {name=MV1p l=0.5u w=2u ng=2 m=57 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -270 0 1 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 1560 -240 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1560 -210 0 1 {name=l24 lab=vctrl}
T {57 x 2/0.5, tunes below 0.55 V} 1580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -180 0 0 {name=RV1p w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.2 k, settles in 8 ns} 1420 -190 0 0 0.2 0.2 {}
N 1400 -150 1400 -120 {lab=vb1}
N 1400 -120 1960 -120 {lab=vb1}
N 1960 -120 1960 -150 {lab=vb1}
C {sg13g2_pr/cap_cmim.sym} 1960 -300 0 0 {name=CV1n model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -330 0 0 {name=l25 lab=outn}
T {about twice the varactor} 1980 -290 0 0 0.2 0.2 {}
N 1960 -270 1960 -240 {lab=gv1n}
N 1960 -240 1840 -240 {lab=gv1n}
N 1960 -240 1960 -210 {lab=gv1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -240 0 1 {name=MV1n l=0.5u w=2u ng=2 m=57 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 1800 -240 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1800 -210 0 0 {name=l28 lab=vctrl}
T {57 x 2/0.5} 1760 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 -180 0 0 {name=RV1n w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.2 k} 1980 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CV2p model=cap_cmim w=24.6e-6 l=24.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l29 lab=outp}
T {about twice the varactor} 1280 -60 0 0 0.2 0.2 {}
N 1400 30 1400 60 {lab=gv2p}
N 1400 60 1520 60 {lab=gv2p}
N 1400 60 1400 90 {lab=gv2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 0 {name=MV2p l=0.5u w=2u ng=2 m=38 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} 1560 60 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1560 90 0 1 {name=l32 lab=vctrl}
T {38 x 2/0.5, tunes above 0.55 V at ff and 85 C} 1580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=RV2p w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.2 k} 1420 110 0 0 0.2 0.2 {}
N 1400 150 1400 180 {lab=vb2}
N 1400 180 1960 180 {lab=vb2}
N 1960 180 1960 150 {lab=vb2}
C {sg13g2_pr/cap_cmim.sym} 1960 0 0 0 {name=CV2n model=cap_cmim w=24.6e-6 l=24.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l33 lab=outn}
T {about twice the varactor} 1980 10 0 0 0.2 0.2 {}
N 1960 30 1960 60 {lab=gv2n}
N 1960 60 1840 60 {lab=gv2n}
N 1960 60 1960 90 {lab=gv2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 60 0 1 {name=MV2n l=0.5u w=2u ng=2 m=38 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l34 lab=vctrl}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1800 90 0 0 {name=l36 lab=vctrl}
T {38 x 2/0.5} 1760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 120 0 0 {name=RV2n w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.2 k} 1980 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CV3p model=cap_cmim w=25.1e-6 l=25.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l37 lab=outp}
T {about twice the varactor} 1280 240 0 0 0.2 0.2 {}
N 1400 330 1400 360 {lab=gv3p}
N 1400 360 1520 360 {lab=gv3p}
N 1400 360 1400 390 {lab=gv3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 0 {name=MV3p l=0.5u w=2u ng=2 m=45 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l38 lab=vctrl}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l40 lab=vctrl}
T {45 x 2/0.5, tunes above 0.55 V at ss} 1580 300 0 0 0.2 0.2 {}
T {biased at vdd through RF3p and RF3n} 1580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 420 0 0 {name=RV3p w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.2 k} 1420 410 0 0 0.2 0.2 {}
N 1400 450 1400 480 {lab=vb3p}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l41 lab=vb3p}
N 1960 450 1960 480 {lab=vb3n}
C {devices/lab_pin.sym} 1960 480 0 1 {name=l84 lab=vb3n}
C {sg13g2_pr/rppd.sym} 1300 560 0 0 {name=RF3p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l86 lab=vb3p}
T {10 k, 12 ns with CF3p} 1140 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 620 0 0 {name=CF3p model=cap_cmim w=20e-6 l=20e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1400 590 0 0 {name=l87 lab=vb3p}
C {devices/lab_pin.sym} 1400 650 0 0 {name=l88 lab=vss}
T {2 x 20 um, 1.2 pF, passes a} 1180 660 0 0 0.2 0.2 {}
T {tenth of vdd at 50 MHz with RV3p} 1180 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 560 0 0 {name=RF3n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2060 530 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2060 590 0 1 {name=l90 lab=vb3n}
T {10 k, as RF3p} 2080 555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 620 0 0 {name=CF3n model=cap_cmim w=20e-6 l=20e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1960 590 0 1 {name=l91 lab=vb3n}
C {devices/lab_pin.sym} 1960 650 0 1 {name=l92 lab=vss}
T {1.2 pF, as CF3p} 1980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1960 300 0 0 {name=CV3n model=cap_cmim w=25.1e-6 l=25.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 270 0 0 {name=l42 lab=outn}
T {about twice the varactor} 1980 310 0 0 0.2 0.2 {}
N 1960 330 1960 360 {lab=gv3n}
N 1960 360 1840 360 {lab=gv3n}
N 1960 360 1960 390 {lab=gv3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 360 0 1 {name=MV3n l=0.5u w=2u ng=2 m=45 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l43 lab=vctrl}
C {devices/lab_pin.sym} 1800 360 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1800 390 0 0 {name=l45 lab=vctrl}
T {45 x 2/0.5} 1760 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 420 0 0 {name=RV3n w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.2 k} 1980 410 0 0 0.2 0.2 {}
T {capacitor bank} 40 780 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CB0p model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l46 lab=outp}
T {1 x 124 fF, about 33 MHz} 325 890 0 0 0.2 0.2 {}
N 300 930 300 960 {lab=s0p}
N 300 960 420 960 {lab=s0p}
N 300 960 300 1060 {lab=s0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 990 0 0 {name=MS0 l=0.13u w=15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 990 0 0 {name=l47 lab=b0}
C {devices/lab_pin.sym} 420 990 0 1 {name=l48 lab=vss}
T {15 um a unit, on-branch Q about 16 at slow} 435 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 900 0 0 {name=CB0n model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 0 {name=l49 lab=outn}
T {1 x 124 fF} 685 890 0 0 0.2 0.2 {}
N 660 930 660 1020 {lab=s0n}
N 420 1020 660 1020 {lab=s0n}
N 660 1020 660 1060 {lab=s0n}
C {sg13g2_pr/rppd.sym} 300 1090 0 0 {name=RB0p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k, holds the off switch} 320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 1090 0 0 {name=RB0n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k} 680 1080 0 0 0.2 0.2 {}
N 300 1120 300 1150 {lab=bb0}
N 660 1120 660 1150 {lab=bb0}
N 160 1150 300 1150 {lab=bb0}
N 300 1150 660 1150 {lab=bb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1100 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 1070 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 160 1100 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1200 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 1200 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 160 1230 0 1 {name=l53 lab=vss}
N 160 1130 160 1150 {lab=bb0}
N 160 1150 160 1170 {lab=bb0}
N 120 1100 120 1150 {lab=b0}
N 120 1150 120 1200 {lab=b0}
N 80 1150 120 1150 {lab=b0}
C {devices/lab_pin.sym} 80 1150 0 0 {name=l54 lab=b0}
T {2 um wide for its contacts, static load} 40 1260 0 0 0.2 0.2 {}
T {1 um wide for its contacts} 40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=CB1p model=cap_cmim w=9.1e-6 l=9.1e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l55 lab=outp}
T {2 x 124 fF, about 66 MHz} 1025 890 0 0 0.2 0.2 {}
N 1000 930 1000 960 {lab=s1p}
N 1000 960 1120 960 {lab=s1p}
N 1000 960 1000 1060 {lab=s1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 990 0 0 {name=MS1 l=0.13u w=15u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l56 lab=b1}
C {devices/lab_pin.sym} 1120 990 0 1 {name=l57 lab=vss}
T {2 units, Q as bit 0} 1135 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 900 0 0 {name=CB1n model=cap_cmim w=9.1e-6 l=9.1e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1360 870 0 0 {name=l58 lab=outn}
T {2 x 124 fF} 1385 890 0 0 0.2 0.2 {}
N 1360 930 1360 1020 {lab=s1n}
N 1120 1020 1360 1020 {lab=s1n}
N 1360 1020 1360 1060 {lab=s1n}
C {sg13g2_pr/rppd.sym} 1000 1090 0 0 {name=RB1p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k} 1020 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1090 0 0 {name=RB1n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k} 1380 1080 0 0 0.2 0.2 {}
N 1000 1120 1000 1150 {lab=bb1}
N 1360 1120 1360 1150 {lab=bb1}
N 860 1150 1000 1150 {lab=bb1}
N 1000 1150 1360 1150 {lab=bb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l62 lab=vss}
N 860 1130 860 1150 {lab=bb1}
N 860 1150 860 1170 {lab=bb1}
N 820 1100 820 1150 {lab=b1}
N 820 1150 820 1200 {lab=b1}
N 780 1150 820 1150 {lab=b1}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l63 lab=b1}
T {as bit 0} 740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 900 0 0 {name=CB2p model=cap_cmim w=9.1e-6 l=9.1e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l64 lab=outp}
T {4 x 124 fF, about 132 MHz} 1725 890 0 0 0.2 0.2 {}
N 1700 930 1700 960 {lab=s2p}
N 1700 960 1820 960 {lab=s2p}
N 1700 960 1700 1060 {lab=s2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 990 0 0 {name=MS2 l=0.13u w=15u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 990 0 0 {name=l65 lab=b2}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l66 lab=vss}
T {4 units, Q as bit 0} 1835 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2060 900 0 0 {name=CB2n model=cap_cmim w=9.1e-6 l=9.1e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 2060 870 0 0 {name=l67 lab=outn}
T {4 x 124 fF} 2085 890 0 0 0.2 0.2 {}
N 2060 930 2060 1020 {lab=s2n}
N 1820 1020 2060 1020 {lab=s2n}
N 2060 1020 2060 1060 {lab=s2n}
C {sg13g2_pr/rppd.sym} 1700 1090 0 0 {name=RB2p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k} 1720 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 1090 0 0 {name=RB2n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k} 2080 1080 0 0 0.2 0.2 {}
N 1700 1120 1700 1150 {lab=bb2}
N 2060 1120 2060 1150 {lab=bb2}
N 1560 1150 1700 1150 {lab=bb2}
N 1700 1150 2060 1150 {lab=bb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1100 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1070 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1560 1100 0 1 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1200 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l71 lab=vss}
N 1560 1130 1560 1150 {lab=bb2}
N 1560 1150 1560 1170 {lab=bb2}
N 1520 1100 1520 1150 {lab=b2}
N 1520 1150 1520 1200 {lab=b2}
N 1480 1150 1520 1150 {lab=b2}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l72 lab=b2}
T {as bit 0} 1440 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=CB3p model=cap_cmim w=9.1e-6 l=9.1e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l73 lab=outp}
T {8 x 124 fF, about 264 MHz} 2425 890 0 0 0.2 0.2 {}
N 2400 930 2400 960 {lab=s3p}
N 2400 960 2520 960 {lab=s3p}
N 2400 960 2400 1060 {lab=s3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 990 0 0 {name=MS3 l=0.13u w=15u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 990 0 0 {name=l74 lab=b3}
C {devices/lab_pin.sym} 2520 990 0 1 {name=l75 lab=vss}
T {8 units, Q as bit 0} 2535 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2760 900 0 0 {name=CB3n model=cap_cmim w=9.1e-6 l=9.1e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 870 0 0 {name=l76 lab=outn}
T {8 x 124 fF} 2785 890 0 0 0.2 0.2 {}
N 2760 930 2760 1020 {lab=s3n}
N 2520 1020 2760 1020 {lab=s3n}
N 2760 1020 2760 1060 {lab=s3n}
C {sg13g2_pr/rppd.sym} 2400 1090 0 0 {name=RB3p w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k} 2420 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2760 1090 0 0 {name=RB3n w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k} 2780 1080 0 0 0.2 0.2 {}
N 2400 1120 2400 1150 {lab=bb3}
N 2760 1120 2760 1150 {lab=bb3}
N 2260 1150 2400 1150 {lab=bb3}
N 2400 1150 2760 1150 {lab=bb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1100 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1070 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2260 1100 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l80 lab=vss}
N 2260 1130 2260 1150 {lab=bb3}
N 2260 1150 2260 1170 {lab=bb3}
N 2220 1100 2220 1150 {lab=b3}
N 2220 1150 2220 1200 {lab=b3}
N 2180 1150 2220 1150 {lab=b3}
C {devices/lab_pin.sym} 2180 1150 0 0 {name=l81 lab=b3}
T {as bit 0} 2140 1260 0 0 0.2 0.2 {}
