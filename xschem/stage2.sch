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

T {class-AB pull-down: M11 sinks 20 x (PULLREF - M13's current), off while M05 carries more than 65% of its rest current} 860 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 1 {name=M10 l=1u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l17 lab=M}
C {lab_pin.sym} 880 -70 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 880 -100 0 0 {name=l19 lab=VSS}
T {M08 x 0.33, about 2.4 uA} 700 -40 0 0 0.2 0.2 {}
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

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=M09 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 1120 -300 0 0 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M13 l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l25 lab=V1}
C {lab_pin.sym} 1120 -70 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=l27 lab=VSS}
T {copy of M05: takes all of PULLREF while M05 carries more than 65% of its rest current, because at rest I(M05) = I(M08) / 2} 1150 -40 0 0 0.2 0.2 {}
N 1120 -270 1120 -200 {lab=PULL}
N 1120 -200 1120 -130 {lab=PULL}
N 1120 -200 1280 -200 {lab=PULL}
N 1280 -200 1280 -130 {lab=PULL}
N 1280 -200 1400 -200 {lab=PULL}
N 1400 -200 1400 -100 {lab=PULL}
N 1320 -100 1400 -100 {lab=PULL}
N 1400 -100 1480 -100 {lab=PULL}
C {lab_wire.sym} 1200 -200 0 0 {name=l28 lab=PULL}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 1 {name=M14 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=M11 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l31 lab=GATE}
C {lab_pin.sym} 1520 -70 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l33 lab=VSS}
T {M14 x 20, at most about 50 uA at any VIN; short L keeps PULL fast} 1550 -120 0 0 0.2 0.2 {}

T {class-AB push on GATE: M18 sources 10 x (M16's current - 2.3 PULLREF), off until M05 carries 1.5 times its rest current} 1660 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=M15 l=1u w=11.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l34 lab=VIN}
C {lab_pin.sym} 1680 -300 0 0 {name=l35 lab=PULLREF}
C {lab_pin.sym} 1720 -300 0 0 {name=l36 lab=VIN}
T {M12 x 2.3, about 5.5 uA} 1750 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=M16 l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l37 lab=V1}
C {lab_pin.sym} 1720 -70 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1720 -100 0 0 {name=l39 lab=VSS}
T {copy of M05, about 3.8 uA at rest} 1750 -40 0 0 0.2 0.2 {}
N 1720 -270 1720 -200 {lab=PUSH}
N 1720 -200 1720 -130 {lab=PUSH}
N 1720 -200 1880 -200 {lab=PUSH}
N 1880 -270 1880 -200 {lab=PUSH}
N 1880 -200 2000 -200 {lab=PUSH}
N 2000 -200 2000 -300 {lab=PUSH}
N 1920 -300 2000 -300 {lab=PUSH}
N 2000 -300 2080 -300 {lab=PUSH}
C {lab_wire.sym} 1800 -200 0 0 {name=l40 lab=PUSH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 1 {name=M17 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 1880 -300 0 0 {name=l42 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=M18 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 2120 -270 0 0 {name=l44 lab=GATE}
C {lab_pin.sym} 2120 -300 0 0 {name=l45 lab=VIN}
T {M17 x 10; twice as wide sends GATE past its light-load level and deepens the ring-back} 2150 -320 0 0 0.2 0.2 {}
