v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm core, K = 4} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M1 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit source, 5.4 uA at 0.59 V overdrive} 130 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 320 -70 0 1 {name=l7 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 320 -100 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M3 l=5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 V overdrive; short L keeps vbn light, as the core settles in about 3 Rb C} 130 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M4 l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {K = 4} 330 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=R1 w=2e-6 l=286e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rb sets gm = 1/Rb (22.6 uS at tt)} 330 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 90 0 0 {name=l17 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 150 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Start-up} 500 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M5 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up, 4.3 uA while M6 holds st low; fires the core near 2 V of the ramp} 630 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=l21 sig_type=std_logic lab=st}
C {lab_pin.sym} 620 -100 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds st low once n1 is up} 630 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {kicks the core PMOS gate down and vbn up} 830 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l27 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 780 0 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 30 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Cascode gates} 1000 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=M8 l=10u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {quarter-width diode, 2 overdrives below vdda} 1130 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -130 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 -100 0 0 {name=l32 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1120 -70 0 1 {name=l33 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1120 -100 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M9 l=5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l35 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1080 0 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M10 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {core unit on vbpr, so vbnc is up with the core} 1330 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -130 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 -100 0 0 {name=l40 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 1320 -70 0 1 {name=l41 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 -100 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M11 l=15u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, narrow diode, 0.42 V over one cascode Vgs at ss_cold and 0.73 V at ff_hot, so the reference OTA's sinks keep 109 mV over vdsat at ss_cold} 1330 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l43 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1280 0 0 0 {name=l44 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 30 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Comparator bias} 1500 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=M12 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 -100 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -70 0 1 {name=l49 sig_type=std_logic lab=icmp}
C {lab_pin.sym} 1620 -100 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {Distribution} 1900 -260 0 0 0.4 0.4 {}
T {The core drives only small gates (vbpr feeds the reference OTA and vbnc), so it settles within the ramp. The integrators' PMOS sources put about 60 pF on vbp, which this 91 uA diode drives with 270 uS.} 1900 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=M13 l=20u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {16 units at 91 uA, same Vsg as a unit} 2030 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -130 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 -100 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -70 0 1 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -100 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M14 l=5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {16 times the M26 diode} 2030 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 0 0 0 {name=l105 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 2020 30 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l107 sig_type=std_logic lab=vss}
C {capa.sym} 800 320 0 0 {name=Cw8 value=5f}
C {lab_pin.sym} 800 290 0 0 {name=l108 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 800 350 0 0 {name=l109 sig_type=std_logic lab=vss}
T {Estimated wire loads} 0 240 0 0 0.4 0.4 {}
C {capa.sym} 100 320 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 100 290 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 350 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 200 320 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 200 290 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 200 350 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 300 320 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 300 290 0 0 {name=l55 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 350 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 400 320 0 0 {name=Cw4 value=2f}
C {lab_pin.sym} 400 290 0 0 {name=l57 sig_type=std_logic lab=st}
C {lab_pin.sym} 400 350 0 0 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 500 320 0 0 {name=Cw5 value=10f}
C {lab_pin.sym} 500 290 0 0 {name=l59 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 500 350 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 600 320 0 0 {name=Cw6 value=10f}
C {lab_pin.sym} 600 290 0 0 {name=l61 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 350 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 700 320 0 0 {name=Cw7 value=10f}
C {lab_pin.sym} 700 290 0 0 {name=l63 sig_type=std_logic lab=icmp}
C {lab_pin.sym} 700 350 0 0 {name=l64 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -160 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 -140 0 0 {name=p4 lab=vbpc}
C {opin.sym} -200 -120 0 0 {name=p5 lab=vbn}
C {opin.sym} -200 -100 0 0 {name=p6 lab=vbnc}
C {opin.sym} -200 -80 0 0 {name=p7 lab=icmp}
T {Integrator output cascode gate} 2300 -260 0 0 0.4 0.4 {}
T {A replica of the integrators' output branch puts the cascode gate one cascode Vgs above the foot q. The foot carries the unit current through rppd and rhigh in series, whose opposite temperature coefficients hold q between 0.37 V at ss_cold and 0.44 V at ff_hot. The output copies need the higher q when cold, and int2's node leaves less room above them when hot, where rppd alone moved q from 0.26 to 0.45 V.} 2300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=M15 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit source} 2430 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l110 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 -100 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -70 0 1 {name=l112 sig_type=std_logic lab=vbnc_int}
C {lab_pin.sym} 2420 -100 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M16 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output cascode density} 2430 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l114 sig_type=std_logic lab=vbnc_int}
C {lab_pin.sym} 2380 0 0 0 {name=l115 sig_type=std_logic lab=vbnc_int}
C {lab_pin.sym} 2420 30 0 1 {name=l116 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 0 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 120 0 0 {name=R2 w=1e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {foot, rppd part} 2430 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 90 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 2400 150 0 0 {name=l119 sig_type=std_logic lab=qh}
C {sg13g2_pr/rhigh.sym} 2400 240 0 0 {name=R3 w=1e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 210 0 0 {name=l142 sig_type=std_logic lab=qh}
C {lab_pin.sym} 2400 270 0 0 {name=l143 sig_type=std_logic lab=vss}
T {foot, rhigh part, -2300 ppm/K against the unit current's rise with temperature} 2430 240 0 0 0.2 0.2 {}
C {capa.sym} 1300 320 0 0 {name=Cw12 value=2f}
C {lab_pin.sym} 1300 290 0 0 {name=l144 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1300 350 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=C1 w=45u l=45u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l140 sig_type=std_logic lab=vbnc_int}
C {lab_pin.sym} 2600 30 0 0 {name=l141 sig_type=std_logic lab=vss}
T {3 pF holds the cascode gate. int1's reset line couples 7 fF into it in the layout, which kicked it by 0.1 V at every reset edge and took the integrators' output copies out of saturation.} 2630 40 0 0 0.2 0.2 {}
C {capa.sym} 900 320 0 0 {name=Cw9 value=10f}
C {lab_pin.sym} 900 290 0 0 {name=l120 sig_type=std_logic lab=vbnc_int}
C {lab_pin.sym} 900 350 0 0 {name=l121 sig_type=std_logic lab=vss}
C {capa.sym} 1000 320 0 0 {name=Cw10 value=5f}
C {lab_pin.sym} 1000 290 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 1000 350 0 0 {name=l123 sig_type=std_logic lab=vss}
C {opin.sym} -200 -60 0 0 {name=p8 lab=vbnc_int}
C {opin.sym} -200 -40 0 0 {name=p9 lab=vbpr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 -100 0 0 {name=M25 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {core unit on vbpr} 1880 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1870 -130 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1830 -100 0 0 {name=l125 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 1870 -70 0 1 {name=l126 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 1870 -100 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 0 0 0 {name=M26 l=5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of the core diode, so that M14's 200 um2 of gate loads this node and not the core, which the four units of the OTA sink gate already load on vbpr} 1880 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1870 -30 0 1 {name=l128 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 1830 0 0 0 {name=l129 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 1870 30 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 0 0 1 {name=l131 sig_type=std_logic lab=vss}
C {capa.sym} 1100 320 0 0 {name=Cw11 value=5f}
C {lab_pin.sym} 1100 290 0 0 {name=l132 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 1100 350 0 0 {name=l133 sig_type=std_logic lab=vss}
