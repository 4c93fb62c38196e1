v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current comparator} -40 -560 0 0 0.6 0.6 {}
C {iopin.sym} 20 -440 0 0 {name=p1 lab=vdda}
C {iopin.sym} 160 -440 0 0 {name=p2 lab=vddd}
C {iopin.sym} 300 -440 0 0 {name=p3 lab=vss}
C {ipin.sym} 440 -440 0 0 {name=p4 lab=inp}
C {ipin.sym} 580 -440 0 0 {name=p5 lab=inn}
C {ipin.sym} 720 -440 0 0 {name=p6 lab=ibn}
C {ipin.sym} 860 -440 0 0 {name=p7 lab=strobe}
C {ipin.sym} 1000 -440 0 0 {name=p9 lab=eq}
C {ipin.sym} 1140 -440 0 0 {name=p10 lab=eq_n}
C {opin.sym} 1280 -440 0 0 {name=p8 lab=out}
T {bias from ibn} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=4u w=1u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 1 0 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 120 30 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {five units for the 5.7 uA from ibn} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M2 l=4u w=1u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 1 0 {name=l5 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 640 30 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {three units, 3.5 uA} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=M3 l=4u w=1.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 30 3 0 {name=l9 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1120 0 0 0 {name=l10 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1160 -30 1 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1160 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {long, matched mirror} 1240 -20 0 0 0.2 0.2 {}
T {replica of the input stage} -40 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 260 0 0 {name=M4 l=4u w=1.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 3 0 {name=l13 sig_type=std_logic lab=follow_bias}
C {lab_pin.sym} 80 260 0 0 {name=l14 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 120 230 1 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 260 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {3.5 uA into the replica} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 260 0 0 {name=M5 l=1u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 1 0 {name=l17 sig_type=std_logic lab=follow_bias}
C {lab_pin.sym} 600 260 0 0 {name=l18 sig_type=std_logic lab=follow_bias}
C {lab_pin.sym} 640 290 3 0 {name=l19 sig_type=std_logic lab=replica}
C {lab_pin.sym} 640 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two MF units, so 1.8 uA rests in each input} 720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 260 0 0 {name=M6 l=15u w=2.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 230 1 0 {name=l21 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1120 260 0 0 {name=l22 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1160 290 3 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {two MD units} 1240 240 0 0 0.2 0.2 {}
T {clamp level} -40 410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 520 0 0 {name=M7 l=4u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 550 3 0 {name=l25 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 80 520 0 0 {name=l26 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 120 490 1 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 520 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {2.3 uA} 200 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 520 0 0 {name=M8 l=0.5u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 1 0 {name=l29 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 600 520 0 0 {name=l30 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 640 550 3 0 {name=l31 sig_type=std_logic lab=clamp_level}
C {lab_pin.sym} 640 520 0 1 {name=l32 sig_type=std_logic lab=vss}
T {two clamp units} 720 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 520 0 0 {name=M9 l=12u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 490 1 0 {name=l33 sig_type=std_logic lab=clamp_level}
C {lab_pin.sym} 1120 520 0 0 {name=l34 sig_type=std_logic lab=clamp_level}
C {lab_pin.sym} 1160 550 3 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {narrow and long, sets 1.40 V (1.44 at ss_cold, 1.38 at ff_hot) at 2.3 uA} 1240 500 0 0 0.2 0.2 {}
T {input p} -40 670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 780 0 0 {name=MD1 l=15u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 750 1 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 780 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 810 3 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 780 0 1 {name=l40 sig_type=std_logic lab=vss}
T {long for matching, W/L keeps inp near 1.05 V} 200 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 780 0 0 {name=MM1 l=15u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 1 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 780 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 810 3 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l44 sig_type=std_logic lab=vss}
T {copies the diode current into x} 720 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 780 0 0 {name=MF1 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 750 1 0 {name=l45 sig_type=std_logic lab=y}
C {lab_pin.sym} 1120 780 0 0 {name=l46 sig_type=std_logic lab=follow_bias}
C {lab_pin.sym} 1160 810 3 0 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1160 780 0 1 {name=l48 sig_type=std_logic lab=vss}
T {moderate inversion at gm/Id of 15 per volt for low input impedance, L=1u so y barely moves inp} 1240 760 0 0 0.2 0.2 {}
T {input n} -40 930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1040 0 0 {name=MD2 l=15u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 1 0 {name=l49 sig_type=std_logic lab=inn}
C {lab_pin.sym} 80 1040 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 1070 3 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1040 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as MD1} 200 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1040 0 0 {name=MM2 l=15u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1010 1 0 {name=l53 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 1040 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 1070 3 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1040 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as MM1} 720 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1040 0 0 {name=MF2 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1010 1 0 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 1040 0 0 {name=l58 sig_type=std_logic lab=follow_bias}
C {lab_pin.sym} 1160 1070 3 0 {name=l59 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1160 1040 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as MF1} 1240 1020 0 0 0.2 0.2 {}
T {latch} -40 1190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1300 0 0 {name=ML1 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1330 3 0 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 1300 0 0 {name=l62 sig_type=std_logic lab=y}
C {lab_pin.sym} 120 1270 1 0 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 1300 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {4 um2 sets the latch share of the offset, two fingers halve the drain on x; off while precharged, up to 11.5 uA as it regenerates at ss_cold} 200 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1300 0 0 {name=ML2 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1330 3 0 {name=l65 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 1300 0 0 {name=l66 sig_type=std_logic lab=x}
C {lab_pin.sym} 640 1270 1 0 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 1300 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {as ML1} 720 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1300 0 0 {name=MP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1330 3 0 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 1300 0 0 {name=l70 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1160 1270 1 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1160 1300 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {small precharge, little charge injection} 1240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1300 0 0 {name=MP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1330 3 0 {name=l73 sig_type=std_logic lab=y}
C {lab_pin.sym} 1640 1300 0 0 {name=l74 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1680 1270 1 0 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 1300 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {as MP1} 1760 1280 0 0 0.2 0.2 {}
T {clamps} -40 1450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1560 0 0 {name=MK1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1530 1 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 1560 0 0 {name=l78 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 120 1590 3 0 {name=l79 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1560 0 1 {name=l80 sig_type=std_logic lab=vss}
T {holds the losing node near 1.4 V, so the inputs stay saturated once the latch has decided} 200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1560 0 0 {name=MK2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1530 1 0 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1560 0 0 {name=l82 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 640 1590 3 0 {name=l83 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 1560 0 1 {name=l84 sig_type=std_logic lab=vss}
T {as MK1} 720 1540 0 0 0.2 0.2 {}
T {decision detectors} -40 1710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1820 0 0 {name=MT1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1850 3 0 {name=l85 sig_type=std_logic lab=x_lost}
C {lab_pin.sym} 80 1820 0 0 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1790 1 0 {name=l87 sig_type=std_logic lab=y}
C {lab_pin.sym} 120 1820 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {on once y exceeds x by a PMOS threshold; 1u wide, 6.5 uA into x_lost as the hold latch flips at ss_cold} 200 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1820 0 0 {name=MT2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1850 3 0 {name=l89 sig_type=std_logic lab=y_lost}
C {lab_pin.sym} 600 1820 0 0 {name=l90 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 1790 1 0 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 640 1820 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {as MT1} 720 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1820 0 0 {name=MT3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1790 1 0 {name=l93 sig_type=std_logic lab=x_lost}
C {lab_pin.sym} 1120 1820 0 0 {name=l94 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1160 1850 3 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1820 0 1 {name=l96 sig_type=std_logic lab=vss}
T {clears the detector in reset} 1240 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1820 0 0 {name=MT4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1790 1 0 {name=l97 sig_type=std_logic lab=y_lost}
C {lab_pin.sym} 1640 1820 0 0 {name=l98 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1680 1850 3 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1820 0 1 {name=l100 sig_type=std_logic lab=vss}
T {as MT3} 1760 1800 0 0 0.2 0.2 {}
T {strobe inverter} -40 1970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2080 0 0 {name=MS1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2110 3 0 {name=l101 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 80 2080 0 0 {name=l102 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 120 2050 1 0 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 2080 0 1 {name=l104 sig_type=std_logic lab=vdda}
T {light load} 200 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2080 0 0 {name=MS2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2050 1 0 {name=l105 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 600 2080 0 0 {name=l106 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 640 2110 3 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2080 0 1 {name=l108 sig_type=std_logic lab=vss}
T {down-shifter into a vddd hold latch set from both sides} -40 2230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2340 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2310 1 0 {name=l109 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 80 2340 0 0 {name=l110 sig_type=std_logic lab=x_lost}
C {lab_pin.sym} 120 2370 3 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2340 0 1 {name=l112 sig_type=std_logic lab=vss}
T {gate at vdda overpowers the keeper: MH2 sank 26 uA against 12 uA from MQ1 as hold fell at ss_cold, 36 against 24 uA at ff_hot} 200 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2340 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2310 1 0 {name=l113 sig_type=std_logic lab=hold}
C {lab_pin.sym} 600 2340 0 0 {name=l114 sig_type=std_logic lab=y_lost}
C {lab_pin.sym} 640 2370 3 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2340 0 1 {name=l116 sig_type=std_logic lab=vss}
T {as MH1} 720 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2340 0 0 {name=MQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2370 3 0 {name=l117 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 2340 0 0 {name=l118 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1160 2310 1 0 {name=l119 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1160 2340 0 1 {name=l120 sig_type=std_logic lab=vddd}
T {narrow keeper on vddd, so no thin-oxide terminal floats} 1240 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2340 0 0 {name=MQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2310 1 0 {name=l121 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1640 2340 0 0 {name=l122 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1680 2370 3 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 2340 0 1 {name=l124 sig_type=std_logic lab=vss}
T {} -40 2490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2600 0 0 {name=MQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2630 3 0 {name=l125 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 80 2600 0 0 {name=l126 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 2570 1 0 {name=l127 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 120 2600 0 1 {name=l128 sig_type=std_logic lab=vddd}
T {as MQ1} 200 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2600 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2570 1 0 {name=l129 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 600 2600 0 0 {name=l130 sig_type=std_logic lab=hold}
C {lab_pin.sym} 640 2630 3 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2600 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2600 0 0 {name=MQ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2630 3 0 {name=l133 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 2600 0 0 {name=l134 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1160 2570 1 0 {name=l135 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1160 2600 0 1 {name=l136 sig_type=std_logic lab=vddd}
T {drives a logic input} 1240 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2600 0 0 {name=MQ6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2570 1 0 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 1640 2600 0 0 {name=l138 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1680 2630 3 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 2600 0 1 {name=l140 sig_type=std_logic lab=vss}
T {estimated wire loads} -40 2750 0 0 0.4 0.4 {}
C {capa.sym} 100 2860 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 100 2830 1 0 {name=l141 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 100 2890 3 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 280 2860 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 280 2830 1 0 {name=l143 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 280 2890 3 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 460 2860 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 460 2830 1 0 {name=l145 sig_type=std_logic lab=follow_bias}
C {lab_pin.sym} 460 2890 3 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 640 2860 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 640 2830 1 0 {name=l147 sig_type=std_logic lab=replica}
C {lab_pin.sym} 640 2890 3 0 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 820 2860 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 820 2830 1 0 {name=l149 sig_type=std_logic lab=clamp_bias}
C {lab_pin.sym} 820 2890 3 0 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2860 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 1000 2830 1 0 {name=l151 sig_type=std_logic lab=clamp_level}
C {lab_pin.sym} 1000 2890 3 0 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 1180 2860 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 1180 2830 1 0 {name=l153 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1180 2890 3 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 1360 2860 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 1360 2830 1 0 {name=l155 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1360 2890 3 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 100 3040 0 0 {name=Cw9 m=1 value=4f}
C {lab_pin.sym} 100 3010 1 0 {name=l157 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 3070 3 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 280 3040 0 0 {name=Cw10 m=1 value=4f}
C {lab_pin.sym} 280 3010 1 0 {name=l159 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 3070 3 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 460 3040 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 460 3010 1 0 {name=l161 sig_type=std_logic lab=x_lost}
C {lab_pin.sym} 460 3070 3 0 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 640 3040 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 640 3010 1 0 {name=l163 sig_type=std_logic lab=y_lost}
C {lab_pin.sym} 640 3070 3 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 820 3040 0 0 {name=Cw13 m=1 value=3f}
C {lab_pin.sym} 820 3010 1 0 {name=l165 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 820 3070 3 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 1000 3040 0 0 {name=Cw14 m=1 value=2f}
C {lab_pin.sym} 1000 3010 1 0 {name=l167 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1000 3070 3 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 1180 3040 0 0 {name=Cw15 m=1 value=2f}
C {lab_pin.sym} 1180 3010 1 0 {name=l169 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1180 3070 3 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 1360 3040 0 0 {name=Cw16 m=1 value=3f}
C {lab_pin.sym} 1360 3010 1 0 {name=l171 sig_type=std_logic lab=out}
C {lab_pin.sym} 1360 3070 3 0 {name=l172 sig_type=std_logic lab=vss}
T {input equaliser, on from T/4 to 3T/4 after the decision is captured; eq_n is not used, because a PMOS complement stayed off at the end of every window} -40 3250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3360 0 0 {name=MEQ1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3330 1 0 {name=ln1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 3360 0 0 {name=ln2 sig_type=std_logic lab=eq}
C {lab_pin.sym} 120 3390 3 0 {name=ln3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 3360 0 1 {name=ln4 sig_type=std_logic lab=vss}
T {shorts the input diode nodes, so no period leaves memory} 200 3340 0 0 0.2 0.2 {}
T {detector keepers, cross-coupled} -40 3510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3620 0 0 {name=MT5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3590 1 0 {name=ln9 sig_type=std_logic lab=x_lost}
C {lab_pin.sym} 80 3620 0 0 {name=ln10 sig_type=std_logic lab=y_lost}
C {lab_pin.sym} 120 3650 3 0 {name=ln11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 3620 0 1 {name=ln12 sig_type=std_logic lab=vss}
T {holds x_lost low once y_lost is set} 200 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3620 0 0 {name=MT6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3590 1 0 {name=ln13 sig_type=std_logic lab=y_lost}
C {lab_pin.sym} 600 3620 0 0 {name=ln14 sig_type=std_logic lab=x_lost}
C {lab_pin.sym} 640 3650 3 0 {name=ln15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 3620 0 1 {name=ln16 sig_type=std_logic lab=vss}
T {as MT5} 720 3600 0 0 0.2 0.2 {}
T {hold latch set pull-ups} -40 3770 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3880 0 0 {name=MU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3850 1 0 {name=ln17 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 3880 0 0 {name=ln18 sig_type=std_logic lab=y_lost}
C {lab_pin.sym} 120 3910 3 0 {name=ln19 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 120 3880 0 1 {name=ln20 sig_type=std_logic lab=vss}
T {pulls hold_n up as MH2 pulls hold down (7.6 uA at ss_cold); drain on vddd, so the gate kick cannot lift hold_n above the supply} 200 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3880 0 0 {name=MU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3850 1 0 {name=ln21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 600 3880 0 0 {name=ln22 sig_type=std_logic lab=x_lost}
C {lab_pin.sym} 640 3910 3 0 {name=ln23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 640 3880 0 1 {name=ln24 sig_type=std_logic lab=vss}
T {as MU1 for hold} 720 3860 0 0 0.2 0.2 {}
