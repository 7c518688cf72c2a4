v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Level shifter} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} -200 -340 0 0 {name=p1 lab=IN}
C {iopin.sym} -100 -310 0 0 {name=p2 lab=VDD}
C {iopin.sym} -100 -280 0 0 {name=p3 lab=VHI}
C {iopin.sym} -100 -250 0 0 {name=p4 lab=VSS}
C {opin.sym} -100 -220 0 0 {name=p5 lab=OUT}
C {opin.sym} -100 -190 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -170 2 0 {name=l2 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 -230 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {fast INB for the turn-off path} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 2 0 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {fast INB for the turn-off path} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 -170 2 0 {name=l10 sig_type=std_logic lab=INS}
C {lab_pin.sym} 320 -230 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -200 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {fast INS rise releases M8 at once} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 -30 2 0 {name=l14 sig_type=std_logic lab=INS}
C {lab_pin.sym} 320 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {long L slows the INS fall, turn-on waits about 0.5 ns} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l17 sig_type=std_logic lab=INS}
C {lab_pin.sym} 620 -170 2 0 {name=l18 sig_type=std_logic lab=IND}
C {lab_pin.sym} 620 -230 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -200 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {restores a sharp edge on IND} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=INS}
C {lab_pin.sym} 620 -30 2 0 {name=l22 sig_type=std_logic lab=IND}
C {lab_pin.sym} 620 30 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {restores a sharp edge on IND} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 -170 2 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 -230 2 0 {name=l27 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 920 -200 2 0 {name=l28 sig_type=std_logic lab=VHI}
T {weak, so M8 wins at VHI 3.3 V, VDD 1.08 V, ss} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M8 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l29 sig_type=std_logic lab=IND}
C {lab_pin.sym} 920 -30 2 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 30 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {4u against M7 at ss, -20 C} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -170 2 0 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 -230 2 0 {name=l35 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 1220 -200 2 0 {name=l36 sig_type=std_logic lab=VHI}
T {charges OUT in about 3 ns at VHI 1.15 V, ss} 1140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M10 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l37 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1220 -30 2 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 30 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {4u against M9 at ss, -20 C} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 -170 2 0 {name=l42 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1520 -230 2 0 {name=l43 sig_type=std_logic lab=VHI}
C {lab_pin.sym} 1520 -200 2 0 {name=l44 sig_type=std_logic lab=VHI}
T {strong pull-up: OUTB rises early, falls late} 1440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 -30 2 0 {name=l46 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1520 30 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {weak pull-down delays turn-on of PMOS switches} 1440 50 0 0 0.2 0.2 {}
T {Both outputs come from OUT, which rises only through the latch pull-up and falls} 0 300 0 0 0.3 0.3 {}
T {straight through M10. Every switch then turns off faster than it turns on.} 0 330 0 0 0.3 0.3 {}
