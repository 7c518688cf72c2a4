v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vout_monitor} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=pVIN lab=VIN}
C {ipin.sym} -200 40 0 0 {name=pVOUT lab=VOUT}
C {ipin.sym} -200 80 0 0 {name=pEN lab=EN}
C {ipin.sym} -200 120 0 0 {name=pSEL1 lab=SEL1}
C {ipin.sym} -200 160 0 0 {name=pSEL23 lab=SEL23}
C {ipin.sym} -200 200 0 0 {name=pSEL12 lab=SEL12}
C {ipin.sym} -200 240 0 0 {name=pSEL107 lab=SEL107}
C {ipin.sym} -200 280 0 0 {name=pDER lab=DER}
C {ipin.sym} -200 320 0 0 {name=pIBIAS lab=IBIAS}
C {iopin.sym} -200 360 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -200 400 0 0 {name=pVSS lab=VSS}
C {opin.sym} -200 440 0 0 {name=pOUT lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MI1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {enable inverter, L 0.3u for low leakage} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 100 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {enable inverter} 500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 100 0 0 {name=MI3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 70 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 100 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 130 0 0 {name=l11 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 940 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {local enable} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=MI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l13 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1260 100 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1300 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {local enable} 1220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 100 0 0 {name=MS1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l18 sig_type=std_logic lab=DER}
C {lab_pin.sym} 1660 130 0 0 {name=l19 sig_type=std_logic lab=DERB}
C {lab_pin.sym} 1660 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {derating inverter} 1580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l21 sig_type=std_logic lab=DERB}
C {lab_pin.sym} 1980 100 0 1 {name=l22 sig_type=std_logic lab=DER}
C {lab_pin.sym} 2020 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {derating inverter} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MLI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 180 400 0 1 {name=l26 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 220 430 0 0 {name=l27 sig_type=std_logic lab=GI}
C {lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=VIN}
T {weak latch pull-up, so MNI1 wins at VIN 3.3 V and VDD 1.08 V} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=MLI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 540 400 0 1 {name=l30 sig_type=std_logic lab=GI}
C {lab_pin.sym} 580 430 0 0 {name=l31 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 580 400 0 0 {name=l32 sig_type=std_logic lab=VIN}
T {weak latch pull-up, as MLI1} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 400 0 0 {name=MNI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l33 sig_type=std_logic lab=GI}
C {lab_pin.sym} 900 400 0 1 {name=l34 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 940 430 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {4x the pull-up, turns the string on from the 1.2 V enable} 860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=MNI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l37 sig_type=std_logic lab=GIB}
C {lab_pin.sym} 1260 400 0 1 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1300 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {turns the string off; the latch draws no static current} 1220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 400 0 0 {name=MPI l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 370 0 0 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1620 400 0 1 {name=l42 sig_type=std_logic lab=GI}
C {lab_pin.sym} 1660 430 0 0 {name=l43 sig_type=std_logic lab=TOPI}
C {lab_pin.sym} 1660 400 0 0 {name=l44 sig_type=std_logic lab=VIN}
T {string gate, a few kohm at 1.2 V, under 0.1 % of the 3 Mohm string} 1580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MLO1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l45 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1980 400 0 1 {name=l46 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 2020 430 0 0 {name=l47 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2020 400 0 0 {name=l48 sig_type=std_logic lab=VOUT}
T {weak latch pull-up, as MLI1} 1940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MLO2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l49 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 180 700 0 1 {name=l50 sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 730 0 0 {name=l51 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 220 700 0 0 {name=l52 sig_type=std_logic lab=VOUT}
T {weak latch pull-up, as MLI1} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 700 0 0 {name=MNO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 670 0 0 {name=l53 sig_type=std_logic lab=GO}
C {lab_pin.sym} 540 700 0 1 {name=l54 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 580 730 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as MNI1} 500 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 700 0 0 {name=MNO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l57 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 900 700 0 1 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 730 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as MNI2} 860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 700 0 0 {name=MPO l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l61 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1260 700 0 1 {name=l62 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1300 730 0 0 {name=l63 sig_type=std_logic lab=TOPO}
C {lab_pin.sym} 1300 700 0 0 {name=l64 sig_type=std_logic lab=VOUT}
T {string gate, as MPI; well on VOUT} 1220 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 700 0 0 {name=RI1 w=0.5e-6 l=4007.70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 670 0 0 {name=l65 sig_type=std_logic lab=TOPI}
C {lab_pin.sym} 1640 730 0 0 {name=l66 sig_type=std_logic lab=K107}
T {upper VIN string; 3 Mohm for each string keeps both under 5 uW at 3.3 V} 1580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 4300 0 0 {name=RI107 w=0.5e-6 l=127.43u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 4270 0 0 {name=l309 sig_type=std_logic lab=K107}
C {lab_pin.sym} 1640 4330 0 0 {name=l310 sig_type=std_logic lab=K1}
T {k = 1.07 tap at 0.321 VIN; 7 % of the length below K1, less 0.21 um for its own two contact ends, plus 3.64 um for the offset of MWD107's drop} 1580 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 700 0 0 {name=RI2 w=0.5e-6 l=590.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 670 0 0 {name=l67 sig_type=std_logic lab=K1}
C {lab_pin.sym} 2000 730 0 0 {name=l68 sig_type=std_logic lab=K23}
T {k = 1 tap at 0.30 VIN} 1940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RI3 w=0.5e-6 l=295.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l69 sig_type=std_logic lab=K23}
C {lab_pin.sym} 200 1030 0 0 {name=l70 sig_type=std_logic lab=K12}
T {k = 2/3 tap at 0.20 VIN} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1000 0 0 {name=RI4 w=0.5e-6 l=885.88u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 970 0 0 {name=l71 sig_type=std_logic lab=K12}
C {lab_pin.sym} 560 1030 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {k = 1/2 tap at 0.15 VIN} 500 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1000 0 0 {name=RO1 w=0.5e-6 l=3685.79u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 970 0 0 {name=l73 sig_type=std_logic lab=TOPO}
C {lab_pin.sym} 920 1030 0 0 {name=l74 sig_type=std_logic lab=FD}
T {upper VOUT string, 3 Mohm in all} 860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1000 0 0 {name=RO2 w=0.5e-6 l=11.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 970 0 0 {name=l75 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1280 1030 0 0 {name=l76 sig_type=std_logic lab=RD}
T {hysteresis step of the derated taps, 0.5 %} 1220 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 1000 0 0 {name=RO3 w=0.5e-6 l=433.31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 970 0 0 {name=l77 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1640 1030 0 0 {name=l78 sig_type=std_logic lab=F1}
T {derating step, 1/0.8} 1580 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=RO4 w=0.5e-6 l=8.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l79 sig_type=std_logic lab=F1}
C {lab_pin.sym} 2000 1030 0 0 {name=l80 sig_type=std_logic lab=R1}
T {hysteresis step, 0.5 %} 1940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=RO5 w=0.5e-6 l=1767.61u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l81 sig_type=std_logic lab=R1}
C {lab_pin.sym} 200 1330 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {bottom of the VOUT string; rising tap at 0.2993 VOUT puts every threshold between 0.36 and 0.74 V} 140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=MA1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1270 0 0 {name=l83 sig_type=std_logic lab=CD}
C {lab_pin.sym} 540 1300 0 1 {name=l84 sig_type=std_logic lab=K1}
C {lab_pin.sym} 580 1330 0 0 {name=l85 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 580 1300 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {VIN side, k = 1; 20 um2 for 0.9 mV VT sigma; a gate on each tap, so a new selection moves no tap} 500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1300 0 0 {name=MA23 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1270 0 0 {name=l87 sig_type=std_logic lab=CD}
C {lab_pin.sym} 900 1300 0 1 {name=l88 sig_type=std_logic lab=K23}
C {lab_pin.sym} 940 1330 0 0 {name=l89 sig_type=std_logic lab=SA23}
C {lab_pin.sym} 940 1300 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {VIN side, k = 2/3, as MA1} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MA12 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l91 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1260 1300 0 1 {name=l92 sig_type=std_logic lab=K12}
C {lab_pin.sym} 1300 1330 0 0 {name=l93 sig_type=std_logic lab=SA12}
C {lab_pin.sym} 1300 1300 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {VIN side, k = 1/2, as MA1} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4300 0 0 {name=MA107 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4270 0 0 {name=l311 sig_type=std_logic lab=DA107}
C {lab_pin.sym} 1980 4300 0 1 {name=l312 sig_type=std_logic lab=K107}
C {lab_pin.sym} 2020 4330 0 0 {name=l313 sig_type=std_logic lab=SA107}
C {lab_pin.sym} 2020 4300 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {VIN side, k = 1.07, as MA1} 1940 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1300 0 0 {name=MW1 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1270 0 0 {name=l95 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 1620 1300 0 1 {name=l96 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1660 1330 0 0 {name=l97 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1660 1300 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {source select, short and wide for a drop under 1 mV; an open source lets the idle channel float, so tail steps do not kick its tap} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MW23 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l99 sig_type=std_logic lab=SA23}
C {lab_pin.sym} 1980 1300 0 1 {name=l100 sig_type=std_logic lab=SEL23}
C {lab_pin.sym} 2020 1330 0 0 {name=l101 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 1300 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {source select, as MW1} 1940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MW12 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l103 sig_type=std_logic lab=SA12}
C {lab_pin.sym} 180 1600 0 1 {name=l104 sig_type=std_logic lab=SEL12}
C {lab_pin.sym} 220 1630 0 0 {name=l105 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 1600 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {source select, as MW1} 140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4600 0 0 {name=MW107 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4570 0 0 {name=l315 sig_type=std_logic lab=SA107}
C {lab_pin.sym} 180 4600 0 1 {name=l316 sig_type=std_logic lab=SEL107}
C {lab_pin.sym} 220 4630 0 0 {name=l317 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 4600 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {source select, as MW1} 140 4650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1600 0 0 {name=MWB l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1570 0 0 {name=l107 sig_type=std_logic lab=SB}
C {lab_pin.sym} 540 1600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1630 0 0 {name=l109 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 1600 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {always on, the same drop on the VOUT side as MW1} 500 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1600 0 0 {name=MD1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1570 0 0 {name=l111 sig_type=std_logic lab=R1}
C {lab_pin.sym} 900 1600 0 1 {name=l112 sig_type=std_logic lab=DERB}
C {lab_pin.sym} 940 1630 0 0 {name=l113 sig_type=std_logic lab=RS}
C {lab_pin.sym} 940 1600 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {rising tap, full threshold; 1.5u because two switches in series near mid-rail at slow_cold slowed INP by 0.1 us at 0.5u} 860 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=MD1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=l115 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1260 1600 0 1 {name=l116 sig_type=std_logic lab=DER}
C {lab_pin.sym} 1300 1630 0 0 {name=l117 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1300 1600 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {rising tap, full threshold} 1220 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1600 0 0 {name=MD2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1570 0 0 {name=l119 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1620 1600 0 1 {name=l120 sig_type=std_logic lab=DER}
C {lab_pin.sym} 1660 1630 0 0 {name=l121 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1660 1600 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {rising tap, derated} 1580 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MD2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l123 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1980 1600 0 1 {name=l124 sig_type=std_logic lab=DERB}
C {lab_pin.sym} 2020 1630 0 0 {name=l125 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2020 1600 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {rising tap, derated} 1940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MD3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=l127 sig_type=std_logic lab=F1}
C {lab_pin.sym} 180 1900 0 1 {name=l128 sig_type=std_logic lab=DERB}
C {lab_pin.sym} 220 1930 0 0 {name=l129 sig_type=std_logic lab=FS}
C {lab_pin.sym} 220 1900 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {falling tap, full threshold} 140 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1900 0 0 {name=MD3P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1870 0 0 {name=l131 sig_type=std_logic lab=F1}
C {lab_pin.sym} 540 1900 0 1 {name=l132 sig_type=std_logic lab=DER}
C {lab_pin.sym} 580 1930 0 0 {name=l133 sig_type=std_logic lab=FS}
C {lab_pin.sym} 580 1900 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {falling tap, full threshold} 500 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1900 0 0 {name=MD4N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1870 0 0 {name=l135 sig_type=std_logic lab=FD}
C {lab_pin.sym} 900 1900 0 1 {name=l136 sig_type=std_logic lab=DER}
C {lab_pin.sym} 940 1930 0 0 {name=l137 sig_type=std_logic lab=FS}
C {lab_pin.sym} 940 1900 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {falling tap, derated} 860 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1900 0 0 {name=MD4P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1870 0 0 {name=l139 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1260 1900 0 1 {name=l140 sig_type=std_logic lab=DERB}
C {lab_pin.sym} 1300 1930 0 0 {name=l141 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1300 1900 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {falling tap, derated} 1220 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1900 0 0 {name=MSRN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1870 0 0 {name=l143 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1620 1900 0 1 {name=l144 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1660 1930 0 0 {name=l145 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1660 1900 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {rising tap while the output is low} 1580 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=MSRP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 0 {name=l147 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1980 1900 0 1 {name=l148 sig_type=std_logic lab=BNB}
C {lab_pin.sym} 2020 1930 0 0 {name=l149 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2020 1900 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {rising tap while the output is low} 1940 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MSFN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l151 sig_type=std_logic lab=FS}
C {lab_pin.sym} 180 2200 0 1 {name=l152 sig_type=std_logic lab=F}
C {lab_pin.sym} 220 2230 0 0 {name=l153 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 2200 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {falling tap while the output is high} 140 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2200 0 0 {name=MSFP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2170 0 0 {name=l155 sig_type=std_logic lab=FS}
C {lab_pin.sym} 540 2200 0 1 {name=l156 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 2230 0 0 {name=l157 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 2200 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {falling tap while the output is high} 500 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2200 0 0 {name=MBD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2170 0 0 {name=l159 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 900 2200 0 1 {name=l160 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 940 2230 0 0 {name=l161 sig_type=std_logic lab=NF}
C {lab_pin.sym} 940 2200 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {bias diode, unit of the NMOS mirrors, takes the 0.25 uA from the buffer} 860 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=MFT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 0 {name=l163 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1260 2200 0 1 {name=l164 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1300 2230 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 2200 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {footer under the bias diode and every NMOS mirror, opens their leakage paths while disabled; short, because short lv NMOS leak least} 1220 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2200 0 0 {name=MT l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2170 0 0 {name=l167 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 2200 0 1 {name=l168 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1660 2230 0 0 {name=l169 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1660 2200 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {tail, two units, about 0.55 uA} 1580 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 0 {name=l171 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1980 2200 0 1 {name=l172 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2020 2230 0 0 {name=l173 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2020 2200 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {VOUT side, as MA1} 1940 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2500 0 0 {name=ML1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2500 0 1 {name=l176 sig_type=std_logic lab=CD}
C {lab_pin.sym} 220 2530 0 0 {name=l177 sig_type=std_logic lab=CD}
C {lab_pin.sym} 220 2500 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {mirror load, 16 um2 for its share of the offset; W/L 1 leaves the pair headroom for 0.74 V at VDD 1.08 V} 140 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2500 0 0 {name=ML2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2470 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2500 0 1 {name=l180 sig_type=std_logic lab=CD}
C {lab_pin.sym} 580 2530 0 0 {name=l181 sig_type=std_logic lab=C1}
C {lab_pin.sym} 580 2500 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {mirror load, as ML1} 500 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2500 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2470 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 2500 0 1 {name=l184 sig_type=std_logic lab=C1}
C {lab_pin.sym} 940 2530 0 0 {name=l185 sig_type=std_logic lab=S2}
C {lab_pin.sym} 940 2500 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {second stage, small so that C1 stays fast; L 1u centres the trip at about 0.17 uA} 860 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2500 0 0 {name=MBN l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2470 0 0 {name=l187 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1260 2500 0 1 {name=l188 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1300 2530 0 0 {name=l189 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1300 2500 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {bleed reference, about 40 nA} 1220 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 2500 0 0 {name=MBP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2470 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2500 0 1 {name=l192 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 2530 0 0 {name=l193 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 2500 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {bleed mirror diode, 1:1 with the bleeds} 1580 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2500 0 0 {name=MBL1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2470 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2500 0 1 {name=l196 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 2530 0 0 {name=l197 sig_type=std_logic lab=CD}
C {lab_pin.sym} 2020 2500 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {bleed into CD, matched to MBL2; 4 um2 keeps their mismatch near 0.2 mV at the input} 1940 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MBL2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2800 0 1 {name=l200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 2830 0 0 {name=l201 sig_type=std_logic lab=C1}
C {lab_pin.sym} 220 2800 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {bleed into C1; with both inputs at 0 V it pulls C1 up, so OUT reads low} 140 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2800 0 0 {name=M6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2770 0 0 {name=l203 sig_type=std_logic lab=S2}
C {lab_pin.sym} 540 2800 0 1 {name=l204 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 2830 0 0 {name=l205 sig_type=std_logic lab=NF}
C {lab_pin.sym} 580 2800 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {second stage sink, about 0.17 uA} 500 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2800 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2770 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 2800 0 1 {name=l208 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 940 2830 0 0 {name=l209 sig_type=std_logic lab=C1}
C {lab_pin.sym} 940 2800 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {holds C1 high while disabled} 860 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2800 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 0 {name=l211 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1260 2800 0 1 {name=l212 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1300 2830 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 2800 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {holds S2 low while disabled} 1220 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 2800 0 0 {name=MTA1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2770 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2800 0 1 {name=l216 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1660 2830 0 0 {name=l217 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1660 2800 0 0 {name=l218 sig_type=std_logic lab=VDD}
T {low threshold, so the falling tap joins before the rising tap leaves} 1580 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MTA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l219 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1980 2800 0 1 {name=l220 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2020 2830 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2800 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {low-threshold inverter, strong pull-down} 1940 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3100 0 0 {name=MF1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3070 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3100 0 1 {name=l224 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 3130 0 0 {name=l225 sig_type=std_logic lab=F}
C {lab_pin.sym} 220 3100 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {falling-tap select, minimum size} 140 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3100 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3070 0 0 {name=l227 sig_type=std_logic lab=F}
C {lab_pin.sym} 540 3100 0 1 {name=l228 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 3130 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 3100 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {falling-tap select, minimum size} 500 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 3100 0 0 {name=MTB1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 3070 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 3100 0 1 {name=l232 sig_type=std_logic lab=S2}
C {lab_pin.sym} 940 3130 0 0 {name=l233 sig_type=std_logic lab=BN}
C {lab_pin.sym} 940 3100 0 0 {name=l234 sig_type=std_logic lab=VDD}
T {high threshold, strong pull-up, releases the rising tap last} 860 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3100 0 0 {name=MTB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3070 0 0 {name=l235 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1260 3100 0 1 {name=l236 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1300 3130 0 0 {name=l237 sig_type=std_logic lab=BM}
C {lab_pin.sym} 1300 3100 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {high threshold, weak stacked pull-down; a single long device leaks 6 nA at fast_hot} 1220 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 3100 0 0 {name=MTB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3070 0 0 {name=l239 sig_type=std_logic lab=BM}
C {lab_pin.sym} 1620 3100 0 1 {name=l240 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1660 3130 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 3100 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {second half of the stack} 1580 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3100 0 0 {name=MRB1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3070 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 3100 0 1 {name=l244 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2020 3130 0 0 {name=l245 sig_type=std_logic lab=BNB}
C {lab_pin.sym} 2020 3100 0 0 {name=l246 sig_type=std_logic lab=VDD}
T {drives the PMOS half of the rising-tap switch, minimum size} 1940 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=MRB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 0 {name=l247 sig_type=std_logic lab=BNB}
C {lab_pin.sym} 180 3400 0 1 {name=l248 sig_type=std_logic lab=BN}
C {lab_pin.sym} 220 3430 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3400 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {minimum size} 140 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 3400 0 0 {name=MGP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3370 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 3400 0 1 {name=l252 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 580 3430 0 0 {name=l253 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} 580 3400 0 0 {name=l254 sig_type=std_logic lab=VDD}
T {holds OUT low while VIN is below VDD less a threshold; hv for a 3.3 V gate, narrow so that MGN wins once it is off} 500 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3400 0 0 {name=MGN l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3370 0 0 {name=l255 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} 900 3400 0 1 {name=l256 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 940 3430 0 0 {name=l257 sig_type=std_logic lab=NF}
C {lab_pin.sym} 940 3400 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {weak sink, about 40 nA, releases the guard once VIN is up} 860 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3400 0 0 {name=MR1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3370 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 3400 0 1 {name=l260 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1300 3430 0 0 {name=l261 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1300 3400 0 0 {name=l262 sig_type=std_logic lab=VDD}
T {output NOR, low while disabled; L 0.3u for low leakage} 1220 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 3400 0 0 {name=MR2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 3370 0 0 {name=l263 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1620 3400 0 1 {name=l264 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} 1660 3430 0 0 {name=l265 sig_type=std_logic lab=RY}
C {lab_pin.sym} 1660 3400 0 0 {name=l266 sig_type=std_logic lab=VDD}
T {output NOR, low while VIN is near 0 V} 1580 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3400 0 0 {name=MR3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3370 0 0 {name=l267 sig_type=std_logic lab=RY}
C {lab_pin.sym} 1980 3400 0 1 {name=l268 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2020 3430 0 0 {name=l269 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 3400 0 0 {name=l270 sig_type=std_logic lab=VDD}
T {output NOR, three in series} 1940 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3700 0 0 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3670 0 0 {name=l271 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 3700 0 1 {name=l272 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 3730 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3700 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {output NOR, minimum size} 140 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3700 0 0 {name=MR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3670 0 0 {name=l275 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 3700 0 1 {name=l276 sig_type=std_logic lab=GUARD}
C {lab_pin.sym} 580 3730 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 3700 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {output NOR, minimum size} 500 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3700 0 0 {name=MR6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 3670 0 0 {name=l279 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 3700 0 1 {name=l280 sig_type=std_logic lab=BN}
C {lab_pin.sym} 940 3730 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 3700 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {output NOR, minimum size} 860 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 3700 0 0 {name=CT model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3670 0 0 {name=l283 sig_type=std_logic lab=TOPO}
C {lab_pin.sym} 1280 3730 0 0 {name=l284 sig_type=std_logic lab=R1}
T {about 1 pF, capacitive divider, so the VOUT tap follows a step at once} 1220 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 3700 0 0 {name=CB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 3670 0 0 {name=l285 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1640 3730 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {about 2 pF; with CT and the tap load it passes 0.30 of a step, within 0.2 % of the string 0.5 us after EN} 1580 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3700 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 3670 0 0 {name=l287 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2000 3730 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {wiring} 1940 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 4000 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 3970 0 0 {name=l289 sig_type=std_logic lab=S2}
C {lab_pin.sym} 200 4030 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {wiring} 140 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 4000 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 3970 0 0 {name=l291 sig_type=std_logic lab=F}
C {lab_pin.sym} 560 4030 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {wiring to the falling-tap switch} 500 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 4000 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 3970 0 0 {name=l293 sig_type=std_logic lab=BN}
C {lab_pin.sym} 920 4030 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {wiring to the rising-tap switch} 860 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 4000 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 3970 0 0 {name=l295 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 4030 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {wiring to the logic} 1220 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 4000 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1640 3970 0 0 {name=l297 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1640 4030 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {enable routing} 1580 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4000 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 3970 0 0 {name=l299 sig_type=std_logic lab=K1}
C {lab_pin.sym} 2000 4030 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {tap wiring} 1940 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 4300 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 4270 0 0 {name=l301 sig_type=std_logic lab=K23}
C {lab_pin.sym} 200 4330 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {tap wiring} 140 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 4300 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 4270 0 0 {name=l303 sig_type=std_logic lab=K12}
C {lab_pin.sym} 560 4330 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {tap wiring} 500 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 4300 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 4270 0 0 {name=l305 sig_type=std_logic lab=RS}
C {lab_pin.sym} 920 4330 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {tap wiring} 860 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 4300 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 4270 0 0 {name=l307 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1280 4330 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {tap wiring} 1220 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 4600 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 4570 0 0 {name=l319 sig_type=std_logic lab=K107}
C {lab_pin.sym} 560 4630 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {tap wiring} 500 4650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 4600 0 0 {name=MWD107 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 4570 0 0 {name=l321 sig_type=std_logic lab=CD}
C {lab_pin.sym} 900 4600 0 1 {name=l322 sig_type=std_logic lab=SEL107}
C {lab_pin.sym} 940 4630 0 0 {name=l323 sig_type=std_logic lab=DA107}
C {lab_pin.sym} 940 4600 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {drain select; idle, it keeps the channel of MA107 off CD, which slowed the k = 2/3 to 1/2 step by 74 ns at slow_hot; 4u for a drop under 45 mV, wider leaks more while disabled} 860 4650 0 0 0.2 0.2 {}
