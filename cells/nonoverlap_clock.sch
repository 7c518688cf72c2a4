v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {opin.sym} -400 160 0 0 {name=p5 lab=PHA}
C {opin.sym} -400 200 0 0 {name=p6 lab=PHB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {clock input inverter, minimum length} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2:1 with the PMOS for a mid-rail trip} -60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 30 0 0 {name=l10 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 200 0 0 0 {name=l11 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 240 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {clock for phase B} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l13 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 240 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 200 0 0 {name=l15 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 240 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2:1 with the PMOS for a mid-rail trip} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 30 0 0 {name=l18 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 420 0 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {enable inverter} 380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l21 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 460 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {2:1 with the PMOS} 380 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M201 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l26 sig_type=std_logic lab=a_stack1}
C {lab_pin.sym} -20 600 0 0 {name=l27 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {NOR3 pull-up, three in series, so four times the NMOS width} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M202 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l29 sig_type=std_logic lab=a_stack1}
C {lab_pin.sym} 20 830 0 0 {name=l30 sig_type=std_logic lab=a_stack2}
C {lab_pin.sym} -20 800 0 0 {name=l31 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 20 800 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {same as the stack above} -60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M203 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l33 sig_type=std_logic lab=a_stack2}
C {lab_pin.sym} 20 1030 0 0 {name=l34 sig_type=std_logic lab=a_set}
C {lab_pin.sym} -20 1000 0 0 {name=l35 sig_type=std_logic lab=b_late}
C {lab_pin.sym} 20 1000 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {late copy nearest the output because it ends the dead time} -60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=M204 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l37 sig_type=std_logic lab=a_set}
C {lab_pin.sym} 240 630 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 600 0 0 {name=l39 sig_type=std_logic lab=b_late}
C {lab_pin.sym} 240 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=M205 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l41 sig_type=std_logic lab=a_set}
C {lab_pin.sym} 240 830 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 800 0 0 {name=l43 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 240 800 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1000 0 0 {name=M206 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l45 sig_type=std_logic lab=a_set}
C {lab_pin.sym} 240 1030 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1000 0 0 {name=l47 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 240 1000 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {EN low holds the phase low} 160 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 600 0 0 {name=M207 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 630 0 0 {name=l50 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 420 600 0 0 {name=l51 sig_type=std_logic lab=a_set}
C {lab_pin.sym} 460 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {buffer first stage} 380 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=M208 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l53 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 460 830 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l55 sig_type=std_logic lab=a_set}
C {lab_pin.sym} 460 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {2:1 with the PMOS} 380 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=M209 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 630 0 0 {name=l58 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 640 600 0 0 {name=l59 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 680 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {drives the logic pins and the wire} 600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=M210 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l61 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 680 830 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 800 0 0 {name=l63 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 680 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {2:1 with the PMOS} 600 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=M211 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 630 0 0 {name=l66 sig_type=std_logic lab=a_stack3}
C {lab_pin.sym} 860 600 0 0 {name=l67 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 900 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {ramp driver, EN low presets the late copy high} 820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 800 0 0 {name=M212 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l69 sig_type=std_logic lab=a_stack3}
C {lab_pin.sym} 900 830 0 0 {name=l70 sig_type=std_logic lab=a_drive}
C {lab_pin.sym} 860 800 0 0 {name=l71 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 900 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {two in series, so three times the NMOS width} 820 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M213 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l73 sig_type=std_logic lab=a_drive}
C {lab_pin.sym} 1120 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l75 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 1120 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {ramp driver pull-down, small beside the resistor} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=M214 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l77 sig_type=std_logic lab=a_drive}
C {lab_pin.sym} 1120 830 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 800 0 0 {name=l79 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1120 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {holds the ramp low while EN is low} 1040 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 600 0 0 {name=R1 w=0.5e-6 l=210e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 570 0 0 {name=l81 sig_type=std_logic lab=a_drive}
C {lab_pin.sym} 1320 630 0 0 {name=l82 sig_type=std_logic lab=a_ramp}
T {109 kohm with the 0.29 pF below gives about 17 ns to the detector trip, most of the dead time} 1260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 800 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l83 sig_type=std_logic lab=a_ramp}
C {lab_pin.sym} 1320 830 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {ramp capacitor, 0.29 pF of MIM} 1260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 600 0 0 {name=M215 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 630 0 0 {name=l86 sig_type=std_logic lab=a_late}
C {lab_pin.sym} 1520 600 0 0 {name=l87 sig_type=std_logic lab=a_ramp}
C {lab_pin.sym} 1560 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {ramp detector, 1 um long to limit the crowbar current on the slow ramp} 1480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=M216 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l89 sig_type=std_logic lab=a_late}
C {lab_pin.sym} 1560 830 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l91 sig_type=std_logic lab=a_ramp}
C {lab_pin.sym} 1560 800 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {trips near mid-rail} 1480 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M301 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l94 sig_type=std_logic lab=b_stack1}
C {lab_pin.sym} -20 1200 0 0 {name=l95 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 20 1200 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {NOR3 pull-up, three in series, so four times the NMOS width} -60 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M302 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l97 sig_type=std_logic lab=b_stack1}
C {lab_pin.sym} 20 1430 0 0 {name=l98 sig_type=std_logic lab=b_stack2}
C {lab_pin.sym} -20 1400 0 0 {name=l99 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 20 1400 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {same as the stack above} -60 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M303 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l101 sig_type=std_logic lab=b_stack2}
C {lab_pin.sym} 20 1630 0 0 {name=l102 sig_type=std_logic lab=b_set}
C {lab_pin.sym} -20 1600 0 0 {name=l103 sig_type=std_logic lab=a_late}
C {lab_pin.sym} 20 1600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {late copy nearest the output because it ends the dead time} -60 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=M304 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l105 sig_type=std_logic lab=b_set}
C {lab_pin.sym} 240 1230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1200 0 0 {name=l107 sig_type=std_logic lab=a_late}
C {lab_pin.sym} 240 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 160 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=M305 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l109 sig_type=std_logic lab=b_set}
C {lab_pin.sym} 240 1430 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1400 0 0 {name=l111 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 240 1400 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {NOR3 pull-down} 160 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1600 0 0 {name=M306 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l113 sig_type=std_logic lab=b_set}
C {lab_pin.sym} 240 1630 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1600 0 0 {name=l115 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 240 1600 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {EN low holds the phase low} 160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1200 0 0 {name=M307 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1230 0 0 {name=l118 sig_type=std_logic lab=b_inv}
C {lab_pin.sym} 420 1200 0 0 {name=l119 sig_type=std_logic lab=b_set}
C {lab_pin.sym} 460 1200 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {buffer first stage} 380 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=M308 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l121 sig_type=std_logic lab=b_inv}
C {lab_pin.sym} 460 1430 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l123 sig_type=std_logic lab=b_set}
C {lab_pin.sym} 460 1400 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {2:1 with the PMOS} 380 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1200 0 0 {name=M309 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1230 0 0 {name=l126 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 640 1200 0 0 {name=l127 sig_type=std_logic lab=b_inv}
C {lab_pin.sym} 680 1200 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {drives the logic pins and the wire} 600 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=M310 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1370 0 0 {name=l129 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 680 1430 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1400 0 0 {name=l131 sig_type=std_logic lab=b_inv}
C {lab_pin.sym} 680 1400 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {2:1 with the PMOS} 600 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=M311 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1230 0 0 {name=l134 sig_type=std_logic lab=b_stack3}
C {lab_pin.sym} 860 1200 0 0 {name=l135 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 900 1200 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {ramp driver, EN low presets the late copy high} 820 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1400 0 0 {name=M312 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l137 sig_type=std_logic lab=b_stack3}
C {lab_pin.sym} 900 1430 0 0 {name=l138 sig_type=std_logic lab=b_drive}
C {lab_pin.sym} 860 1400 0 0 {name=l139 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 900 1400 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {two in series, so three times the NMOS width} 820 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M313 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l141 sig_type=std_logic lab=b_drive}
C {lab_pin.sym} 1120 1230 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1200 0 0 {name=l143 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1120 1200 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {ramp driver pull-down, small beside the resistor} 1040 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M314 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l145 sig_type=std_logic lab=b_drive}
C {lab_pin.sym} 1120 1430 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1400 0 0 {name=l147 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1120 1400 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {holds the ramp low while EN is low} 1040 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 1200 0 0 {name=R2 w=0.5e-6 l=210e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l149 sig_type=std_logic lab=b_drive}
C {lab_pin.sym} 1320 1230 0 0 {name=l150 sig_type=std_logic lab=b_ramp}
T {109 kohm with the 0.29 pF below gives about 17 ns to the detector trip, most of the dead time} 1260 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1400 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l151 sig_type=std_logic lab=b_ramp}
C {lab_pin.sym} 1320 1430 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {ramp capacitor, 0.29 pF of MIM} 1260 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1200 0 0 {name=M315 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 1230 0 0 {name=l154 sig_type=std_logic lab=b_late}
C {lab_pin.sym} 1520 1200 0 0 {name=l155 sig_type=std_logic lab=b_ramp}
C {lab_pin.sym} 1560 1200 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {ramp detector, 1 um long to limit the crowbar current on the slow ramp} 1480 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=M316 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l157 sig_type=std_logic lab=b_late}
C {lab_pin.sym} 1560 1430 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1400 0 0 {name=l159 sig_type=std_logic lab=b_ramp}
C {lab_pin.sym} 1560 1400 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {trips near mid-rail} 1480 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 600 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 570 0 0 {name=l161 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 1980 630 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {PHA wire to the logic} 1920 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 1200 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 1170 0 0 {name=l163 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1980 1230 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {PHB wire to the logic} 1920 1120 0 0 0.2 0.2 {}
