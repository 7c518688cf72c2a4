v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {float_gate_shifter: coupled gate drive of S5, referred to B1} 0 -400 0 0 0.4 0.4 {}
T {X and XB swing 0 to VHI from a shifter and driver like every other switch, so S5 keeps their delay.} 0 -360 0 0 0.25 0.25 {}
T {The edge on X lifts G5 about half of VHI above B1, and B1 then falls under a closed S5, which adds to the drive.} 0 -330 0 0 0.25 0.25 {}
T {GB comes out as a pin only so that benches can read the stress on M1.} 0 -300 0 0 0.25 0.25 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=X}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=XB}
C {iopin.sym} 0 -200 0 0 {name=p3 lab=B1}
C {iopin.sym} 0 -180 0 0 {name=p4 lab=VHI}
C {iopin.sym} 0 -160 0 0 {name=p5 lab=VSS}
C {opin.sym} 0 -140 0 0 {name=p6 lab=G5}
C {opin.sym} 0 -120 0 0 {name=p7 lab=GB}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_CC1_p lab=G5}
C {lab_pin.sym} 0 30 0 0 {name=l_CC1_n lab=X}
T {1.0 pF, about the gate of S5, so half of VHI reaches G5} -80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CC2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l_CC2_p lab=GB}
C {lab_pin.sym} 300 30 0 0 {name=l_CC2_n lab=XB}
T {0.3 pF against the small gate of M1} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_t lab=G5}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_g lab=GB}
C {lab_pin.sym} 20 230 0 1 {name=l_M1_s lab=B1}
C {lab_pin.sym} 20 200 0 1 {name=l_M1_b lab=B1}
T {M1: pulls the 1 pF gate to B1 in a few ns} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l_M2_t lab=GB}
C {lab_pin.sym} 280 200 0 0 {name=l_M2_g lab=G5}
C {lab_pin.sym} 320 230 0 1 {name=l_M2_s lab=B1}
C {lab_pin.sym} 320 200 0 1 {name=l_M2_b lab=B1}
T {M2: holds GB on B1 while S5 is on} 260 250 0 0 0.2 0.2 {}
T {M1 and M2 sit in a 20 um x 20 um isolated p-well on B1; its junctions are modelled in the top cell} 0 300 0 0 0.2 0.2 {}
