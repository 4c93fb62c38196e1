v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V input inverter} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum-length lv inverter, one gate load} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 80 -150 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -180 0 1 {name=l7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 120 -150 0 1 {name=l8 sig_type=std_logic lab=vddd}
T {twice the NMOS width for equal edges} 130 -110 0 0 0.2 0.2 {}
T {Cross-coupled hv pair} 400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pull-downs carry 1.3 times the PMOS current at 1.08 V gate drive} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=M5 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -120 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 480 -150 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -180 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -150 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {weak, long PMOS so the pull-downs win} 530 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=M6 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 -150 0 0 {name=l22 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 820 -180 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 -150 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {Estimated wire loads} 0 200 0 0 0.4 0.4 {}
C {capa.sym} 100 300 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 100 270 0 0 {name=l25 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 100 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 200 300 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 200 270 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 330 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 300 300 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 300 270 0 0 {name=l29 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 300 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vddd}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=in}
C {opin.sym} -200 -300 0 0 {name=p5 lab=out}
C {opin.sym} -200 -280 0 0 {name=p6 lab=out_n}
