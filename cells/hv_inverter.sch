v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Coupling edge inverter} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -340 0 0 {name=p1 lab=IN}
C {iopin.sym} -100 -310 0 0 {name=p2 lab=VHI}
C {iopin.sym} -100 -280 0 0 {name=p3 lab=VLO}
C {opin.sym} -100 -250 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -170 2 0 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -230 2 0 {name=l3 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=VHI}
T {as the driver's last stage: 1 pF coupling capacitor in under 5 ns at VHI 1.15 V} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 2 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=VLO}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=VLO}
T {as the driver's last stage} -60 50 0 0 0.2 0.2 {}
