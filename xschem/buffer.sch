v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {buffer: common-gate MN3/MN6, NB bias, Ccf} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=NB}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=V1}
C {iopin.sym} -400 -380 0 0 {name=p6 lab=M}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=X}
C {iopin.sym} -400 -340 0 0 {name=p8 lab=Y}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=VOUT}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=V1}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VSS}
T {small W/L: gmcf near 15 uA/V at 2.5 uA} 50 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=MN6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l5 lab=M}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 320 -220 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 320 -250 0 0 {name=l8 lab=VSS}
T {matched to MN3} 350 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MPNB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} -220 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} -180 -370 0 0 {name=l11 lab=NB}
C {lab_pin.sym} -180 -400 0 0 {name=l12 lab=VIN}
T {1 uA from the bias diode} -150 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -250 0 0 {name=MNB1 l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l13 lab=NB}
C {lab_pin.sym} -220 -250 0 0 {name=l14 lab=NB}
C {lab_pin.sym} -180 -220 0 0 {name=l15 lab=NBX}
C {lab_pin.sym} -180 -250 0 0 {name=l16 lab=VSS}
T {MN3 replica at its current density} -150 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MNB2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l17 lab=NBX}
C {lab_pin.sym} -220 -100 0 0 {name=l18 lab=NB}
C {lab_pin.sym} -180 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -180 -100 0 0 {name=l20 lab=VSS}
T {triode, drops 0.2 V so X and Y sit above Vdsat of MN4/MN5} -150 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=Ccf model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l21 lab=VOUT}
C {lab_pin.sym} 600 -220 0 0 {name=l22 lab=X}
T {0.5 pF: Ccf dVOUT/dt stays under the 2.5 uA in MN3 at 3 V/us} 630 -260 0 0 0.2 0.2 {}
