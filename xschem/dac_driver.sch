v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC switch driver} -40 -560 0 0 0.6 0.6 {}
C {iopin.sym} 20 -440 0 0 {name=p1 lab=vdda}
C {iopin.sym} 160 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} 300 -440 0 0 {name=p3 lab=in}
C {opin.sym} 440 -440 0 0 {name=p4 lab=gn}
C {opin.sym} 580 -440 0 0 {name=p5 lab=gp}
T {input inverter} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 1 0 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 30 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {fast and balanced, keeps gn aligned with gp} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 3 0 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 -30 1 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {NMOS switch gate, pair crosses at 1.05 V} -40 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 260 0 0 {name=M3 l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 3 0 {name=l9 sig_type=std_logic lab=gn}
C {lab_pin.sym} 80 260 0 0 {name=l10 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 120 230 1 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 260 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {strong, gn rises fast to make} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 260 0 0 {name=M4 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 1 0 {name=l13 sig_type=std_logic lab=gn}
C {lab_pin.sym} 600 260 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 640 290 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long, gn falls slowly to break} 720 240 0 0 0.2 0.2 {}
T {PMOS switch gate, low crossing} -40 410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 520 0 0 {name=M5 l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 490 1 0 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 520 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 550 3 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 520 0 1 {name=l20 sig_type=std_logic lab=vss}
T {strong, gp falls fast to make} 200 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 520 0 0 {name=M6 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 3 0 {name=l21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 520 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 490 1 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 520 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {long, gp rises slowly to break} 720 500 0 0 0.2 0.2 {}
T {estimated wire loads} -40 670 0 0 0.4 0.4 {}
C {capa.sym} 100 780 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 100 750 1 0 {name=l25 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 100 810 3 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 280 780 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 280 750 1 0 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 810 3 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 460 780 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 460 750 1 0 {name=l29 sig_type=std_logic lab=gp}
C {lab_pin.sym} 460 810 3 0 {name=l30 sig_type=std_logic lab=vss}
