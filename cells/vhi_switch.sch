v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vhi_switch: gate-drive rail from VIN or VOUT} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=VIN}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=VOUT}
C {iopin.sym} 0 -200 0 0 {name=p3 lab=VHI}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=GVIN}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=GVOUT}
C {iopin.sym} 0 -140 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIN l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MIN_t lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l_MIN_g lab=GVIN}
C {lab_pin.sym} 20 30 0 1 {name=l_MIN_s lab=VHI}
C {lab_pin.sym} 20 0 0 1 {name=l_MIN_b lab=VHI}
T {MIN: 300 um refills the rail within a few ns of a gate edge, closed while VIN is the higher rail} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MOUT l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_MOUT_t lab=VOUT}
C {lab_pin.sym} 280 0 0 0 {name=l_MOUT_g lab=GVOUT}
C {lab_pin.sym} 320 30 0 1 {name=l_MOUT_s lab=VHI}
C {lab_pin.sym} 320 0 0 1 {name=l_MOUT_b lab=VHI}
T {MOUT: as MIN, closed while VOUT is the higher rail} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDEC model=cap_cmim w=74e-6 l=74e-6 m=24 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l_CDEC_p lab=VHI}
C {lab_pin.sym} 600 30 0 0 {name=l_CDEC_n lab=VSS}
T {24 units of 74 um x 74 um, 197 pF: the gates take about 20 pC an edge at 3.2 V} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPA l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_MPA_t lab=VIN}
C {lab_pin.sym} -20 300 0 0 {name=l_MPA_g lab=VOUT}
C {lab_pin.sym} 20 330 0 1 {name=l_MPA_s lab=VHI}
C {lab_pin.sym} 20 300 0 1 {name=l_MPA_b lab=VHI}
T {MPA: passive selector, lifts the rail to VIN when VOUT is a threshold below, as at a start from empty} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPB l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l_MPB_t lab=VOUT}
C {lab_pin.sym} 280 300 0 0 {name=l_MPB_g lab=VIN}
C {lab_pin.sym} 320 330 0 1 {name=l_MPB_s lab=VHI}
C {lab_pin.sym} 320 300 0 1 {name=l_MPB_b lab=VHI}
T {MPB: the same for VOUT, while both rail switches are open in sleep} 260 350 0 0 0.2 0.2 {}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -100 0 0 {name=p8 lab=T1}
C {iopin.sym} 0 -80 0 0 {name=p9 lab=T2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MDP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l_MDP1_t lab=VHI}
C {lab_pin.sym} -20 700 0 0 {name=l_MDP1_g lab=GVIN}
C {lab_pin.sym} 20 730 0 1 {name=l_MDP1_s lab=SLEEPB}
C {lab_pin.sym} 20 700 0 1 {name=l_MDP1_b lab=VHI}
T {Sleep detect: SLEEP is high while both rail switches are open (EN low, or before the first sample)} -40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MDP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l_MDP2_t lab=VHI}
C {lab_pin.sym} 280 700 0 0 {name=l_MDP2_g lab=GVOUT}
C {lab_pin.sym} 320 730 0 1 {name=l_MDP2_s lab=SLEEPB}
C {lab_pin.sym} 320 700 0 1 {name=l_MDP2_b lab=VHI}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MDN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l_MDN1_t lab=SLEEPB}
C {lab_pin.sym} 580 700 0 0 {name=l_MDN1_g lab=GVIN}
C {lab_pin.sym} 620 730 0 1 {name=l_MDN1_s lab=NSL}
C {lab_pin.sym} 620 700 0 1 {name=l_MDN1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=MDN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l_MDN2_t lab=NSL}
C {lab_pin.sym} 880 700 0 0 {name=l_MDN2_g lab=GVOUT}
C {lab_pin.sym} 920 730 0 1 {name=l_MDN2_s lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l_MDN2_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 700 0 0 {name=MSP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l_MSP_t lab=VHI}
C {lab_pin.sym} 1180 700 0 0 {name=l_MSP_g lab=SLEEPB}
C {lab_pin.sym} 1220 730 0 1 {name=l_MSP_s lab=SLEEP}
C {lab_pin.sym} 1220 700 0 1 {name=l_MSP_b lab=VHI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MSN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l_MSN_t lab=SLEEP}
C {lab_pin.sym} 1480 700 0 0 {name=l_MSN_g lab=SLEEPB}
C {lab_pin.sym} 1520 730 0 1 {name=l_MSN_s lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l_MSN_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=MPK1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l_MPK1_t lab=VOUT}
C {lab_pin.sym} -20 950 0 0 {name=l_MPK1_g lab=SLEEPB}
C {lab_pin.sym} 20 980 0 1 {name=l_MPK1_s lab=T1}
C {lab_pin.sym} 20 950 0 1 {name=l_MPK1_b lab=VHI}
T {MPK1, MPK2: top plates parked on VOUT in sleep, so no floating plate sits above the wells} -40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 950 0 0 {name=MPK2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 920 0 1 {name=l_MPK2_t lab=VOUT}
C {lab_pin.sym} 280 950 0 0 {name=l_MPK2_g lab=SLEEPB}
C {lab_pin.sym} 320 980 0 1 {name=l_MPK2_s lab=T2}
C {lab_pin.sym} 320 950 0 1 {name=l_MPK2_b lab=VHI}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 950 0 0 {name=MCEO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l_MCEO_t lab=VOUT}
C {lab_pin.sym} 580 950 0 0 {name=l_MCEO_g lab=SLEEPB}
C {lab_pin.sym} 620 980 0 1 {name=l_MCEO_s lab=CA}
C {lab_pin.sym} 620 950 0 1 {name=l_MCEO_b lab=VHI}
T {Sleep comparator, CX high while VIN is above VOUT; enabled only in sleep. The sinks take 10 to 70 nA each over the corners} 560 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 950 0 0 {name=MCO l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 1 {name=l_MCO_t lab=CA}
C {lab_pin.sym} 880 950 0 0 {name=l_MCO_g lab=CG}
C {lab_pin.sym} 920 980 0 1 {name=l_MCO_s lab=CG}
C {lab_pin.sym} 920 950 0 1 {name=l_MCO_b lab=VHI}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 950 0 0 {name=MCI l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l_MCI_t lab=CB}
C {lab_pin.sym} 1180 950 0 0 {name=l_MCI_g lab=CG}
C {lab_pin.sym} 1220 980 0 1 {name=l_MCI_s lab=CX}
C {lab_pin.sym} 1220 950 0 1 {name=l_MCI_b lab=VHI}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 950 0 0 {name=MCEI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 920 0 1 {name=l_MCEI_t lab=VIN}
C {lab_pin.sym} 1480 950 0 0 {name=l_MCEI_g lab=SLEEPB}
C {lab_pin.sym} 1520 980 0 1 {name=l_MCEI_s lab=CB}
C {lab_pin.sym} 1520 950 0 1 {name=l_MCEI_b lab=VHI}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MCSO l=80u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_MCSO_t lab=CG}
C {lab_pin.sym} -20 1200 0 0 {name=l_MCSO_g lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l_MCSO_s lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l_MCSO_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MCSI l=80u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l_MCSI_t lab=CX}
C {lab_pin.sym} 280 1200 0 0 {name=l_MCSI_g lab=VDD}
C {lab_pin.sym} 320 1230 0 1 {name=l_MCSI_s lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l_MCSI_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MXP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l_MXP_t lab=VHI}
C {lab_pin.sym} 580 1200 0 0 {name=l_MXP_g lab=CX}
C {lab_pin.sym} 620 1230 0 1 {name=l_MXP_s lab=CXB}
C {lab_pin.sym} 620 1200 0 1 {name=l_MXP_b lab=VHI}
T {MKIN or MKOUT holds the rail on the higher of VIN and VOUT in sleep, inside the passive selector dead zone} 560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MXN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l_MXN_t lab=CXB}
C {lab_pin.sym} 880 1200 0 0 {name=l_MXN_g lab=CX}
C {lab_pin.sym} 920 1230 0 1 {name=l_MXN_s lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l_MXN_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MAP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l_MAP1_t lab=VHI}
C {lab_pin.sym} 1180 1200 0 0 {name=l_MAP1_g lab=CXD}
C {lab_pin.sym} 1220 1230 0 1 {name=l_MAP1_s lab=GKIN}
C {lab_pin.sym} 1220 1200 0 1 {name=l_MAP1_b lab=VHI}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MAP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l_MAP2_t lab=VHI}
C {lab_pin.sym} 1480 1200 0 0 {name=l_MAP2_g lab=SLEEP}
C {lab_pin.sym} 1520 1230 0 1 {name=l_MAP2_s lab=GKIN}
C {lab_pin.sym} 1520 1200 0 1 {name=l_MAP2_b lab=VHI}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1450 0 0 {name=MAN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l_MAN1_t lab=GKIN}
C {lab_pin.sym} -20 1450 0 0 {name=l_MAN1_g lab=CXD}
C {lab_pin.sym} 20 1480 0 1 {name=l_MAN1_s lab=NKA}
C {lab_pin.sym} 20 1450 0 1 {name=l_MAN1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1450 0 0 {name=MAN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l_MAN2_t lab=NKA}
C {lab_pin.sym} 280 1450 0 0 {name=l_MAN2_g lab=SLEEP}
C {lab_pin.sym} 320 1480 0 1 {name=l_MAN2_s lab=VSS}
C {lab_pin.sym} 320 1450 0 1 {name=l_MAN2_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1450 0 0 {name=MBP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l_MBP1_t lab=VHI}
C {lab_pin.sym} 580 1450 0 0 {name=l_MBP1_g lab=CXB}
C {lab_pin.sym} 620 1480 0 1 {name=l_MBP1_s lab=GKOUT}
C {lab_pin.sym} 620 1450 0 1 {name=l_MBP1_b lab=VHI}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1450 0 0 {name=MBP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1420 0 1 {name=l_MBP2_t lab=VHI}
C {lab_pin.sym} 880 1450 0 0 {name=l_MBP2_g lab=SLEEP}
C {lab_pin.sym} 920 1480 0 1 {name=l_MBP2_s lab=GKOUT}
C {lab_pin.sym} 920 1450 0 1 {name=l_MBP2_b lab=VHI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1450 0 0 {name=MBN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 1 {name=l_MBN1_t lab=GKOUT}
C {lab_pin.sym} 1180 1450 0 0 {name=l_MBN1_g lab=CXB}
C {lab_pin.sym} 1220 1480 0 1 {name=l_MBN1_s lab=NKB}
C {lab_pin.sym} 1220 1450 0 1 {name=l_MBN1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1450 0 0 {name=MBN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1420 0 1 {name=l_MBN2_t lab=NKB}
C {lab_pin.sym} 1480 1450 0 0 {name=l_MBN2_g lab=SLEEP}
C {lab_pin.sym} 1520 1480 0 1 {name=l_MBN2_s lab=VSS}
C {lab_pin.sym} 1520 1450 0 1 {name=l_MBN2_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MKIN l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l_MKIN_t lab=VIN}
C {lab_pin.sym} -20 1700 0 0 {name=l_MKIN_g lab=GKIN}
C {lab_pin.sym} 20 1730 0 1 {name=l_MKIN_s lab=VHI}
C {lab_pin.sym} 20 1700 0 1 {name=l_MKIN_b lab=VHI}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1700 0 0 {name=MKOUT l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l_MKOUT_t lab=VOUT}
C {lab_pin.sym} 280 1700 0 0 {name=l_MKOUT_g lab=GKOUT}
C {lab_pin.sym} 320 1730 0 1 {name=l_MKOUT_s lab=VHI}
C {lab_pin.sym} 320 1700 0 1 {name=l_MKOUT_b lab=VHI}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1700 0 0 {name=MYP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l_MYP_t lab=VHI}
C {lab_pin.sym} 580 1700 0 0 {name=l_MYP_g lab=CXB}
C {lab_pin.sym} 620 1730 0 1 {name=l_MYP_s lab=CXD}
C {lab_pin.sym} 620 1700 0 1 {name=l_MYP_b lab=VHI}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1700 0 0 {name=MYN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l_MYN_t lab=CXD}
C {lab_pin.sym} 880 1700 0 0 {name=l_MYN_g lab=CXB}
C {lab_pin.sym} 920 1730 0 1 {name=l_MYN_s lab=VSS}
C {lab_pin.sym} 920 1700 0 1 {name=l_MYN_b lab=VSS}
T {MXP, MXN sit beside the comparator, so CX carries little wire and falls fast on its sink} 560 1610 0 0 0.2 0.2 {}
