v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating nodes} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=20u w=42.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=xp}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {int1 device at a quarter width, gm 42.4 uS at 5.70 uA. Three fingers of 14 um, because with five of 8.5 um gm/I sat 0.5% under int1's 17 um fingers} 130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=20u w=42u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=xn}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cross pair 1.2% weaker, so the held state droops} 330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3 l=20u w=42u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cross pair 1.2% weaker} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4 l=20u w=42.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=xn}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=xn}
C {lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches M1} 730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M5 l=20u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 80 -200 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -230 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -200 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {2 units, 11.4 uA into each node} 130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -120 0 0 {name=M6 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 80 -120 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 -150 0 1 {name=l23 sig_type=std_logic lab=bp}
C {lab_pin.sym} 120 -120 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {cascode, 2 units} 130 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M7 l=20u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 680 -200 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -230 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {2 units} 730 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=M8 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 680 -120 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 -150 0 1 {name=l31 sig_type=std_logic lab=bn}
C {lab_pin.sym} 720 -120 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {cascode} 730 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l33 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 150 0 0 {name=l34 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 180 0 1 {name=l35 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 150 0 1 {name=l36 sig_type=std_logic lab=vss}
T {reset, 518 Ohm across 26 pF a side, 7 ns} 430 190 0 0 0.2 0.2 {}
T {Outputs} 1000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M10 l=20u w=42.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l37 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1080 100 0 0 {name=l38 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1120 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {copy of M1, gives gm2} 1130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 20 0 0 {name=M11 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 20 0 0 {name=l42 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1120 50 0 1 {name=l43 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1120 20 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cascode at a quarter of int1's density. Its lower Vgs lifts the copies' drains 45 mV above int1's under the shared gate, and int2's output, at the comparator's input, has the room.} 1130 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M12 l=20u w=42.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l45 sig_type=std_logic lab=an}
C {lab_pin.sym} 1380 100 0 0 {name=l46 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1420 130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {copy of M4} 1430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 20 0 0 {name=M13 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 20 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1420 50 0 1 {name=l51 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 20 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cascode} 1430 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=M14 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l53 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1080 -200 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -230 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -200 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {1 unit, 5.7 uA cancels the output DC} 1130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -120 0 0 {name=M15 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -120 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1120 -150 0 1 {name=l59 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1120 -120 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {cascode} 1130 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=M16 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l61 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1380 -200 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -230 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -200 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {1 unit} 1430 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=M17 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 -120 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 -150 0 1 {name=l67 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1420 -120 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {cascode} 1430 -80 0 0 0.2 0.2 {}
T {Kick-back filter} 1700 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l300 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1800 30 0 0 {name=l301 sig_type=std_logic lab=vss}
T {100 fF holds the output while the comparator latch kicks back, so the cascode source never steps} 1830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C2 w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l302 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 30 0 0 {name=l303 sig_type=std_logic lab=vss}
T {Estimated wire loads} 0 300 0 0 0.4 0.4 {}
C {capa.sym} 1600 400 0 0 {name=Cw15 value=0.43p}
C {lab_pin.sym} 1600 370 0 0 {name=lx1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1600 430 0 0 {name=lx2 sig_type=std_logic lab=xn}
T {between the nodes, where it counts twice: a quarter of the 3.4 pF a side that int1's extraction adds to its own nodes at code 13, and int2's whole wiring estimate on xp and xn} 1630 440 0 0 0.2 0.2 {}
C {capa.sym} 300 400 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 300 370 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 400 400 0 0 {name=Cw4 value=20f}
C {lab_pin.sym} 400 370 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 430 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 500 400 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 500 370 0 0 {name=l77 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 430 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 600 370 0 0 {name=l79 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 430 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 700 400 0 0 {name=Cw7 value=5f}
C {lab_pin.sym} 700 370 0 0 {name=l81 sig_type=std_logic lab=bp}
C {lab_pin.sym} 700 430 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 800 400 0 0 {name=Cw8 value=5f}
C {lab_pin.sym} 800 370 0 0 {name=l83 sig_type=std_logic lab=bn}
C {lab_pin.sym} 800 430 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 900 400 0 0 {name=Cw9 value=5f}
C {lab_pin.sym} 900 370 0 0 {name=l85 sig_type=std_logic lab=cp}
C {lab_pin.sym} 900 430 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 1000 400 0 0 {name=Cw10 value=5f}
C {lab_pin.sym} 1000 370 0 0 {name=l87 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1000 430 0 0 {name=l88 sig_type=std_logic lab=vss}
T {Capacitor bank} 0 600 0 0 0.5 0.5 {}
T {Fixed part} 0 700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CB1 w=8.66u l=8.66u m=25 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=lb1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 100 1030 0 0 {name=lb2 sig_type=std_logic lab=xn}
T {25 halves 1.6% under the bank unit, which leaves room for int1's output and the steering switches on these nodes (0.29 pF a side, where int1's input side carries 0.13 pF)} 130 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CB2 w=8.66u l=8.66u m=25 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=lb3 sig_type=std_logic lab=xn}
C {lab_pin.sym} 300 1030 0 0 {name=lb4 sig_type=std_logic lab=xp}
T {anti-parallel twin balances the bottom plate} 330 1040 0 0 0.2 0.2 {}
T {Binary bits} 600 700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CB3 w=8.73u l=8.73u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=lb5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 1030 0 0 {name=lb6 sig_type=std_logic lab=s0}
T {bit 0, 1 unit halves each side} 630 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1000 0 0 {name=CB4 w=8.73u l=8.73u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=lb7 sig_type=std_logic lab=s0}
C {lab_pin.sym} 700 1030 0 0 {name=lb8 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 1150 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 1120 0 1 {name=lb9 sig_type=std_logic lab=s0}
C {lab_pin.sym} 630 1150 0 0 {name=lb10 sig_type=std_logic lab=code0}
C {lab_pin.sym} 670 1180 0 1 {name=lb11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 670 1150 0 1 {name=lb12 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 680 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CB5 w=8.73u l=8.73u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=lb13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 900 1030 0 0 {name=lb14 sig_type=std_logic lab=s1}
T {bit 1, 2 unit halves each side} 930 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=CB6 w=8.73u l=8.73u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=lb15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 1030 0 0 {name=lb16 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 1150 0 0 {name=MB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 1120 0 1 {name=lb17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 930 1150 0 0 {name=lb18 sig_type=std_logic lab=code1}
C {lab_pin.sym} 970 1180 0 1 {name=lb19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 970 1150 0 1 {name=lb20 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 980 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CB7 w=8.73u l=8.73u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=lb21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 1030 0 0 {name=lb22 sig_type=std_logic lab=s2}
T {bit 2, 4 unit halves each side} 1230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CB8 w=8.73u l=8.73u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=lb23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1300 1030 0 0 {name=lb24 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1150 0 0 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1120 0 1 {name=lb25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1230 1150 0 0 {name=lb26 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1270 1180 0 1 {name=lb27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1270 1150 0 1 {name=lb28 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 1280 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CB9 w=8.73u l=8.73u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=lb29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1500 1030 0 0 {name=lb30 sig_type=std_logic lab=s3}
T {bit 3, 8 unit halves each side} 1530 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=CB10 w=8.73u l=8.73u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=lb31 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1600 1030 0 0 {name=lb32 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 1150 0 0 {name=MB4 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1120 0 1 {name=lb33 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1530 1150 0 0 {name=lb34 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1570 1180 0 1 {name=lb35 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1570 1150 0 1 {name=lb36 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 1580 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CB11 w=8.73u l=8.73u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=lb37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1800 1030 0 0 {name=lb38 sig_type=std_logic lab=s4}
T {bit 4, 16 unit halves each side} 1830 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1000 0 0 {name=CB12 w=8.73u l=8.73u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=lb39 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1900 1030 0 0 {name=lb40 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 1150 0 0 {name=MB5 l=0.5u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1120 0 1 {name=lb41 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1830 1150 0 0 {name=lb42 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1870 1180 0 1 {name=lb43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1870 1150 0 1 {name=lb44 sig_type=std_logic lab=vss}
T {Ron scaled with the bit, about 1 ns RC} 1880 1190 0 0 0.2 0.2 {}
T {Half-LSB element} 2100 700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CB13 w=6.17u l=6.17u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=lb45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2100 1030 0 0 {name=lb46 sig_type=std_logic lab=sh}
T {on after the search, so the code rounds} 2130 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1000 0 0 {name=CB14 w=6.17u l=6.17u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 970 0 0 {name=lb47 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2200 1030 0 0 {name=lb48 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1150 0 0 {name=MB6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1120 0 1 {name=lb49 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2130 1150 0 0 {name=lb50 sig_type=std_logic lab=half}
C {lab_pin.sym} 2170 1180 0 1 {name=lb51 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2170 1150 0 1 {name=lb52 sig_type=std_logic lab=vss}
T {half of the bit 0 switch} 2180 1190 0 0 0.2 0.2 {}
C {capa.sym} 300 1400 0 0 {name=CwB3 value=2f}
C {lab_pin.sym} 300 1370 0 0 {name=lb57 sig_type=std_logic lab=s0}
C {lab_pin.sym} 300 1430 0 0 {name=lb58 sig_type=std_logic lab=vss}
C {capa.sym} 400 1400 0 0 {name=CwB4 value=2f}
C {lab_pin.sym} 400 1370 0 0 {name=lb59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 1430 0 0 {name=lb60 sig_type=std_logic lab=vss}
C {capa.sym} 500 1400 0 0 {name=CwB5 value=2f}
C {lab_pin.sym} 500 1370 0 0 {name=lb61 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 1430 0 0 {name=lb62 sig_type=std_logic lab=vss}
C {capa.sym} 600 1400 0 0 {name=CwB6 value=2f}
C {lab_pin.sym} 600 1370 0 0 {name=lb63 sig_type=std_logic lab=s3}
C {lab_pin.sym} 600 1430 0 0 {name=lb64 sig_type=std_logic lab=vss}
C {capa.sym} 700 1400 0 0 {name=CwB7 value=2f}
C {lab_pin.sym} 700 1370 0 0 {name=lb65 sig_type=std_logic lab=s4}
C {lab_pin.sym} 700 1430 0 0 {name=lb66 sig_type=std_logic lab=vss}
C {capa.sym} 800 1400 0 0 {name=CwB8 value=2f}
C {lab_pin.sym} 800 1370 0 0 {name=lb67 sig_type=std_logic lab=sh}
C {lab_pin.sym} 800 1430 0 0 {name=lb68 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=xp}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=xn}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=vbp}
C {ipin.sym} -200 -240 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -200 -220 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -200 -200 0 0 {name=p10 lab=rst}
C {ipin.sym} -200 -180 0 0 {name=p11 lab=code0}
C {ipin.sym} -200 -160 0 0 {name=p12 lab=code1}
C {ipin.sym} -200 -140 0 0 {name=p13 lab=code2}
C {ipin.sym} -200 -120 0 0 {name=p14 lab=code3}
C {ipin.sym} -200 -100 0 0 {name=p15 lab=code4}
C {ipin.sym} -200 -80 0 0 {name=p16 lab=half}
