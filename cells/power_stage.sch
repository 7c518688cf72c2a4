v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_stage: switches S1..S11 and the flying capacitors C1 (T1/B1) and C2 (T2/B2)} 0 -400 0 0 0.4 0.4 {}
T {PMOS wells sit on VHI, the highest node of every ratio and phase} 0 -360 0 0 0.25 0.25 {}
T {S5 floats between B1 and T2: isolated p-well on B1, the lower of its terminals whenever it is off} 0 -330 0 0 0.25 0.25 {}
T {The deep n-well under S5 (60 um x 60 um, on VHI) is drawn here and its junctions are modelled by an isolbox in the top cell, because the LVS of the drawn core takes no isolbox.} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=VIN}
C {iopin.sym} 0 -240 0 0 {name=p2 lab=VOUT}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=VHI}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=VSS}
C {ipin.sym} 200 -260 0 0 {name=p5 lab=G1}
C {ipin.sym} 200 -240 0 0 {name=p6 lab=G2}
C {ipin.sym} 200 -220 0 0 {name=p7 lab=G3}
C {ipin.sym} 200 -200 0 0 {name=p8 lab=G4}
C {ipin.sym} 200 -180 0 0 {name=p9 lab=G5}
C {ipin.sym} 200 -160 0 0 {name=p10 lab=G6}
C {ipin.sym} 200 -140 0 0 {name=p11 lab=G7}
C {ipin.sym} 200 -120 0 0 {name=p12 lab=G8}
C {ipin.sym} 200 -100 0 0 {name=p13 lab=G9}
C {ipin.sym} 200 -80 0 0 {name=p14 lab=G10}
C {ipin.sym} 200 -60 0 0 {name=p15 lab=G11}
C {iopin.sym} 400 -260 0 0 {name=p16 lab=T1}
C {iopin.sym} 400 -240 0 0 {name=p17 lab=B1}
C {iopin.sym} 400 -220 0 0 {name=p18 lab=T2}
C {iopin.sym} 400 -200 0 0 {name=p19 lab=B2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=S1 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_S1_t lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l_S1_g lab=G1}
C {lab_pin.sym} 20 30 0 1 {name=l_S1_s lab=T1}
C {lab_pin.sym} 20 0 0 1 {name=l_S1_b lab=VHI}
T {S1 T1-VIN: 400 um, about 30 ohm at 1.5 V drive} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=S2 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l_S2_t lab=VIN}
C {lab_pin.sym} 230 0 0 0 {name=l_S2_g lab=G2}
C {lab_pin.sym} 270 30 0 1 {name=l_S2_s lab=T2}
C {lab_pin.sym} 270 0 0 1 {name=l_S2_b lab=VHI}
T {S2 T2-VIN: as S1} 210 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=S3 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l_S3_t lab=VOUT}
C {lab_pin.sym} 480 0 0 0 {name=l_S3_g lab=G3}
C {lab_pin.sym} 520 30 0 1 {name=l_S3_s lab=T1}
C {lab_pin.sym} 520 0 0 1 {name=l_S3_b lab=VHI}
T {S3 T1-VOUT: as S1} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=S4 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l_S4_t lab=VOUT}
C {lab_pin.sym} 730 0 0 0 {name=l_S4_g lab=G4}
C {lab_pin.sym} 770 30 0 1 {name=l_S4_s lab=T2}
C {lab_pin.sym} 770 0 0 1 {name=l_S4_b lab=VHI}
T {S4 T2-VOUT: as S1} 710 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=S5 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l_S5_t lab=T2}
C {lab_pin.sym} 980 0 0 0 {name=l_S5_g lab=G5}
C {lab_pin.sym} 1020 30 0 1 {name=l_S5_s lab=B1}
C {lab_pin.sym} 1020 0 0 1 {name=l_S5_b lab=B1}
T {S5 B1-T2: 400 um, bootstrapped gate} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=S6 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_S6_t lab=VOUT}
C {lab_pin.sym} -20 200 0 0 {name=l_S6_g lab=G6}
C {lab_pin.sym} 20 230 0 1 {name=l_S6_s lab=B1}
C {lab_pin.sym} 20 200 0 1 {name=l_S6_b lab=VHI}
T {S6 B1-VOUT: as S1} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 200 0 0 {name=S7 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l_S7_t lab=VOUT}
C {lab_pin.sym} 230 200 0 0 {name=l_S7_g lab=G7}
C {lab_pin.sym} 270 230 0 1 {name=l_S7_s lab=B2}
C {lab_pin.sym} 270 200 0 1 {name=l_S7_b lab=VHI}
T {S7 B2-VOUT: as S1} 210 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=S8 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l_S8_t lab=B1}
C {lab_pin.sym} 480 200 0 0 {name=l_S8_g lab=G8}
C {lab_pin.sym} 520 230 0 1 {name=l_S8_s lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l_S8_b lab=VSS}
T {S8 B1-VSS: 200 um NMOS matches 400 um PMOS} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=S9 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l_S9_t lab=B2}
C {lab_pin.sym} 730 200 0 0 {name=l_S9_g lab=G9}
C {lab_pin.sym} 770 230 0 1 {name=l_S9_s lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l_S9_b lab=VSS}
T {S9 B2-VSS: as S8} 710 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=S10 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l_S10_t lab=VIN}
C {lab_pin.sym} 980 200 0 0 {name=l_S10_g lab=G10}
C {lab_pin.sym} 1020 230 0 1 {name=l_S10_s lab=B1}
C {lab_pin.sym} 1020 200 0 1 {name=l_S10_b lab=VHI}
T {S10 B1-VIN: as S1} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 200 0 0 {name=S11 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l_S11_t lab=VIN}
C {lab_pin.sym} 1230 200 0 0 {name=l_S11_g lab=G11}
C {lab_pin.sym} 1270 230 0 1 {name=l_S11_s lab=B2}
C {lab_pin.sym} 1270 200 0 1 {name=l_S11_b lab=VHI}
T {S11 B2-VIN: as S1} 1210 250 0 0 0.2 0.2 {}
T {C1 and C2: 120 units of 74 um x 74 um each, under the largest MIM of one device (5625 um2), 8.23 pF a unit in the typical model, 0.99 nF a capacitor} 0 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C1 model=cap_cmim w=74e-6 l=74e-6 m=120 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l_C1_p lab=T1}
C {lab_pin.sym} 0 530 0 0 {name=l_C1_n lab=B1}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C2 model=cap_cmim w=74e-6 l=74e-6 m=120 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l_C2_p lab=T2}
C {lab_pin.sym} 200 530 0 0 {name=l_C2_n lab=B2}
