v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -720 1800 -720 {}
T {decap.sch  --  supply decoupling damped against the bond wire} -560 -705 0 0 0.4 0.4 {}
L 4 -560 -660 1800 -660 {}
C {devices/iopin.sym} -520 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -440 0 0 {name=p2 lab=vss}
T {damped bank} -200 -570 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R1 w=50e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=5}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l2 lab=damp}
T {1.3 ohm, near sqrt(L/C) of the wire and both banks,
gives the lowest |Z| peak (1.8 ohm at 250 MHz)} -60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -480 0 0 {name=M1 l=2u w=100u ng=10 m=190 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -510 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 460 -480 0 0 {name=l4 lab=damp}
C {devices/lab_pin.sym} 500 -450 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l6 lab=vss}
T {480 pF in inversion at 12.6 fF/um2. The peak falls only
as 1/sqrt(C), so more area buys little. L 2u keeps the channel
resistance, which the model leaves out, near 0.05 ohm.} 420 -430 0 0 0.2 0.2 {}
T {direct bank} -200 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=1u w=100u ng=20 m=80 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l10 lab=vss}
T {100 pF on 1u fingers holds |Z| under 1 ohm from 1.25 GHz
up. R1 damps its 500 MHz resonance with the wire.} -60 -30 0 0 0.2 0.2 {}
