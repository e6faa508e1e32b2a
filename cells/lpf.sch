v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {lpf.sch  --  third-order passive loop filter} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/ipin.sym} -520 -480 0 0 {name=p1 lab=vcp}
C {devices/iopin.sym} -520 -440 0 0 {name=p2 lab=vc2}
C {devices/opin.sym} -520 -400 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -520 -360 0 0 {name=p4 lab=vss}
T {zero and integrating pole} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R1 w=2e-6 l=42.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l2 lab=vc2}
T {R1 5.6k, 129.6 ohm/um at w 2u} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -480 0 0 {name=C2 model=cap_cmim w=75e-6 l=75.5e-6 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l3 lab=vc2}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l4 lab=vss}
T {C2 85 pF, ten 8.5 pF plates} 260 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -480 0 0 {name=C1 model=cap_cmim w=20e-6 l=19.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l5 lab=vcp}
C {devices/lab_pin.sym} 640 -450 0 1 {name=l6 lab=vss}
T {C1 0.6 pF} 580 -430 0 0 0.2 0.2 {}
T {ripple pole} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R2 w=2e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l7 lab=vcp}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l8 lab=vctrl}
T {R2 1.0k} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -80 0 0 {name=C3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l10 lab=vss}
T {C3 1.5 pF, VCO input adds 0.5 to 2 pF} 260 -30 0 0 0.2 0.2 {}
T {estimated wiring} -200 230 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l11 lab=vcp}
C {devices/lab_pin.sym} 0 350 0 1 {name=l12 lab=vss}
T {150 um from the pump} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 320 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l13 lab=vc2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l14 lab=vss}
T {across the C2 array} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 320 0 0 {name=Cw3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 640 290 0 1 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 640 350 0 1 {name=l16 lab=vss}
T {200 um to the varactors} 580 370 0 0 0.2 0.2 {}
