v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sense: V1 reset to VR1, capacitor-coupled comparator, CMP on VDDL} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -620 0 0 {name=p4 lab=PB}
C {iopin.sym} -400 -600 0 0 {name=p5 lab=V1}
C {iopin.sym} -400 -580 0 0 {name=p6 lab=CALB}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=AZ}
C {iopin.sym} -400 -540 0 0 {name=p8 lab=AZB}
C {iopin.sym} -400 -520 0 0 {name=p9 lab=CMP}

T {VR1 replica of the M05 level, on only in calibration} -200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 0 {name=MR1 l=4u w=4u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -180 -370 0 0 {name=l3 lab=R1}
C {lab_pin.sym} -180 -400 0 0 {name=l4 lab=VIN}
T {40 uA into five M05 replicas: the M05 level, and 3.6 V/us into the 11 pF on V1 in AZ} -150 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MR2 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l5 lab=R1}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=CALB}
C {lab_pin.sym} -180 -270 0 0 {name=l7 lab=VR1}
C {lab_pin.sym} -180 -300 0 0 {name=l8 lab=VIN}
T {enable} -150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=MR05 l=2u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l9 lab=VR1}
C {lab_pin.sym} -220 -200 0 0 {name=l10 lab=VR1}
C {lab_pin.sym} -180 -170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -180 -200 0 0 {name=l12 lab=VSS}
T {M05 twice, at its current density} -150 -220 0 0 0.2 0.2 {}

T {V1 reset} 100 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -400 0 0 {name=MSW1 l=0.45u w=250u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l13 lab=V1}
C {lab_pin.sym} 80 -400 0 0 {name=l14 lab=AZ}
C {lab_pin.sym} 120 -370 0 0 {name=l15 lab=VR1}
C {lab_pin.sym} 120 -400 0 0 {name=l16 lab=VSS}
T {transmission gate: at ss -40 C neither half alone settles 11 pF in the AZ period} 150 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MSW2 l=0.4u w=250u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l17 lab=V1}
C {lab_pin.sym} 80 -300 0 0 {name=l18 lab=AZB}
C {lab_pin.sym} 120 -270 0 0 {name=l19 lab=VR1}
C {lab_pin.sym} 120 -300 0 0 {name=l20 lab=VIN}

T {first gain stage, auto-zeroed on its gate} 400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=CS model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l21 lab=V1}
C {lab_pin.sym} 400 -370 0 0 {name=l22 lab=G}
T {0.5 pF, ten times the gate node} 430 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MS2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l23 lab=E1}
C {lab_pin.sym} 580 -400 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 620 -370 0 0 {name=l25 lab=S1}
C {lab_pin.sym} 620 -400 0 0 {name=l26 lab=VIN}
T {1 uA load} 650 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=ME1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} 580 -500 0 0 {name=l28 lab=CALB}
C {lab_pin.sym} 620 -470 0 0 {name=l29 lab=E1}
C {lab_pin.sym} 620 -500 0 0 {name=l30 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l31 lab=S1}
C {lab_pin.sym} 580 -300 0 0 {name=l32 lab=G}
C {lab_pin.sym} 620 -270 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l34 lab=VSS}
T {gain near 60} 650 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MAZ l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=S1}
C {lab_pin.sym} 780 -300 0 0 {name=l36 lab=AZD}
C {lab_pin.sym} 820 -270 0 0 {name=l37 lab=G}
C {lab_pin.sym} 820 -300 0 0 {name=l38 lab=VSS}
T {opens after the V1 reset has settled, so the reset gate's charge on V1 is stored on CS} 850 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MAZD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l39 lab=G}
C {lab_pin.sym} 780 -200 0 0 {name=l40 lab=AZDB}
C {lab_pin.sym} 820 -170 0 0 {name=l41 lab=G}
C {lab_pin.sym} 820 -200 0 0 {name=l42 lab=VSS}
T {half-size dummy on the inverse of AZD takes back the channel charge that MAZ leaves on G} 850 -220 0 0 0.2 0.2 {}

T {second stage, trips at the auto-zero level of S1} 1100 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=ME2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 1080 -500 0 0 {name=l44 lab=CALB}
C {lab_pin.sym} 1120 -470 0 0 {name=l45 lab=E2}
C {lab_pin.sym} 1120 -500 0 0 {name=l46 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MS5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l47 lab=E2}
C {lab_pin.sym} 1080 -400 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 1120 -370 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 1120 -400 0 0 {name=l50 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MS4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l51 lab=S2}
C {lab_pin.sym} 1080 -300 0 0 {name=l52 lab=S1}
C {lab_pin.sym} 1120 -270 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l54 lab=VSS}
T {same as MS1 at the same current} 1150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MS2OFF l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l55 lab=S2}
C {lab_pin.sym} 1280 -300 0 0 {name=l56 lab=CALB}
C {lab_pin.sym} 1320 -270 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1320 -300 0 0 {name=l58 lab=VSS}
T {holds CMP low outside calibration} 1350 -320 0 0 0.2 0.2 {}

T {VIN to VDDL, two inverters} 1600 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MI1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l59 lab=VDDL}
C {lab_pin.sym} 1580 -400 0 0 {name=l60 lab=S2}
C {lab_pin.sym} 1620 -370 0 0 {name=l61 lab=N1}
C {lab_pin.sym} 1620 -400 0 0 {name=l62 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l63 lab=N1}
C {lab_pin.sym} 1580 -300 0 0 {name=l64 lab=S2}
C {lab_pin.sym} 1620 -270 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MI2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l67 lab=VDDL}
C {lab_pin.sym} 1780 -400 0 0 {name=l68 lab=N1}
C {lab_pin.sym} 1820 -370 0 0 {name=l69 lab=CMP}
C {lab_pin.sym} 1820 -400 0 0 {name=l70 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l71 lab=CMP}
C {lab_pin.sym} 1780 -300 0 0 {name=l72 lab=N1}
C {lab_pin.sym} 1820 -270 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1820 -300 0 0 {name=l74 lab=VSS}

T {auto-zero release, delayed 190 to 320 ns} 400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MD1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l75 lab=VIN}
C {lab_pin.sym} 380 0 0 0 {name=l76 lab=PB}
C {lab_pin.sym} 420 30 0 0 {name=l77 lab=D1}
C {lab_pin.sym} 420 0 0 0 {name=l78 lab=VIN}
T {1 uA into CD sets the delay} 450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l79 lab=D1}
C {lab_pin.sym} 380 100 0 0 {name=l80 lab=AZ}
C {lab_pin.sym} 420 130 0 0 {name=l81 lab=AZN}
C {lab_pin.sym} 420 100 0 0 {name=l82 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l83 lab=AZN}
C {lab_pin.sym} 380 200 0 0 {name=l84 lab=AZ}
C {lab_pin.sym} 420 230 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l86 lab=VSS}
T {fast pull-down: auto-zero starts with AZ} 450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CD model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l87 lab=AZN}
C {lab_pin.sym} 600 130 0 0 {name=l88 lab=VSS}
T {0.2 pF: 190 ns at 1.7 V, 320 ns at 3.6 V, so G settles after the V1 reset lets go} 630 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MD4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=l90 lab=AZN}
C {lab_pin.sym} 820 30 0 0 {name=l91 lab=AZD}
C {lab_pin.sym} 820 0 0 0 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MD5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l93 lab=AZD}
C {lab_pin.sym} 780 100 0 0 {name=l94 lab=AZN}
C {lab_pin.sym} 820 130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MD6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l194 lab=VIN}
C {lab_pin.sym} 980 0 0 0 {name=l195 lab=AZD}
C {lab_pin.sym} 1020 30 0 0 {name=l196 lab=AZDB}
C {lab_pin.sym} 1020 0 0 0 {name=l197 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MD7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l198 lab=AZDB}
C {lab_pin.sym} 980 100 0 0 {name=l199 lab=AZD}
C {lab_pin.sym} 1020 130 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l201 lab=VSS}
T {dummy drive, edge with MAZ's} 1050 -20 0 0 0.2 0.2 {}
