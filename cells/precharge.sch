v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output precharge} 0 -420 0 0 0.5 0.5 {}
C {iopin.sym} -100 -340 0 0 {name=p1 lab=VIN}
C {iopin.sym} -100 -310 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -100 -280 0 0 {name=p3 lab=VHI}
C {iopin.sym} -100 -250 0 0 {name=p4 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=ON}
C {ipin.sym} -200 -190 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode, 1 uA from the buffer} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNS l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 -30 2 0 {name=l6 sig_type=std_logic lab=NS}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {20 times the reference} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MNE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=ON}
C {lab_pin.sym} 320 -230 2 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 -170 2 0 {name=l11 sig_type=std_logic lab=NS}
C {lab_pin.sym} 320 -200 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {enable above the mirror, so the mirror keeps equal sources} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 -230 2 0 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 -170 2 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 -200 2 0 {name=l16 sig_type=std_logic lab=VHI}
T {output diode, well on VHI as the output device} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPO l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l17 sig_type=std_logic lab=PD}
C {lab_pin.sym} 920 -230 2 0 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 -170 2 0 {name=l19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 920 -200 2 0 {name=l20 sig_type=std_logic lab=VHI}
T {25 times the diode, about 0.5 mA into the empty output} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l21 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1220 -230 2 0 {name=l22 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 1220 -170 2 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 -200 2 0 {name=l24 sig_type=std_logic lab=VHI}
T {off: PD on VHI, so MPO blocks both ways when VOUT is above VIN} 1140 -150 0 0 0.2 0.2 {}
