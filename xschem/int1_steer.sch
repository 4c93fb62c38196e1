v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Straight} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=straight}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=op}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {drops under 10 mV at 20 uA} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=straight}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Swapped} 500 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=ip}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=swap}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=swap}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=op}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Dump} 1000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M5 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=dumpc}
C {lab_pin.sym} 1120 30 0 1 {name=l19 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1120 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {dump sits at the int2 input level} 1130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M6 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=dumpc}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Estimated wire loads} 0 200 0 0 0.4 0.4 {}
C {capa.sym} 100 300 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 100 270 0 0 {name=l25 sig_type=std_logic lab=ip}
C {lab_pin.sym} 100 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 200 300 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 200 270 0 0 {name=l27 sig_type=std_logic lab=in}
C {lab_pin.sym} 200 330 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 300 300 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 300 270 0 0 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} 300 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 400 300 0 0 {name=Cw4 value=20f}
C {lab_pin.sym} 400 270 0 0 {name=l31 sig_type=std_logic lab=on}
C {lab_pin.sym} 400 330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=ip}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=in}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=op}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=on}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=dump}
C {ipin.sym} -200 -280 0 0 {name=p6 lab=straight}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=swap}
C {ipin.sym} -200 -240 0 0 {name=p8 lab=dumpc}
C {iopin.sym} -200 -220 0 0 {name=p9 lab=vss}
