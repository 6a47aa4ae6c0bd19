v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage2: non-inverting stage with M08 behind a low-pass} -300 -560 0 0 0.4 0.4 {}
C {iopin.sym} -300 -420 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -50 0 0 {name=p3 lab=V1}
C {iopin.sym} 460 -140 0 1 {name=p4 lab=M}
C {iopin.sym} 460 -200 0 1 {name=p5 lab=GATE}
C {iopin.sym} 460 -80 0 1 {name=p6 lab=CAL}
N -300 -420 -150 -420 {lab=VIN}
N -150 -420 -120 -420 {lab=VIN}
N -120 -420 120 -420 {lab=VIN}
N 120 -420 150 -420 {lab=VIN}
N 150 -420 160 -420 {lab=VIN}
N -300 100 -120 100 {lab=VSS}
N -120 100 -90 100 {lab=VSS}
N -90 100 90 100 {lab=VSS}
N 90 100 120 100 {lab=VSS}
N 120 100 240 100 {lab=VSS}
N 240 100 260 100 {lab=VSS}
N -120 -420 -120 -360 {lab=VIN}
N 120 -420 120 -360 {lab=VIN}
N -150 -330 -120 -330 {lab=VIN}
N -150 -420 -150 -330 {lab=VIN}
N 120 -330 150 -330 {lab=VIN}
N 150 -420 150 -330 {lab=VIN}
N -80 -330 -60 -330 {lab=D5}
N -60 -330 0 -330 {lab=D5}
N 0 -330 80 -330 {lab=D5}
N -120 -300 -120 -260 {lab=D5}
N -120 -260 -60 -260 {lab=D5}
N -60 -330 -60 -260 {lab=D5}
N -120 -260 -120 -80 {lab=D5}
N -300 -50 -160 -50 {lab=V1}
N -120 -20 -120 100 {lab=VSS}
N -120 -50 -90 -50 {lab=VSS}
N -90 -50 -90 100 {lab=VSS}
N 120 -300 120 -200 {lab=GATE}
N 120 -200 120 -80 {lab=GATE}
N 120 -200 460 -200 {lab=GATE}
N 120 -20 120 100 {lab=VSS}
N 90 -50 120 -50 {lab=VSS}
N 90 -50 90 100 {lab=VSS}
N 160 -50 200 -50 {lab=MF}
N 200 -50 240 -50 {lab=MF}
N 240 -50 340 -50 {lab=MF}
N 240 -50 240 -30 {lab=MF}
N 240 30 240 100 {lab=VSS}
N 340 -140 340 -110 {lab=M}
N 340 -140 380 -140 {lab=M}
N 380 -140 460 -140 {lab=M}
N 380 -140 380 -110 {lab=M}
N 340 -50 380 -50 {lab=MF}
N 420 -80 460 -80 {lab=CAL}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -330 0 1 {name=M07 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -330 0 0 {name=M06 l=1u w=10u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -50 0 0 {name=M05 l=3u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -50 0 1 {name=M08 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Cf model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 340 -80 0 0 {name=Rf w=0.5e-6 l=5384e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 1 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l47 lab=VSS}
C {lab_wire.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=D5}
C {lab_wire.sym} 200 -50 0 0 {name=l2 sig_type=std_logic lab=MF}
T {diode} -220 -360 0 0 0.2 0.2 {}
T {ratio 3 onto GATE, 18 uA} 170 -360 0 0 0.2 0.2 {}
T {gm2 = gm/Id(M05) x I(M08), 64 to 89 uA/V; narrower lifts V1 into MPR} -300 20 0 0 0.2 0.2 {}
T {about six times MN4} 160 -110 0 0 0.2 0.2 {}
T {corner near 20 kHz: the Ccf current on M stays off GATE at the pair} 270 30 0 0 0.2 0.2 {}
T {shorts Rf while CAL is high, so the search never sees Cf charging} 400 -20 0 0 0.2 0.2 {}

T {class-AB pull-down: M11 sinks 20 x (1.2 PULLREF - M13's current), off while M05 carries more than 78% of its rest current} 860 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 1 {name=M10 l=1u w=6.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l17 lab=MF}
C {lab_pin.sym} 880 -70 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 880 -100 0 0 {name=l19 lab=VSS}
T {M08 x 0.22 behind the same filter, about 3.9 uA} 700 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 1 {name=M12 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l20 lab=VIN}
C {lab_pin.sym} 880 -300 0 0 {name=l21 lab=VIN}
N 880 -270 880 -200 {lab=PULLREF}
N 880 -200 880 -130 {lab=PULLREF}
N 880 -200 1000 -200 {lab=PULLREF}
N 1000 -200 1000 -300 {lab=PULLREF}
N 920 -300 1000 -300 {lab=PULLREF}
N 1000 -300 1080 -300 {lab=PULLREF}
C {lab_wire.sym} 960 -200 0 0 {name=l22 lab=PULLREF}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=M09 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 1120 -300 0 0 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M13 l=3u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l25 lab=V1}
C {lab_pin.sym} 1120 -70 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=l27 lab=VSS}
T {copy of M05: takes all of M09's 1.2 PULLREF while M05 carries more than 78% of its rest current, because at rest I(M05) = I(M08) / 3} 1150 -40 0 0 0.2 0.2 {}
N 1120 -270 1120 -200 {lab=PULL}
N 1120 -200 1120 -130 {lab=PULL}
N 1120 -200 1280 -200 {lab=PULL}
N 1280 -200 1280 -130 {lab=PULL}
N 1280 -200 1400 -200 {lab=PULL}
N 1400 -200 1400 -100 {lab=PULL}
N 1320 -100 1400 -100 {lab=PULL}
N 1400 -100 1480 -100 {lab=PULL}
C {lab_wire.sym} 1200 -200 0 0 {name=l28 lab=PULL}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 1 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=M11 l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l31 lab=GATE}
C {lab_pin.sym} 1520 -70 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l33 lab=VSS}
T {M14 x 20, at most about 50 uA at any VIN} 1550 -120 0 0 0.2 0.2 {}

T {class-AB push on GATE: M18 sources 10 x (M16's current - 2.3 PULLREF), off until M05 carries 1.5 times its rest current} 1660 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=M15 l=1u w=11.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l34 lab=VIN}
C {lab_pin.sym} 1680 -300 0 0 {name=l35 lab=PULLREF}
C {lab_pin.sym} 1720 -300 0 0 {name=l36 lab=VIN}
T {M12 x 2.3, about 9 uA} 1750 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=M16 l=3u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l37 lab=V1}
C {lab_pin.sym} 1720 -70 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1720 -100 0 0 {name=l39 lab=VSS}
T {copy of M05, about 6 uA at rest} 1750 -40 0 0 0.2 0.2 {}
N 1720 -270 1720 -200 {lab=PUSH}
N 1720 -200 1720 -130 {lab=PUSH}
N 1720 -200 1880 -200 {lab=PUSH}
N 1880 -270 1880 -200 {lab=PUSH}
N 1880 -200 2000 -200 {lab=PUSH}
N 2000 -200 2000 -300 {lab=PUSH}
N 1920 -300 2000 -300 {lab=PUSH}
N 2000 -300 2080 -300 {lab=PUSH}
C {lab_wire.sym} 1800 -200 0 0 {name=l40 lab=PUSH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 1 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 1880 -300 0 0 {name=l42 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=M18 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 2120 -270 0 0 {name=l44 lab=GATE}
C {lab_pin.sym} 2120 -300 0 0 {name=l45 lab=VIN}
T {M17 x 10; twice as wide sends GATE past its light-load level and deepens the ring-back} 2150 -320 0 0 0.2 0.2 {}
