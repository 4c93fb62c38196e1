v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M1 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l2 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 320 -330 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -300 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {two core units on vbpr, 10.8 uA tail} 330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l5 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 -230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {sense input, 160 um2 against 1/f} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M3 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l9 sig_type=std_logic lab=f2}
C {lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 -230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -200 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {reference input} 430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M4 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10.6 uA sink at tt, 400 um2 against 1/f; vdss 0.31 V under 0.42 V at ss_cold and 0.51 V under 0.73 V at ff_hot} 230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M5 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 380 100 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as M4} 430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 30 0 1 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} 220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 sig_type=std_logic lab=ota}
C {lab_pin.sym} 380 0 0 0 {name=l26 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 30 0 1 {name=l27 sig_type=std_logic lab=f2}
C {lab_pin.sym} 420 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 -100 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 -130 0 1 {name=l31 sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 -100 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {mirror cascode} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M9 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l33 sig_type=std_logic lab=ota}
C {lab_pin.sym} 380 -100 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 -130 0 1 {name=l35 sig_type=std_logic lab=e2}
C {lab_pin.sym} 420 -100 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {mirror cascode} 430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M10 l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l37 sig_type=std_logic lab=e1}
C {lab_pin.sym} 180 -400 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -430 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -400 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {1 unit, 5.3 uA at tt. Narrow, so d1 sits low enough to leave the cascode M8 0.39 V over vdsat at ff_hot} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M11 l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l41 sig_type=std_logic lab=e2}
C {lab_pin.sym} 380 -400 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 -430 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -400 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {1 unit} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1 w=68u l=68u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l45 sig_type=std_logic lab=cz}
C {lab_pin.sym} 600 -270 0 0 {name=l46 sig_type=std_logic lab=vss}
T {6.9 pF with the unit gates sets the dominant pole. It goes to vss, so in the ramp gp is held low and the precharge diode pulls it up.} 630 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -450 0 0 {name=R2 w=1e-6 l=28e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 600 -480 0 0 {name=l90 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 -420 0 0 {name=l91 sig_type=std_logic lab=cz}
T {Rz 7.3 kOhm, zero near 3 MHz against the pole at vr (Rref and the sense gate); 72 to 75 deg at 0.30 to 0.50 MHz crossover over the corners and crossings (ref_loop bench)} 630 -440 0 0 0.2 0.2 {}
T {Reference branch} 900 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M12 l=40u w=2.5u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 sig_type=std_logic lab=g1}
C {lab_pin.sym} 980 -200 0 0 {name=l48 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 -230 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -200 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {32 units carry 1.2 V/Rref} 1030 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M13 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l51 sig_type=std_logic lab=vr}
C {lab_pin.sym} 980 -100 0 0 {name=l52 sig_type=std_logic lab=gpc}
C {lab_pin.sym} 1020 -130 0 1 {name=l53 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1020 -100 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {cascode as in the DAC cells} 1030 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M14 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l55 sig_type=std_logic lab=vr}
C {lab_pin.sym} 980 100 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 130 0 1 {name=l57 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1020 100 0 1 {name=l58 sig_type=std_logic lab=vss}
T {copy of the input isolation switch} 1030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=R1 w=2e-6 l=381e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 1000 220 0 0 {name=l59 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1000 280 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Rref 49.4 kOhm, Rin scaled by 1.2 and the 2.9% leak} 1030 290 0 0 0.2 0.2 {}
T {Sink gate} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=M19 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l130 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 250 0 0 {name=l131 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 120 280 0 1 {name=l132 sig_type=std_logic lab=nb}
C {lab_pin.sym} 120 250 0 1 {name=l133 sig_type=std_logic lab=vdda}
T {four core units on vbpr, 21.4 uA at tt, so that nb and its 1600 um2 of gate keep up with the core after a fast ramp} 130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M20 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l134 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 250 0 0 {name=l135 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 280 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l137 sig_type=std_logic lab=vss}
T {sink gate at the bias core density, so vbn does not carry the 800 um2 of sinks; each sink copies half its current} 430 290 0 0 0.2 0.2 {}
T {Output isolation and gp precharge} 1400 -400 0 0 0.4 0.4 {}
T {While pre is high the OTA output is open and the 32-unit branch, with the 64 devices of M23, is diode-connected into Rp, so gp is pulled from the ramp to near its working point.} 1400 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l92 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1480 -200 0 0 {name=l93 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1520 -170 0 1 {name=l94 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 -200 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l96 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1680 -200 0 0 {name=l97 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1720 -170 0 1 {name=l98 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1720 -200 0 1 {name=l99 sig_type=std_logic lab=vdda}
T {opens the OTA output while pre is high} 1530 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M17 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l110 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1480 0 0 0 {name=l111 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1520 30 0 1 {name=l112 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1520 0 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M18 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l114 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1680 0 0 0 {name=l115 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1720 30 0 1 {name=l116 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1720 0 0 1 {name=l117 sig_type=std_logic lab=vdda}
T {diode-connects the reference branch in reset} 1530 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M21 l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l122 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1480 200 0 0 {name=l123 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1520 230 0 1 {name=l124 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1520 200 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=M22 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l126 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1680 200 0 0 {name=l127 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1720 230 0 1 {name=l128 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 200 0 1 {name=l129 sig_type=std_logic lab=vdda}
T {passes the precharge around the cascode, whose gate gpc is not yet biased in the ramp} 1530 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=M23 l=10u w=1u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l140 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1980 -200 0 0 {name=l141 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2020 -230 0 1 {name=l142 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 -200 0 1 {name=l143 sig_type=std_logic lab=vdda}
T {64 devices of 1u/10u, in reset only, not units. Each carries 1.7 times a unit at the precharge level (94 uA in all against 28 uA in the 32 units at tt), so the units land at 0.87 uA while Rp draws 122 uA.} 2030 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 50 0 0 {name=R3 w=2e-6 l=100e-6 m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 2000 20 0 0 {name=l144 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2000 80 0 0 {name=l145 sig_type=std_logic lab=rb}
T {Rp 13 kOhm, which takes the branch's 122 uA at gp = 1.62 V at tt (98 uA at 1.41 V at ss_cold, 146 uA at 1.79 V at ff_hot)} 2030 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=M24 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l146 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1980 200 0 0 {name=l147 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2020 230 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l149 sig_type=std_logic lab=vss}
T {opens the precharge branch in conversion} 2030 240 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 400 0 0 0.4 0.4 {}
C {capa.sym} 100 500 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 100 470 0 0 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 530 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 200 500 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 200 470 0 0 {name=l63 sig_type=std_logic lab=f1}
C {lab_pin.sym} 200 530 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 300 500 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 300 470 0 0 {name=l65 sig_type=std_logic lab=f2}
C {lab_pin.sym} 300 530 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 400 500 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 400 470 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 530 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 500 500 0 0 {name=Cw5 value=10f}
C {lab_pin.sym} 500 470 0 0 {name=l69 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 530 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 600 500 0 0 {name=Cw6 value=10f}
C {lab_pin.sym} 600 470 0 0 {name=l71 sig_type=std_logic lab=e1}
C {lab_pin.sym} 600 530 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 700 500 0 0 {name=Cw7 value=10f}
C {lab_pin.sym} 700 470 0 0 {name=l73 sig_type=std_logic lab=e2}
C {lab_pin.sym} 700 530 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 800 500 0 0 {name=Cw8 value=10f}
C {lab_pin.sym} 800 470 0 0 {name=l75 sig_type=std_logic lab=g1}
C {lab_pin.sym} 800 530 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 900 500 0 0 {name=Cw9 value=10f}
C {lab_pin.sym} 900 470 0 0 {name=l77 sig_type=std_logic lab=vr}
C {lab_pin.sym} 900 530 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1000 500 0 0 {name=Cw10 value=10f}
C {lab_pin.sym} 1000 470 0 0 {name=l79 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1000 530 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 1100 500 0 0 {name=Cw11 value=10f}
C {lab_pin.sym} 1100 470 0 0 {name=l81 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1100 530 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1200 500 0 0 {name=Cw12 value=10f}
C {lab_pin.sym} 1200 470 0 0 {name=l118 sig_type=std_logic lab=ota}
C {lab_pin.sym} 1200 530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {capa.sym} 1300 500 0 0 {name=Cw13 value=10f}
C {lab_pin.sym} 1300 470 0 0 {name=l120 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1300 530 0 0 {name=l121 sig_type=std_logic lab=vss}
C {capa.sym} 1400 500 0 0 {name=Cw14 value=10f}
C {lab_pin.sym} 1400 470 0 0 {name=l138 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1400 530 0 0 {name=l139 sig_type=std_logic lab=vss}
C {capa.sym} 1500 500 0 0 {name=Cw15 value=10f}
C {lab_pin.sym} 1500 470 0 0 {name=l150 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1500 530 0 0 {name=l151 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=vref}
C {opin.sym} -200 -320 0 0 {name=p4 lab=gp}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=gpc}
C {ipin.sym} -200 -280 0 0 {name=p6 lab=vbpr}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -200 -240 0 0 {name=p8 lab=vbn}
C {ipin.sym} -200 -220 0 0 {name=p9 lab=vbnc}
C {iopin.sym} -200 -200 0 0 {name=p10 lab=vr}
C {ipin.sym} -200 -180 0 0 {name=p11 lab=fb}
C {ipin.sym} -200 -160 0 0 {name=p12 lab=pre}
C {ipin.sym} -200 -140 0 0 {name=p13 lab=pre_n}
