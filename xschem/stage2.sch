v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage2: non-inverting push-pull with feed-forward M08} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=V1}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=M}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=GATE}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M05 l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=D5}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=V1}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
T {long and narrow: V1 near 0.94 V, and gm2 near 42 uA/V keeps the GATE-VOUT pair low at 50 uA} 50 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 1 {name=M07 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 20 -300 0 0 {name=l6 lab=D5}
C {lab_pin.sym} -20 -270 0 0 {name=l7 lab=D5}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=VIN}
T {3.8 uA diode} 50 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M06 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=D5}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VIN}
T {ratio 2 onto GATE, 7.6 uA} 350 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M08 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=M}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
T {short L keeps the gate on M small, so M stays fast; 7.6 uA, about 2.6 times MN4, sets the load-step pull-down} 350 -120 0 0 0.2 0.2 {}
