v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage1: pMOS pair, nMOS mirror, Cm1, Cmm} -1000 -740 0 0 0.4 0.4 {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -1000 100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 -440 0 0 {name=p3 lab=PB}
C {iopin.sym} -250 -300 0 0 {name=p4 lab=REF}
C {iopin.sym} 250 -300 0 1 {name=p5 lab=FB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=V1}
C {iopin.sym} 300 -200 0 1 {name=p7 lab=M}
C {iopin.sym} -200 -100 0 0 {name=p8 lab=X}
C {iopin.sym} 300 -100 0 1 {name=p9 lab=Y}
C {iopin.sym} -400 -60 0 0 {name=p10 lab=VOUT}
N -1000 -600 -880 -600 {lab=VIN}
N -880 -600 -850 -600 {lab=VIN}
N -850 -600 -730 -600 {lab=VIN}
N -730 -600 -700 -600 {lab=VIN}
N -700 -600 -580 -600 {lab=VIN}
N -580 -600 -550 -600 {lab=VIN}
N -550 -600 -180 -600 {lab=VIN}
N -180 -600 -150 -600 {lab=VIN}
N -1000 100 -730 100 {lab=VSS}
N -730 100 -700 100 {lab=VSS}
N -700 100 -580 100 {lab=VSS}
N -580 100 -550 100 {lab=VSS}
N -550 100 -150 100 {lab=VSS}
N -150 100 -120 100 {lab=VSS}
N -120 100 120 100 {lab=VSS}
N 120 100 150 100 {lab=VSS}
N -880 -600 -880 -530 {lab=VIN}
N -880 -500 -850 -500 {lab=VIN}
N -850 -600 -850 -500 {lab=VIN}
N -880 -470 -880 -440 {lab=PB}
N -940 -440 -880 -440 {lab=PB}
N -940 -500 -940 -440 {lab=PB}
N -940 -500 -920 -500 {lab=PB}
N -1000 -440 -940 -440 {lab=PB}
N -180 -600 -180 -530 {lab=VIN}
N -180 -500 -150 -500 {lab=VIN}
N -150 -600 -150 -500 {lab=VIN}
N -180 -470 -180 -380 {lab=TAIL}
N -180 -380 -130 -380 {lab=TAIL}
N -130 -380 -80 -380 {lab=TAIL}
N -80 -380 -50 -380 {lab=TAIL}
N -50 -380 50 -380 {lab=TAIL}
N 50 -380 80 -380 {lab=TAIL}
N -80 -380 -80 -330 {lab=TAIL}
N 80 -380 80 -330 {lab=TAIL}
N -80 -300 -50 -300 {lab=TAIL}
N -50 -380 -50 -300 {lab=TAIL}
N 50 -300 80 -300 {lab=TAIL}
N 50 -380 50 -300 {lab=TAIL}
N -250 -300 -120 -300 {lab=REF}
N 120 -300 250 -300 {lab=FB}
N 80 -270 80 -200 {lab=M}
N 0 -200 80 -200 {lab=M}
N 0 -200 0 0 {lab=M}
N -80 0 0 0 {lab=M}
N 0 0 80 0 {lab=M}
N 80 -200 300 -200 {lab=M}
N -120 -100 -120 -30 {lab=X}
N -200 -100 -120 -100 {lab=X}
N 120 -100 120 -30 {lab=Y}
N 120 -100 300 -100 {lab=Y}
N -120 30 -120 100 {lab=VSS}
N -150 0 -120 0 {lab=VSS}
N -150 0 -150 100 {lab=VSS}
N 120 30 120 100 {lab=VSS}
N 120 0 150 0 {lab=VSS}
N 150 0 150 100 {lab=VSS}
N -80 -270 -80 -200 {lab=V1}
N -300 -200 -80 -200 {lab=V1}
N -300 -200 -300 -170 {lab=V1}
N -400 -200 -300 -200 {lab=V1}
N -300 -110 -300 -60 {lab=VOUT}
N -400 -60 -300 -60 {lab=VOUT}
N -730 -600 -730 -530 {lab=VIN}
N -730 -500 -700 -500 {lab=VIN}
N -700 -600 -700 -500 {lab=VIN}
N -880 -440 -800 -440 {lab=PB}
N -800 -500 -800 -440 {lab=PB}
N -800 -500 -770 -500 {lab=PB}
N -730 -270 -730 100 {lab=VSS}
N -730 -300 -700 -300 {lab=VSS}
N -700 -300 -700 100 {lab=VSS}
N -730 -470 -730 -380 {lab=NT}
N -730 -380 -730 -330 {lab=NT}
N -790 -380 -730 -380 {lab=NT}
N -790 -380 -790 -300 {lab=NT}
N -790 -300 -770 -300 {lab=NT}
N -580 -270 -580 100 {lab=VSS}
N -580 -300 -550 -300 {lab=VSS}
N -550 -300 -550 100 {lab=VSS}
N -730 -380 -680 -380 {lab=NT}
N -680 -380 -640 -380 {lab=NT}
N -640 -380 -640 -300 {lab=NT}
N -640 -300 -620 -300 {lab=NT}
N -580 -600 -580 -530 {lab=VIN}
N -580 -500 -550 -500 {lab=VIN}
N -550 -600 -550 -500 {lab=VIN}
N -580 -470 -580 -420 {lab=PT}
N -580 -420 -580 -330 {lab=PT}
N -650 -420 -580 -420 {lab=PT}
N -650 -500 -650 -420 {lab=PT}
N -650 -500 -620 -500 {lab=PT}
N -580 -420 -420 -420 {lab=PT}
N -420 -420 -260 -420 {lab=PT}
N -260 -500 -260 -420 {lab=PT}
N -260 -500 -220 -500 {lab=PT}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -500 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=MP0 l=2u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -300 0 0 {name=MPR l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 1 {name=MPF l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 1 {name=MN5 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN4 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -140 0 0 {name=Cm1 model=cap_cmim w=67.06e-6 l=67.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -750 -500 0 0 {name=MPT1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -750 -300 0 0 {name=MNT1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -300 0 0 {name=MNT2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -500 0 0 {name=MPT2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} -130 -380 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} -680 -380 0 0 {name=l2 sig_type=std_logic lab=NT}
C {lab_wire.sym} -420 -420 0 0 {name=l3 sig_type=std_logic lab=PT}
T {1 uA diode, W/L 1 so the DAC units can be long} -870 -560 0 0 0.2 0.2 {}
T {tail 5 uA, five units of MPT2} -150 -560 0 0 0.2 0.2 {}
T {40 um2 a side: 2 mV offset sigma} -250 -350 0 0 0.2 0.2 {}
T {matched to MPR} 130 -350 0 0 0.2 0.2 {}
T {Vdsat near 0.12 V keeps the cascode floor low} -330 40 0 0 0.2 0.2 {}
T {matched to MN5} 170 20 0 0 0.2 0.2 {}
T {6.75 pF} -280 -150 0 0 0.2 0.2 {}
T {wide diode in weak inversion: MP0 keeps 100 mV at VIN 1.7 V, -40 C} -900 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cmm model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l4 lab=M}
C {lab_pin.sym} 400 -70 0 0 {name=l5 lab=VSS}
T {0.5 pF: the diode node's pole, below the pair's} 430 -110 0 0 0.2 0.2 {}
