v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P cells, 0.76 uA units} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M1 l=40u w=2.5u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 -230 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {DAC1, 32 units, 0.92 V overdrive (vdsat 0.60 V) at tt for low gm} 130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M2 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 -100 0 0 {name=l6 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 120 -130 0 1 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 -100 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {cascode} 130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M3 l=40u w=2.5u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l9 sig_type=std_logic lab=a2}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 -230 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -200 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {DAC2, 6 units, k2 = 3} 430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M4 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l13 sig_type=std_logic lab=p2}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 420 -130 0 1 {name=l15 sig_type=std_logic lab=a2}
C {lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {cascode} 430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M5 l=40u w=2.5u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l17 sig_type=std_logic lab=a3}
C {lab_pin.sym} 680 -200 0 0 {name=l18 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 -230 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {calibration cell, 6 units} 730 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M6 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l21 sig_type=std_logic lab=pc}
C {lab_pin.sym} 680 -100 0 0 {name=l22 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 720 -130 0 1 {name=l23 sig_type=std_logic lab=a3}
C {lab_pin.sym} 720 -100 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {cascode} 730 -60 0 0 0.2 0.2 {}
T {N reference and cascode gates} 1000 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=M7 l=40u w=2.5u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l25 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1120 -230 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {32-unit copy for the N side} 1130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=M8 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l29 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 -100 0 0 {name=l30 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1120 -130 0 1 {name=l31 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1120 -100 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {cascode} 1130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M9 l=25u w=5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l33 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1080 100 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1120 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {N unit diode, 0.31 V overdrive at tt and 0.35 V at ff_hot, the most that the headroom under int1's node allows; drain held as in the cells} 1130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 20 0 0 {name=M21 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l200 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 20 0 0 {name=l201 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1120 50 0 1 {name=l202 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1120 20 0 1 {name=l203 sig_type=std_logic lab=vss}
C {capa.sym} 3000 700 0 0 {name=Cw19 value=10f}
C {lab_pin.sym} 3000 670 0 0 {name=l204 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3000 730 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M10 l=40u w=2.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l37 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1420 -230 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -200 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {2 units for the N cascode gate} 1430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l41 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1380 -100 0 0 {name=l42 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1420 -130 0 1 {name=l43 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1420 -100 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {cascode} 1430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M12 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l45 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1380 100 0 0 {name=l46 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1420 130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1.18 V at tt, so each N unit has 0.36 V across it (vdsat 0.26 V)} 1430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=M13 l=20u w=3.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l49 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1680 -200 0 0 {name=l50 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1720 -230 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1720 -200 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {2.26 V below vdda at 5.4 uA (tt)} 1730 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=M14 l=5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l53 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1680 100 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {5 uA from the bias, so gpc never waits for gp; short L keeps vbn light} 1730 140 0 0 0.2 0.2 {}
T {N cells} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M15 l=25u w=5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l57 sig_type=std_logic lab=b1}
C {lab_pin.sym} 80 400 0 0 {name=l58 sig_type=std_logic lab=gn}
C {lab_pin.sym} 120 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {DAC1} 130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=M16 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 300 0 0 {name=l62 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 120 330 0 1 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} 120 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cascode} 130 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M17 l=25u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {DAC2} 430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M18 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l69 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 300 0 0 {name=l70 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 420 330 0 1 {name=l71 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {cascode} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M19 l=25u w=5u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l73 sig_type=std_logic lab=b3}
C {lab_pin.sym} 680 400 0 0 {name=l74 sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {calibration cell} 730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=M20 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l77 sig_type=std_logic lab=nc}
C {lab_pin.sym} 680 300 0 0 {name=l78 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 720 330 0 1 {name=l79 sig_type=std_logic lab=b3}
C {lab_pin.sym} 720 300 0 1 {name=l80 sig_type=std_logic lab=vss}
T {cascode} 730 340 0 0 0.2 0.2 {}
T {Estimated wire loads} 1000 600 0 0 0.4 0.4 {}
C {capa.sym} 1100 700 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 1100 670 0 0 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 730 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1200 700 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 1200 670 0 0 {name=l83 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1200 730 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 1300 700 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 1300 670 0 0 {name=l85 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 730 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1400 700 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 1400 670 0 0 {name=l87 sig_type=std_logic lab=gnc}
C {lab_pin.sym} 1400 730 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 1500 700 0 0 {name=Cw5 value=10f}
C {lab_pin.sym} 1500 670 0 0 {name=l89 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1500 730 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 1600 700 0 0 {name=Cw6 value=10f}
C {lab_pin.sym} 1600 670 0 0 {name=l91 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1600 730 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 1700 700 0 0 {name=Cw7 value=10f}
C {lab_pin.sym} 1700 670 0 0 {name=l93 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1700 730 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 1800 700 0 0 {name=Cw8 value=10f}
C {lab_pin.sym} 1800 670 0 0 {name=l95 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1800 730 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 1900 700 0 0 {name=Cw9 value=10f}
C {lab_pin.sym} 1900 670 0 0 {name=l97 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1900 730 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 2000 700 0 0 {name=Cw10 value=10f}
C {lab_pin.sym} 2000 670 0 0 {name=l99 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2000 730 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 2100 700 0 0 {name=Cw11 value=10f}
C {lab_pin.sym} 2100 670 0 0 {name=l101 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 730 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 2200 700 0 0 {name=Cw12 value=10f}
C {lab_pin.sym} 2200 670 0 0 {name=l103 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2200 730 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 2300 700 0 0 {name=Cw13 value=10f}
C {lab_pin.sym} 2300 670 0 0 {name=l105 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2300 730 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 2400 700 0 0 {name=Cw14 value=10f}
C {lab_pin.sym} 2400 670 0 0 {name=l107 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2400 730 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 2500 700 0 0 {name=Cw15 value=10f}
C {lab_pin.sym} 2500 670 0 0 {name=l109 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2500 730 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 2600 700 0 0 {name=Cw16 value=10f}
C {lab_pin.sym} 2600 670 0 0 {name=l111 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2600 730 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 2700 700 0 0 {name=Cw17 value=10f}
C {lab_pin.sym} 2700 670 0 0 {name=l113 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2700 730 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 2800 700 0 0 {name=Cw18 value=10f}
C {lab_pin.sym} 2800 670 0 0 {name=l115 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2800 730 0 0 {name=l116 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=gp}
C {opin.sym} -200 -300 0 0 {name=p5 lab=gpc}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=p1}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=n1}
C {iopin.sym} -200 -240 0 0 {name=p8 lab=p2}
C {iopin.sym} -200 -220 0 0 {name=p9 lab=n2}
C {iopin.sym} -200 -200 0 0 {name=p10 lab=pc}
C {iopin.sym} -200 -180 0 0 {name=p11 lab=nc}
