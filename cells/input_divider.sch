v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input_divider} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 0 {name=pVIN lab=VIN}
C {ipin.sym} -200 40 0 0 {name=pEN lab=EN}
C {iopin.sym} -200 80 0 0 {name=pVSS lab=VSS}
C {opin.sym} -200 120 0 0 {name=pTAP1R lab=TAP1R}
C {opin.sym} -200 160 0 0 {name=pTAP1F lab=TAP1F}
C {opin.sym} -200 200 0 0 {name=pTAP2R lab=TAP2R}
C {opin.sym} -200 240 0 0 {name=pTAP2F lab=TAP2F}
C {opin.sym} -200 280 0 0 {name=pTAP3R lab=TAP3R}
C {opin.sym} -200 320 0 0 {name=pTAP3F lab=TAP3F}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MP l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=VIN}
T {gates the string; about 1 kohm at 1.56 V, 0.04 % of the string} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 100 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 540 100 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pulls the gate low from the 1.2 V enable} 500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 100 0 0 {name=RPU w=0.5e-6 l=11700u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 70 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 130 0 0 {name=l10 sig_type=std_logic lab=GATE}
T {gate pull-up, about 0.5 uA at 3.3 V} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 100 0 0 {name=R7 w=0.5e-6 l=1937.49u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 70 0 0 {name=l11 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1280 130 0 0 {name=l12 sig_type=std_logic lab=TAP1F}
T {upper string} 1220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=R6 w=0.5e-6 l=30.02u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 0 {name=l13 sig_type=std_logic lab=TAP1F}
C {lab_pin.sym} 1640 130 0 0 {name=l14 sig_type=std_logic lab=TAP1R}
T {1.6 V hysteresis step} 1580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=R5 w=0.5e-6 l=380.22u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 70 0 0 {name=l15 sig_type=std_logic lab=TAP1R}
C {lab_pin.sym} 2000 130 0 0 {name=l16 sig_type=std_logic lab=TAP2F}
T {string} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R4 w=0.5e-6 l=13.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l17 sig_type=std_logic lab=TAP2F}
C {lab_pin.sym} 200 430 0 0 {name=l18 sig_type=std_logic lab=TAP2R}
T {2.4 V hysteresis step} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 400 0 0 {name=R3 w=0.5e-6 l=148.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 0 {name=l19 sig_type=std_logic lab=TAP2R}
C {lab_pin.sym} 560 430 0 0 {name=l20 sig_type=std_logic lab=TAP3F}
T {string} 500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 400 0 0 {name=R2 w=0.5e-6 l=8.24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 370 0 0 {name=l21 sig_type=std_logic lab=TAP3F}
C {lab_pin.sym} 920 430 0 0 {name=l22 sig_type=std_logic lab=TAP3R}
T {3.0 V hysteresis step} 860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=R1 w=0.5e-6 l=629.88u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=l23 sig_type=std_logic lab=TAP3R}
C {lab_pin.sym} 1280 430 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {bottom of the string} 1220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1640 370 0 0 {name=l25 sig_type=std_logic lab=TAP1R}
C {lab_pin.sym} 1640 430 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {tap wiring} 1580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l27 sig_type=std_logic lab=TAP1F}
C {lab_pin.sym} 2000 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {tap wiring} 1940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l29 sig_type=std_logic lab=TAP2R}
C {lab_pin.sym} 200 730 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {tap wiring} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 700 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 670 0 0 {name=l31 sig_type=std_logic lab=TAP2F}
C {lab_pin.sym} 560 730 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {tap wiring} 500 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 700 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l33 sig_type=std_logic lab=TAP3R}
C {lab_pin.sym} 920 730 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {tap wiring} 860 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 700 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l35 sig_type=std_logic lab=TAP3F}
C {lab_pin.sym} 1280 730 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {tap wiring} 1220 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 700 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1640 670 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1640 730 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {enable routing} 1580 750 0 0 0.2 0.2 {}
