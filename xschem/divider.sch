v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider: typed out by tools/schematic/divider.tcl, do not edit} -300 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -40 0 0 {name=p_VOUT lab=VOUT}
C {iopin.sym} 260 950 0 0 {name=p_VFB lab=VFB}
C {iopin.sym} -300 2100 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} 260 880 0 0 {name=p_VSEL lab=VSEL}
C {iopin.sym} 260 1020 0 0 {name=p_VSELB lab=VSELB}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 130 0 170 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 230 0 270 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 330 0 370 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 430 0 470 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R5 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 530 0 570 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R6 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 630 0 670 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R7 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 730 0 770 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R8 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 830 0 850 {}
N 0 850 0 870 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R9 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 930 0 970 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R10 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1030 0 1050 {}
N 0 1050 0 1070 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R11 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1130 0 1170 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R12 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1230 0 1270 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R13 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1330 0 1370 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R14 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1430 0 1470 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R15 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1530 0 1570 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R16 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1630 0 1670 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R17 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1730 0 1770 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R18 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1830 0 1870 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=R19 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1930 0 1970 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R20 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -40 0 70 {}
T {7.5 kOhm units, 150 kOhm in all: 8 uA at 1.2 V} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 100 0 0 {name=RDUMMY1 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -150 70 -200 70 {}
N -150 130 -200 130 {}
C {sg13g2_pr/rppd.sym} -150 2000 0 0 {name=RDUMMY2 w=1e-6 l=28.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -150 1970 -200 1970 {}
N -150 2030 -200 2030 {}
N -200 70 -200 130 {}
N -200 130 -200 1970 {}
N -200 1970 -200 2030 {}
N -200 2030 -200 2100 {}
N 0 2030 0 2100 {}
N -300 2100 -200 2100 {}
N -200 2100 0 2100 {}
N 0 2100 450 2100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 880 0 0 {name=MN10 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1020 2 1 {name=MN12 l=0.45e-6 w=2e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 850 400 850 {}
N 0 1050 400 1050 {}
N 400 910 400 950 {}
N 400 950 400 990 {}
N 260 950 400 950 {}
N 260 880 360 880 {}
N 400 880 450 880 {}
N 260 1020 360 1020 {}
N 400 1020 450 1020 {}
N 450 880 450 1020 {}
N 450 1020 450 2100 {}
T {0.6 tap for 1.0 V (VSEL high)} 480 860 0 0 0.2 0.2 {}
T {mid tap for 1.2 V (VSEL low)} 480 1000 0 0 0.2 0.2 {}
T {W/L 4.4: at most 5.9 kOhm (slow_hot), beside the 36 kOhm tap; no DC current} 480 940 0 0 0.2 0.2 {}
