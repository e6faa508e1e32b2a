v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {vco_ind.sch  --  lumped 2 nH tank inductor, Q 12} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/iopin.sym} -520 -480 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -520 -440 0 0 {name=p2 lab=n}
T {lumped tank inductor} -200 -570 0 0 0.4 0.4 {}
C {devices/res.sym} 0 -480 0 0 {name=R1 value=1.3 m=1}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l1 lab=p}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l2 lab=a}
T {half of 2.6 ohm for symmetry} -60 -430 0 0 0.2 0.2 {}
C {devices/ind.sym} 320 -480 0 0 {name=L1 value=2n m=1}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l4 lab=b}
T {2 nH differential, no kit model} 260 -430 0 0 0.2 0.2 {}
C {devices/res.sym} 640 -480 0 0 {name=R2 value=1.3 m=1}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 640 -450 0 1 {name=l6 lab=n}
T {Q 12 at 2.5 GHz} 580 -430 0 0 0.2 0.2 {}
