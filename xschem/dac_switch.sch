v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC steering switches} -40 -560 0 0 0.6 0.6 {}
C {iopin.sym} 20 -440 0 0 {name=p1 lab=vdda}
C {iopin.sym} 160 -440 0 0 {name=p2 lab=vss}
C {iopin.sym} 300 -440 0 0 {name=p3 lab=ps}
C {iopin.sym} 440 -440 0 0 {name=p4 lab=ns}
C {iopin.sym} 580 -440 0 0 {name=p5 lab=outp}
C {iopin.sym} 720 -440 0 0 {name=p6 lab=outn}
C {iopin.sym} 860 -440 0 0 {name=p7 lab=dump}
C {ipin.sym} 1000 -440 0 0 {name=p8 lab=gp_up}
C {ipin.sym} 1140 -440 0 0 {name=p9 lab=gp_dn}
C {ipin.sym} 1280 -440 0 0 {name=p10 lab=gp_dump}
C {ipin.sym} 1420 -440 0 0 {name=p11 lab=gn_up}
C {ipin.sym} 1560 -440 0 0 {name=p12 lab=gn_dn}
C {ipin.sym} 1700 -440 0 0 {name=p13 lab=gn_dump}
T {No dummies. The switches are minimum length and only as wide as the drop and the ps headroom need, and the} -40 -260 0 0 0.3 0.3 {}
T {up and dump paths are identical, so each edge injects the charge that the opposite edge takes back. The} -40 -220 0 0 0.3 0.3 {}
T {PMOS wells sit on vdda so the gate-to-well charge does not kick ps.} -40 -180 0 0 0.3 0.3 {}
T {PMOS steering from ps} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 3 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=gp_up}
C {lab_pin.sym} 120 -30 1 0 {name=l3 sig_type=std_logic lab=ps}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {minimum L for little gate charge, W keeps ps near 1.7 V} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 3 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=gp_dn}
C {lab_pin.sym} 640 -30 1 0 {name=l7 sig_type=std_logic lab=ps}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {as M1} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 30 3 0 {name=l9 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1120 0 0 0 {name=l10 sig_type=std_logic lab=gp_dump}
C {lab_pin.sym} 1160 -30 1 0 {name=l11 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1160 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {as M1} 1240 -20 0 0 0.2 0.2 {}
T {NMOS steering into ns} -40 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 260 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 1 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 260 0 0 {name=l14 sig_type=std_logic lab=gn_up}
C {lab_pin.sym} 120 290 3 0 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 120 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W=2u keeps the drop near 25 mV at 3.0 V gate drive} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 260 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 1 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 260 0 0 {name=l18 sig_type=std_logic lab=gn_dn}
C {lab_pin.sym} 640 290 3 0 {name=l19 sig_type=std_logic lab=ns}
C {lab_pin.sym} 640 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as M4} 720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 260 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 230 1 0 {name=l21 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1120 260 0 0 {name=l22 sig_type=std_logic lab=gn_dump}
C {lab_pin.sym} 1160 290 3 0 {name=l23 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1160 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as M4} 1240 240 0 0 0.2 0.2 {}
T {estimated wire loads} -40 410 0 0 0.4 0.4 {}
C {capa.sym} 100 520 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 100 490 1 0 {name=l25 sig_type=std_logic lab=ps}
C {lab_pin.sym} 100 550 3 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 280 520 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 280 490 1 0 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 280 550 3 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 460 520 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 460 490 1 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 550 3 0 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 640 520 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 640 490 1 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 550 3 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 820 520 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 820 490 1 0 {name=l33 sig_type=std_logic lab=dump}
C {lab_pin.sym} 820 550 3 0 {name=l34 sig_type=std_logic lab=vss}
