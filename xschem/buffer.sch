v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {buffer: common-gate MN3 and MN6, a gate bias for each, Ccf and Rcf into Y} -800 -640 0 0 0.4 0.4 {}
C {iopin.sym} -800 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -800 0 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -400 0 0 {name=p3 lab=PB}
C {iopin.sym} 40 -300 0 0 {name=p4 lab=NB}
C {iopin.sym} 600 -450 0 1 {name=p5 lab=V1}
C {iopin.sym} 600 -400 0 1 {name=p6 lab=M}
C {iopin.sym} 40 -130 0 0 {name=p7 lab=X}
C {iopin.sym} 600 -160 0 1 {name=p8 lab=Y}
C {iopin.sym} 600 -350 0 1 {name=p9 lab=VOUT}
N -800 -500 -680 -500 {lab=VIN}
N -680 -500 -650 -500 {lab=VIN}
N -650 -500 -540 -500 {lab=VIN}
N -540 -500 -510 -500 {lab=VIN}
N -510 -500 -330 -500 {lab=VIN}
N -330 -500 -300 -500 {lab=VIN}
N -300 -500 -130 -500 {lab=VIN}
N -130 -500 -100 -500 {lab=VIN}
N -800 0 -680 0 {lab=VSS}
N -680 0 -650 0 {lab=VSS}
N -650 0 -540 0 {lab=VSS}
N -540 0 -510 0 {lab=VSS}
N -510 0 -330 0 {lab=VSS}
N -330 0 -300 0 {lab=VSS}
N -300 0 -130 0 {lab=VSS}
N -130 0 -100 0 {lab=VSS}
N -100 0 150 0 {lab=VSS}
N 150 0 350 0 {lab=VSS}
N -680 -500 -680 -430 {lab=VIN}
N -680 -400 -650 -400 {lab=VIN}
N -650 -500 -650 -400 {lab=VIN}
N -800 -400 -720 -400 {lab=PB}
N -680 -370 -680 -310 {lab=NR}
N -680 -310 -680 -280 {lab=NR}
N -740 -310 -680 -310 {lab=NR}
N -740 -310 -740 -250 {lab=NR}
N -740 -250 -720 -250 {lab=NR}
N -680 -220 -680 0 {lab=VSS}
N -680 -250 -650 -250 {lab=VSS}
N -650 -250 -650 0 {lab=VSS}
N -680 -310 -640 -310 {lab=NR}
N -640 -310 -600 -310 {lab=NR}
N -600 -310 -600 -250 {lab=NR}
N -600 -250 -580 -250 {lab=NR}
N -540 -220 -540 0 {lab=VSS}
N -540 -250 -510 -250 {lab=VSS}
N -510 -250 -510 0 {lab=VSS}
N -540 -500 -540 -430 {lab=VIN}
N -540 -400 -510 -400 {lab=VIN}
N -510 -500 -510 -400 {lab=VIN}
N -540 -370 -540 -340 {lab=PW}
N -540 -340 -540 -280 {lab=PW}
N -600 -400 -580 -400 {lab=PW}
N -600 -400 -600 -340 {lab=PW}
N -600 -340 -540 -340 {lab=PW}
N -540 -340 -460 -340 {lab=PW}
N -460 -340 -390 -340 {lab=PW}
N -390 -400 -390 -340 {lab=PW}
N -390 -340 -190 -340 {lab=PW}
N -190 -400 -190 -340 {lab=PW}
N -330 -500 -330 -430 {lab=VIN}
N -330 -400 -300 -400 {lab=VIN}
N -300 -500 -300 -400 {lab=VIN}
N -390 -400 -370 -400 {lab=PW}
N -330 -370 -330 -300 {lab=NB}
N -330 -300 -330 -280 {lab=NB}
N -380 -300 -330 -300 {lab=NB}
N -380 -300 -380 -250 {lab=NB}
N -380 -250 -370 -250 {lab=NB}
N -330 -220 -330 -190 {lab=S3}
N -330 -190 -330 -160 {lab=S3}
N -330 -160 -330 -130 {lab=S3}
N -380 -160 -330 -160 {lab=S3}
N -380 -160 -380 -100 {lab=S3}
N -380 -100 -370 -100 {lab=S3}
N -330 -70 -330 0 {lab=VSS}
N -330 -250 -300 -250 {lab=VSS}
N -300 -250 -300 -100 {lab=VSS}
N -300 -100 -300 0 {lab=VSS}
N -330 -100 -300 -100 {lab=VSS}
N -130 -500 -130 -430 {lab=VIN}
N -130 -400 -100 -400 {lab=VIN}
N -100 -500 -100 -400 {lab=VIN}
N -190 -400 -170 -400 {lab=PW}
N -130 -370 -130 -320 {lab=NB6}
N -130 -320 -130 -280 {lab=NB6}
N -180 -320 -130 -320 {lab=NB6}
N -180 -320 -180 -250 {lab=NB6}
N -180 -250 -170 -250 {lab=NB6}
N -130 -220 -130 -190 {lab=S6}
N -130 -190 -130 -160 {lab=S6}
N -130 -160 -130 -130 {lab=S6}
N -180 -160 -130 -160 {lab=S6}
N -180 -160 -180 -100 {lab=S6}
N -180 -100 -170 -100 {lab=S6}
N -130 -70 -130 0 {lab=VSS}
N -130 -250 -100 -250 {lab=VSS}
N -100 -250 -100 -100 {lab=VSS}
N -100 -100 -100 0 {lab=VSS}
N -130 -100 -100 -100 {lab=VSS}
N -330 -300 40 -300 {lab=NB}
N 40 -300 60 -300 {lab=NB}
N 60 -300 60 -250 {lab=NB}
N 60 -250 80 -250 {lab=NB}
N 120 -450 120 -280 {lab=V1}
N 120 -450 600 -450 {lab=V1}
N 120 -220 120 -130 {lab=X}
N 40 -130 120 -130 {lab=X}
N 120 -250 150 -250 {lab=VSS}
N 150 -250 150 0 {lab=VSS}
N -130 -320 100 -320 {lab=NB6}
N 100 -320 260 -320 {lab=NB6}
N 260 -320 260 -250 {lab=NB6}
N 260 -250 280 -250 {lab=NB6}
N 320 -400 320 -280 {lab=M}
N 320 -400 600 -400 {lab=M}
N 320 -220 320 -160 {lab=Y}
N 320 -160 480 -160 {lab=Y}
N 480 -160 600 -160 {lab=Y}
N 320 -250 350 -250 {lab=VSS}
N 350 -250 350 0 {lab=VSS}
N 480 -350 480 -320 {lab=VOUT}
N 480 -350 600 -350 {lab=VOUT}
N 480 -260 480 -240 {lab=CF}
N 480 -240 480 -220 {lab=CF}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -400 0 0 {name=MPR1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -250 0 0 {name=MNR1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -250 0 0 {name=MNR2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -400 0 0 {name=MPW l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -400 0 0 {name=MPB3 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 -250 0 0 {name=MNB3 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 -100 0 0 {name=MNB5 l=1u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -400 0 0 {name=MPB6 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -250 0 0 {name=MNB6 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -100 0 0 {name=MNB4 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -250 0 0 {name=MN3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=MN6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -290 0 0 {name=Ccf model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 -190 0 0 {name=Rcf w=1e-6 l=57.7e-6 model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_wire.sym} -640 -310 0 0 {name=l1 sig_type=std_logic lab=NR}
C {lab_wire.sym} -460 -340 0 0 {name=l2 sig_type=std_logic lab=PW}
C {lab_wire.sym} -330 -190 0 0 {name=l3 sig_type=std_logic lab=S3}
C {lab_wire.sym} -130 -190 0 0 {name=l4 sig_type=std_logic lab=S6}
C {lab_wire.sym} 100 -320 0 0 {name=l5 sig_type=std_logic lab=NB6}
C {lab_wire.sym} 480 -240 0 0 {name=l6 sig_type=std_logic lab=CF}
T {1 uA from the bias diode} -760 -470 0 0 0.2 0.2 {}
T {wide diode: its mirrors saturate 0.1 V under VIN} -620 -470 0 0 0.2 0.2 {}
T {MN3 replica, a little below its density} -480 -230 0 0 0.2 0.2 {}
T {stands in for MN5} -480 -80 0 0 0.2 0.2 {}
T {MN6 replica at its density} -260 -230 0 0 0.2 0.2 {}
T {stands in for MN4} -260 -80 0 0 0.2 0.2 {}
T {NB 100 mV under its source at VIN 1.7 V, -40 C} 20 -210 0 0 0.2 0.2 {}
T {weak inversion: low Vdsat, so Y fits under M} 200 -210 0 0 0.2 0.2 {}
T {3 pF} 500 -300 0 0 0.2 0.2 {}
T {15 kOhm, about 33 kOhm with MN6: corner below the pair} 500 -200 0 0 0.2 0.2 {}
