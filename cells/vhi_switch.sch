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
