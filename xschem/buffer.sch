v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {buffer: common-gate MN3/MN6, a gate bias for each, Ccf} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=NB}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=V1}
C {iopin.sym} -400 -380 0 0 {name=p6 lab=M}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=X}
C {iopin.sym} -400 -340 0 0 {name=p8 lab=Y}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=VOUT}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MN3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=V1}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VSS}
T {wide enough that NB stays 100 mV under the bias source at VIN 1.7 V, -40 C} 50 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=MN6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l5 lab=M}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=NB6}
C {lab_pin.sym} 320 -220 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 320 -250 0 0 {name=l8 lab=VSS}
T {weak inversion: low Vdsat, so Y fits under M at fast_hot} 350 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -700 -400 0 0 {name=MPR1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} -720 -400 0 0 {name=l10 lab=PB}
C {lab_pin.sym} -680 -370 0 0 {name=l11 lab=NR}
C {lab_pin.sym} -680 -400 0 0 {name=l12 lab=VIN}
T {1 uA from the bias diode} -650 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -700 -250 0 0 {name=MNR1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -280 0 0 {name=l13 lab=NR}
C {lab_pin.sym} -720 -250 0 0 {name=l14 lab=NR}
C {lab_pin.sym} -680 -220 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -680 -250 0 0 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} -700 -100 0 0 {name=MNR2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l17 lab=PW}
C {lab_pin.sym} -720 -100 0 0 {name=l18 lab=NR}
C {lab_pin.sym} -680 -70 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -680 -100 0 0 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -700 100 0 0 {name=MPW l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 70 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} -720 100 0 0 {name=l22 lab=PW}
C {lab_pin.sym} -680 130 0 0 {name=l23 lab=PW}
C {lab_pin.sym} -680 100 0 0 {name=l24 lab=VIN}
T {wide diode: its mirrors saturate 0.1 V under VIN, where PB mirrors need 0.2 V} -650 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MPB3 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} -220 -400 0 0 {name=l26 lab=PW}
C {lab_pin.sym} -180 -370 0 0 {name=l27 lab=NB}
C {lab_pin.sym} -180 -400 0 0 {name=l28 lab=VIN}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -250 0 0 {name=MNB3 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l29 lab=NB}
C {lab_pin.sym} -220 -250 0 0 {name=l30 lab=NB}
C {lab_pin.sym} -180 -220 0 0 {name=l31 lab=S3}
C {lab_pin.sym} -180 -250 0 0 {name=l32 lab=VSS}
T {MN3 replica, a little below its current density} -150 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MNB5 l=1u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l33 lab=S3}
C {lab_pin.sym} -220 -100 0 0 {name=l34 lab=S3}
C {lab_pin.sym} -180 -70 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -180 -100 0 0 {name=l36 lab=VSS}
T {stands in for MN5: X about 0.35 V at fast_hot, 0.6 V at slow_cold} -150 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -450 -400 0 0 {name=MPB6 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -430 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} -470 -400 0 0 {name=l38 lab=PW}
C {lab_pin.sym} -430 -370 0 0 {name=l39 lab=NB6}
C {lab_pin.sym} -430 -400 0 0 {name=l40 lab=VIN}

C {sg13g2_pr/sg13_hv_nmos.sym} -450 -250 0 0 {name=MNB6 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -280 0 0 {name=l41 lab=NB6}
C {lab_pin.sym} -470 -250 0 0 {name=l42 lab=NB6}
C {lab_pin.sym} -430 -220 0 0 {name=l43 lab=S6}
C {lab_pin.sym} -430 -250 0 0 {name=l44 lab=VSS}
T {MN6 replica at its current density} -400 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -450 -100 0 0 {name=MNB4 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 0 {name=l45 lab=S6}
C {lab_pin.sym} -470 -100 0 0 {name=l46 lab=S6}
C {lab_pin.sym} -430 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -430 -100 0 0 {name=l48 lab=VSS}
T {stands in for MN4: Y about 0.3 V under M at every corner} -400 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=Ccf model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l49 lab=VOUT}
C {lab_pin.sym} 600 -220 0 0 {name=l50 lab=X}
T {0.5 pF; a larger Ccf here adds lag to the GATE-VOUT pair, see the compensation notes} 630 -260 0 0 0.2 0.2 {}
