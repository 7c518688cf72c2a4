v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=pTAPR lab=TAPR}
C {ipin.sym} -200 40 0 0 {name=pTAPF lab=TAPF}
C {ipin.sym} -200 80 0 0 {name=pREF lab=REF}
C {ipin.sym} -200 120 0 0 {name=pEN lab=EN}
C {ipin.sym} -200 160 0 0 {name=pIBIAS lab=IBIAS}
C {iopin.sym} -200 200 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -200 240 0 0 {name=pVSS lab=VSS}
C {opin.sym} -200 280 0 0 {name=pOUT lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {enable inverter} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 100 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {enable inverter} 500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 100 0 0 {name=MI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 70 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 100 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 130 0 0 {name=l11 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 940 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {local enable, so the EN pin drives only the inverter} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 100 0 0 {name=MI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l13 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1260 100 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1300 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {local enable} 1220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 0 {name=MBD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620 100 0 1 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1660 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {bias diode, takes the 0.25 uA from the buffer} 1580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MBO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1980 100 0 1 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {no bias while disabled} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MT l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 400 0 1 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {tail, two units, about 0.55 uA} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MA l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l29 sig_type=std_logic lab=CD}
C {lab_pin.sym} 540 400 0 1 {name=l30 sig_type=std_logic lab=REF}
C {lab_pin.sym} 580 430 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {reference side on the mirror diode, so little kickback reaches VREFB} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=MB l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l33 sig_type=std_logic lab=C1}
C {lab_pin.sym} 900 400 0 1 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 940 430 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 940 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {tap side, 40 um2 for about 1 mV offset sigma} 860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=ML1 l=4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 400 0 1 {name=l38 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1300 430 0 0 {name=l39 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1300 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {mirror load, low W/L keeps its share of the offset small} 1220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 400 0 0 {name=ML2 l=4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 370 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l42 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1660 430 0 0 {name=l43 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1660 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {mirror load, low W/L keeps its share of the offset small} 1580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M5 l=4u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 400 0 1 {name=l46 sig_type=std_logic lab=C1}
C {lab_pin.sym} 2020 430 0 0 {name=l47 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2020 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {second stage, 0.8 of the load W/L centres the trip} 1940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M6 l=4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l49 sig_type=std_logic lab=S2}
C {lab_pin.sym} 180 700 0 1 {name=l50 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 730 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {second stage sink, about 0.25 uA} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 700 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 670 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 700 0 1 {name=l54 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 580 730 0 0 {name=l55 sig_type=std_logic lab=C1}
C {lab_pin.sym} 580 700 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {second stage off while disabled} 500 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l57 sig_type=std_logic lab=S2}
C {lab_pin.sym} 900 700 0 1 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 730 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {keeps the trigger input low while disabled} 860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 700 0 0 {name=MTA1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 700 0 1 {name=l62 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1300 730 0 0 {name=l63 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1300 700 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {low threshold, so the falling tap joins before the rising tap leaves and the tap change regenerates} 1220 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 700 0 0 {name=MTA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 670 0 0 {name=l65 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1620 700 0 1 {name=l66 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1660 730 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 700 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {low-threshold inverter} 1580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 700 0 1 {name=l70 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2020 730 0 0 {name=l71 sig_type=std_logic lab=F}
C {lab_pin.sym} 2020 700 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {falling-tap select} 1940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l73 sig_type=std_logic lab=F}
C {lab_pin.sym} 180 1000 0 1 {name=l74 sig_type=std_logic lab=AN}
C {lab_pin.sym} 220 1030 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {falling-tap select} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=MTB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1000 0 1 {name=l78 sig_type=std_logic lab=S2}
C {lab_pin.sym} 580 1030 0 0 {name=l79 sig_type=std_logic lab=BN}
C {lab_pin.sym} 580 1000 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {high threshold, releases the rising tap last} 500 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1000 0 0 {name=MTB2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 0 {name=l81 sig_type=std_logic lab=BN}
C {lab_pin.sym} 900 1000 0 1 {name=l82 sig_type=std_logic lab=S2}
C {lab_pin.sym} 940 1030 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1000 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {high threshold, weak pull-down} 860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1000 0 1 {name=l86 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1300 1030 0 0 {name=l87 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1300 1000 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {output NOR, low while disabled} 1220 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1000 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 970 0 0 {name=l89 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1620 1000 0 1 {name=l90 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1660 1030 0 0 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 1000 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {output NOR} 1580 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 1000 0 1 {name=l94 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 1030 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {output NOR} 1940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 1300 0 1 {name=l98 sig_type=std_logic lab=BN}
C {lab_pin.sym} 220 1330 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {output NOR} 140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=MSR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1270 0 0 {name=l101 sig_type=std_logic lab=TAPR}
C {lab_pin.sym} 540 1300 0 1 {name=l102 sig_type=std_logic lab=BN}
C {lab_pin.sym} 580 1330 0 0 {name=l103 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 1300 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {rising tap while the output is low; NMOS so a tap above VDD forward-biases nothing} 500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1300 0 0 {name=MSF l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1270 0 0 {name=l105 sig_type=std_logic lab=TAPF}
C {lab_pin.sym} 900 1300 0 1 {name=l106 sig_type=std_logic lab=F}
C {lab_pin.sym} 940 1330 0 0 {name=l107 sig_type=std_logic lab=INP}
C {lab_pin.sym} 940 1300 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {falling tap while the output is high} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l109 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1280 1330 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wiring} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 1300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 1270 0 0 {name=l111 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1640 1330 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {wiring} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 0 {name=l113 sig_type=std_logic lab=F}
C {lab_pin.sym} 2000 1330 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {wiring to the falling-tap switch} 1940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l115 sig_type=std_logic lab=BN}
C {lab_pin.sym} 200 1630 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {wiring to the rising-tap switch} 140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1600 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 1570 0 0 {name=l117 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 560 1630 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {wiring to the logic} 500 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 1600 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l119 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 1630 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {enable routing} 860 1650 0 0 0.2 0.2 {}
