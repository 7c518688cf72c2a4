v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ref_buffer} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 0 0 0 {name=pVREF lab=VREF}
C {ipin.sym} -200 40 0 0 {name=pEN lab=EN}
C {iopin.sym} -200 80 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -200 120 0 0 {name=pVSS lab=VSS}
C {opin.sym} -200 160 0 0 {name=pVREFB lab=VREFB}
C {opin.sym} -200 200 0 0 {name=pIBIAS1 lab=IBIAS1}
C {opin.sym} -200 240 0 0 {name=pIBIAS2 lab=IBIAS2}
C {opin.sym} -200 280 0 0 {name=pIBIAS3 lab=IBIAS3}
C {opin.sym} -200 320 0 0 {name=pIBIAS4 lab=IBIAS4}
C {opin.sym} -200 360 0 0 {name=pIBIAS5 lab=IBIAS5}
C {ipin.sym} -200 400 0 0 {name=pVFB lab=VFB}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 100 0 1 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1660 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {bias diode, unit of the NMOS mirrors, long for matching} 1580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MB2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1980 100 0 1 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 130 0 0 {name=l23 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2020 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {four units, with RB sets about 0.5 uA} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RB w=1e-6 l=700u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l25 sig_type=std_logic lab=NR}
C {lab_pin.sym} 200 430 0 0 {name=l26 sig_type=std_logic lab=NF}
T {about 180 kohm, core current 0.5 uA} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l27 sig_type=std_logic lab=NF}
C {lab_pin.sym} 540 400 0 1 {name=l28 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 580 430 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {opens the core while disabled, so MB2 does not leak 50 nA at 85 C} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 400 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 400 0 1 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 430 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 940 400 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {core mirror, one unit} 860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 400 0 1 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 430 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 400 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {core mirror diode, unit of the PMOS mirrors} 1220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 400 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l40 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1660 430 0 0 {name=l41 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1660 400 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {weak pull-up, tens of nA} 1580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MS2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l43 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1980 400 0 1 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 430 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {one unit, pulls SX low once the core conducts} 1940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 700 0 1 {name=l48 sig_type=std_logic lab=SX}
C {lab_pin.sym} 220 730 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {start-up kick into VBP, short L for low leakage at 85 C} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 670 0 0 {name=l51 sig_type=std_logic lab=SX}
C {lab_pin.sym} 540 700 0 1 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 730 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {holds start-up off while disabled} 500 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 700 0 1 {name=l56 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 940 730 0 0 {name=l57 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 700 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {PMOS mirrors off while disabled} 860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 700 0 1 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1300 730 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 700 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {NMOS mirrors off while disabled} 1220 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 700 0 0 {name=MD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 670 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 700 0 1 {name=l64 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1660 730 0 0 {name=l65 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1660 700 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {output stage off while disabled} 1580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l67 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 1980 700 0 1 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 730 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 700 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {defined low output while disabled} 1940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M1 l=3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l71 sig_type=std_logic lab=O1}
C {lab_pin.sym} 180 1000 0 1 {name=l72 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 1030 0 0 {name=l73 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 1000 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {input pair, 60 um2 for about 0.5 mV offset sigma} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=M2 l=3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 0 {name=l75 sig_type=std_logic lab=MD}
C {lab_pin.sym} 540 1000 0 1 {name=l76 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 580 1030 0 0 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 1000 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {input pair, 60 um2 for about 0.5 mV offset sigma} 500 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1000 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1000 0 1 {name=l80 sig_type=std_logic lab=MD}
C {lab_pin.sym} 940 1030 0 0 {name=l81 sig_type=std_logic lab=MD}
C {lab_pin.sym} 940 1000 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {mirror load, small area keeps its pole near 5x unity gain} 860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1000 0 1 {name=l84 sig_type=std_logic lab=MD}
C {lab_pin.sym} 1300 1030 0 0 {name=l85 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1300 1000 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {mirror load, small area keeps its pole near 5x unity gain} 1220 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1000 0 0 {name=M5 l=4u w=6.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 970 0 0 {name=l87 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 1000 0 1 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1660 1030 0 0 {name=l89 sig_type=std_logic lab=TF}
C {lab_pin.sym} 1660 1000 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {tail, about 2.3 uA} 1580 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l91 sig_type=std_logic lab=TF}
C {lab_pin.sym} 1980 1000 0 1 {name=l92 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2020 1030 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {opens the tail while disabled; VREF still turns M1 on} 1940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M6 l=2u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1300 0 1 {name=l96 sig_type=std_logic lab=O1}
C {lab_pin.sym} 220 1330 0 0 {name=l97 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 220 1300 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {output stage, W/L ratio to the load equals its current ratio, so no systematic offset} 140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=M7 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1270 0 0 {name=l99 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 540 1300 0 1 {name=l100 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 1330 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {output sink, about 4.5 uA for the output pole} 500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1300 0 0 {name=RZ w=0.5e-6 l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1270 0 0 {name=l103 sig_type=std_logic lab=O1}
C {lab_pin.sym} 920 1330 0 0 {name=l104 sig_type=std_logic lab=CZ}
T {about 20 kohm, puts the zero in the left half plane} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1300 0 0 {name=CC model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l105 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1280 1330 0 0 {name=l106 sig_type=std_logic lab=VREFB}
T {about 1.2 pF, unity gain near 4 MHz} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1300 0 0 {name=MO1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1270 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1300 0 1 {name=l108 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1660 1330 0 0 {name=l109 sig_type=std_logic lab=IBIAS1}
C {lab_pin.sym} 1660 1300 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {about 0.25 uA to one comparator} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MO2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1300 0 1 {name=l112 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 1330 0 0 {name=l113 sig_type=std_logic lab=IBIAS2}
C {lab_pin.sym} 2020 1300 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {about 0.25 uA to one comparator} 1940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MO3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1600 0 1 {name=l116 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1630 0 0 {name=l117 sig_type=std_logic lab=IBIAS3}
C {lab_pin.sym} 220 1600 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {about 0.25 uA to one comparator} 140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 1570 0 0 {name=l119 sig_type=std_logic lab=O1}
C {lab_pin.sym} 560 1630 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {wiring} 500 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 1600 0 0 {name=CW2 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l121 sig_type=std_logic lab=VREFB}
C {lab_pin.sym} 920 1630 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {VREFB routing to the three comparators} 860 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1600 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l123 sig_type=std_logic lab=IBIAS1}
C {lab_pin.sym} 1280 1630 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {bias routing} 1220 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 1600 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1640 1570 0 0 {name=l125 sig_type=std_logic lab=IBIAS2}
C {lab_pin.sym} 1640 1630 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {bias routing} 1580 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1600 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l127 sig_type=std_logic lab=IBIAS3}
C {lab_pin.sym} 2000 1630 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {bias routing} 1940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1900 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1870 0 0 {name=l129 sig_type=std_logic lab=EN}
C {lab_pin.sym} 200 1930 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {enable routing} 140 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1900 0 0 {name=MO4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1870 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1900 0 1 {name=l132 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 1930 0 0 {name=l133 sig_type=std_logic lab=IBIAS4}
C {lab_pin.sym} 580 1900 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {about 0.25 uA to the output monitor} 500 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1900 0 0 {name=MO5 l=4u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1870 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1900 0 1 {name=l136 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 1930 0 0 {name=l137 sig_type=std_logic lab=IBIAS5}
C {lab_pin.sym} 940 1900 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {4.5 units, about 1 uA into the precharge diode, which sits 0.23 V or more below VDD} 860 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1900 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 0 {name=l139 sig_type=std_logic lab=IBIAS4}
C {lab_pin.sym} 1280 1930 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {bias routing} 1220 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 1900 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1640 1870 0 0 {name=l141 sig_type=std_logic lab=IBIAS5}
C {lab_pin.sym} 1640 1930 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {bias routing to the power core} 1580 1950 0 0 0.2 0.2 {}
