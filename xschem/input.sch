v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input resistors} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=2e-6 l=308e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=ap}
T {Rin 40 kOhm, noise against C1 area} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=2e-6 l=308e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=an}
T {Rin 40 kOhm} 430 40 0 0 0.2 0.2 {}
T {Isolation switches} 0 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l5 sig_type=std_logic lab=ap}
C {lab_pin.sym} 80 250 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 280 0 1 {name=l7 sig_type=std_logic lab=xp}
C {lab_pin.sym} 120 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Ron about 100 Ohm, copied in the Rref branch} 130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l9 sig_type=std_logic lab=an}
C {lab_pin.sym} 380 250 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 280 0 1 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Estimated wire loads} 700 -300 0 0 0.4 0.4 {}
C {capa.sym} 800 0 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {capa.sym} 900 0 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 900 -30 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 900 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {capa.sym} 1000 0 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1000 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 1100 0 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 sig_type=std_logic lab=an}
C {lab_pin.sym} 1100 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=xp}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=xn}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=en}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=vss}
