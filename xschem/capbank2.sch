v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fixed part} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 w=8.73u l=8.73u m=25 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=xn}
T {21 unit halves, sets the low end of the range} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 w=8.73u l=8.73u m=25 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=xn}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=xp}
T {anti-parallel twin balances the bottom plate} 330 40 0 0 0.2 0.2 {}
T {Binary bits} 600 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 w=8.73u l=8.73u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=s0}
T {bit 0, 1 unit halves each side} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C4 w=8.73u l=8.73u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l7 sig_type=std_logic lab=s0}
C {lab_pin.sym} 700 30 0 0 {name=l8 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 150 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 120 0 1 {name=l9 sig_type=std_logic lab=s0}
C {lab_pin.sym} 630 150 0 0 {name=l10 sig_type=std_logic lab=b0}
C {lab_pin.sym} 670 180 0 1 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 670 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 680 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C5 w=8.73u l=8.73u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=s1}
T {bit 1, 2 unit halves each side} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C6 w=8.73u l=8.73u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 30 0 0 {name=l16 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 150 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 120 0 1 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 930 150 0 0 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} 970 180 0 1 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 970 150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 980 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7 w=8.73u l=8.73u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=s2}
T {bit 2, 4 unit halves each side} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C8 w=8.73u l=8.73u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1300 30 0 0 {name=l24 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 150 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 120 0 1 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1230 150 0 0 {name=l26 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1270 180 0 1 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1270 150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 1280 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C9 w=8.73u l=8.73u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1500 30 0 0 {name=l30 sig_type=std_logic lab=s3}
T {bit 3, 8 unit halves each side} 1530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C10 w=8.73u l=8.73u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l31 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1600 30 0 0 {name=l32 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 150 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 120 0 1 {name=l33 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1530 150 0 0 {name=l34 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1570 180 0 1 {name=l35 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1570 150 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 1580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C11 w=8.73u l=8.73u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1800 30 0 0 {name=l38 sig_type=std_logic lab=s4}
T {bit 4, 16 unit halves each side} 1830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C12 w=8.73u l=8.73u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l39 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1900 30 0 0 {name=l40 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 150 0 0 {name=M5 l=0.5u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 120 0 1 {name=l41 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1830 150 0 0 {name=l42 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1870 180 0 1 {name=l43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1870 150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 1880 190 0 0 0.2 0.2 {}
T {Half-LSB element} 2100 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C13 w=6.17u l=6.17u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2100 30 0 0 {name=l46 sig_type=std_logic lab=sh}
T {on after the search, so the code rounds} 2130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C14 w=6.17u l=6.17u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l47 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2200 30 0 0 {name=l48 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 150 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 120 0 1 {name=l49 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2130 150 0 0 {name=l50 sig_type=std_logic lab=bh}
C {lab_pin.sym} 2170 180 0 1 {name=l51 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2170 150 0 1 {name=l52 sig_type=std_logic lab=vss}
T {half of the bit 0 switch} 2180 190 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 300 0 0 0.4 0.4 {}
C {capa.sym} 100 400 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 100 370 0 0 {name=l53 sig_type=std_logic lab=xp}
C {lab_pin.sym} 100 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 200 400 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 200 370 0 0 {name=l55 sig_type=std_logic lab=xn}
C {lab_pin.sym} 200 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 300 400 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 300 370 0 0 {name=l57 sig_type=std_logic lab=s0}
C {lab_pin.sym} 300 430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 400 400 0 0 {name=Cw4 value=2f}
C {lab_pin.sym} 400 370 0 0 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 430 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 500 400 0 0 {name=Cw5 value=2f}
C {lab_pin.sym} 500 370 0 0 {name=l61 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw6 value=2f}
C {lab_pin.sym} 600 370 0 0 {name=l63 sig_type=std_logic lab=s3}
C {lab_pin.sym} 600 430 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 700 400 0 0 {name=Cw7 value=2f}
C {lab_pin.sym} 700 370 0 0 {name=l65 sig_type=std_logic lab=s4}
C {lab_pin.sym} 700 430 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 800 400 0 0 {name=Cw8 value=2f}
C {lab_pin.sym} 800 370 0 0 {name=l67 sig_type=std_logic lab=sh}
C {lab_pin.sym} 800 430 0 0 {name=l68 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=xp}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=xn}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=b0}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=b1}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=b2}
C {ipin.sym} -200 -280 0 0 {name=p6 lab=b3}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=b4}
C {ipin.sym} -200 -240 0 0 {name=p8 lab=bh}
C {iopin.sym} -200 -220 0 0 {name=p9 lab=vss}
