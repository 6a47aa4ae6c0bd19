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
N 340 -140 460 -140 {lab=M}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -330 0 1 {name=M07 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -330 0 0 {name=M06 l=1u w=10u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -50 0 0 {name=M05 l=3u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -50 0 1 {name=M08 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Cf model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 340 -80 0 0 {name=Rf w=0.5e-6 l=5384e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {lab_wire.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=D5}
C {lab_wire.sym} 200 -50 0 0 {name=l2 sig_type=std_logic lab=MF}
T {diode} -220 -360 0 0 0.2 0.2 {}
T {ratio 3 onto GATE, 18 uA} 170 -360 0 0 0.2 0.2 {}
T {gm2 = gm/Id(M05) x I(M08), 64 to 89 uA/V; narrower lifts V1 into MPR} -300 20 0 0 0.2 0.2 {}
T {about six times MN4} 160 -110 0 0 0.2 0.2 {}
T {corner near 20 kHz: the Ccf current on M stays off GATE at the pair} 270 30 0 0 0.2 0.2 {}
