v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage1: pMOS pair, nMOS mirror, Cm1} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=REF}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=FB}
C {iopin.sym} -400 -380 0 0 {name=p6 lab=V1}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=M}
C {iopin.sym} -400 -340 0 0 {name=p8 lab=X}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=Y}
C {iopin.sym} -400 -300 0 0 {name=p10 lab=VOUT}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -180 -370 0 0 {name=l3 lab=PB}
C {lab_pin.sym} -180 -400 0 0 {name=l4 lab=VIN}
T {1 uA diode, W/L 1 so the DAC units can be long} -150 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MP0 l=2u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 80 -400 0 0 {name=l6 lab=PT}
C {lab_pin.sym} 120 -370 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 -400 0 0 {name=l8 lab=VIN}
T {tail 5 uA, five units of MPT2} 150 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MPR l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=REF}
C {lab_pin.sym} 20 -220 0 0 {name=l11 lab=V1}
C {lab_pin.sym} 20 -250 0 0 {name=l12 lab=TAIL}
T {40 um2 a side for 2 mV offset sigma, well on its source} 50 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MPF l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 320 -220 0 0 {name=l15 lab=M}
C {lab_pin.sym} 320 -250 0 0 {name=l16 lab=TAIL}
T {matched to MPR} 350 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=MN5 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l17 lab=X}
C {lab_pin.sym} -20 -50 0 0 {name=l18 lab=M}
C {lab_pin.sym} 20 -20 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -50 0 0 {name=l20 lab=VSS}
T {Vdsat near 0.12 V keeps the cascode floor low; long L for low gm and offset} 50 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -50 0 0 {name=MN4 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 280 -50 0 0 {name=l22 lab=M}
C {lab_pin.sym} 320 -20 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -50 0 0 {name=l24 lab=VSS}
T {matched to MN5} 350 -70 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=Cm1 model=cap_cmim w=83.7e-6 l=83.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l25 lab=V1}
C {lab_pin.sym} 600 -220 0 0 {name=l26 lab=VOUT}
T {10.5 pF: gm1/Cm1 sets how much the main loop undamps the GATE-VOUT pair at 50 uA} 630 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 150 0 0 {name=MPT1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} -220 150 0 0 {name=l28 lab=PB}
C {lab_pin.sym} -180 180 0 0 {name=l29 lab=NT}
C {lab_pin.sym} -180 150 0 0 {name=l30 lab=VIN}
T {tail bias: 1 uA from the bias diode} -150 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=MNT1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l31 lab=NT}
C {lab_pin.sym} -220 300 0 0 {name=l32 lab=NT}
C {lab_pin.sym} -180 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -180 300 0 0 {name=l34 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNT2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l35 lab=PT}
C {lab_pin.sym} 80 300 0 0 {name=l36 lab=NT}
C {lab_pin.sym} 120 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l38 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 150 0 0 {name=MPT2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l39 lab=VIN}
C {lab_pin.sym} 80 150 0 0 {name=l40 lab=PT}
C {lab_pin.sym} 120 180 0 0 {name=l41 lab=PT}
C {lab_pin.sym} 120 150 0 0 {name=l42 lab=VIN}
T {wide diode in weak inversion: MP0 keeps 100 mV at VIN 1.7 V and -40 C, where PB's overdrive would not} 150 130 0 0 0.2 0.2 {}
