v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pass: pMOS pass device and Cm2} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=GATE}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=VOUT}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP l=0.4u w=2400u ng=240 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VIN}
T {32 mA at 0.3 V and ss 105 C, so the 2% point sits near 0.2 V} 50 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=Cm2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 300 -220 0 0 {name=l6 lab=VOUT}
T {2 pF: GATE follows VOUT through it, damping the pair} 330 -260 0 0 0.2 0.2 {}
