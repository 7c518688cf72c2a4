* Ratio logic bank

.subckt logic_bank CLK EN CMP1 CMP2 CMP3 CMPO VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8
+ SW9 SW10 SW11 VHIIN VHIOUT PRE SEL1 SEL23 SEL12 SEL107 DER R0 R1

* Phase clock, enabled by the logic only while it switches
Xclock CLK PHEN VDD VSS PHA PHB nonoverlap_clock

* Logic pin loads on the phases
XCpha PHA VSS cparasitic C=30f
XCphb PHB VSS cparasitic C=30f

* Bridge into the logic
* Each bridge and the model get delays near those of the gates they stand
* for, in place of the XSPICE default of 1 ns. Levels follow the deck's vdd
* parameter, which every deck defines.
Ain [%vd(CLK VSS) %vd(EN VSS) %vd(PHA VSS) %vd(PHB VSS) %vd(CMP3 VSS)
+ %vd(CMP2 VSS) %vd(CMP1 VSS) %vd(CMPO VSS)]
+ [clk_d en_d pha_d phb_d cmp3_d cmp2_d cmp1_d cmpo_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Ratio state machine in Icarus
* Ports map in declaration order, inputs then outputs, each vector MSB first.
* A deck must start with EN low, because only EN low clears the registers.
* With EN high from the start the bank never switches.
Afsm [clk_d en_d pha_d phb_d cmp3_d cmp2_d cmp1_d cmpo_d]
+ [sw11_d sw10_d sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d
+ vhiin_d vhiout_d pre_d sel1_d sel23_d sel12_d sel107_d der_d phen_d r1_d r0_d] ratio_fsm
.model ratio_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ratio_fsm.vvp"]
+ delay=200p

* Bridge out of the logic
* An unknown output sits at mid-rail, where it shows as a fault.
Aout [sw1_d sw2_d sw3_d sw4_d sw5_d sw6_d sw7_d sw8_d sw9_d sw10_d sw11_d
+ vhiin_d vhiout_d pre_d sel1_d sel23_d sel12_d sel107_d der_d phen_d r0_d r1_d]
+ [%vd(sw1_in VSS) %vd(sw2_in VSS) %vd(sw3_in VSS) %vd(sw4_in VSS)
+ %vd(sw5_in VSS) %vd(sw6_in VSS) %vd(sw7_in VSS) %vd(sw8_in VSS)
+ %vd(sw9_in VSS) %vd(sw10_in VSS) %vd(sw11_in VSS) %vd(vhiin_in VSS)
+ %vd(vhiout_in VSS) %vd(pre_in VSS) %vd(sel1_in VSS) %vd(sel23_in VSS)
+ %vd(sel12_in VSS) %vd(sel107_in VSS) %vd(der_in VSS) %vd(phen_in VSS) %vd(r0_in VSS)
+ %vd(r1_in VSS)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* Output buffers
Xbuf1 SW1 sw1_in VDD VSS sg13g2_buf_1
Xbuf2 SW2 sw2_in VDD VSS sg13g2_buf_1
Xbuf3 SW3 sw3_in VDD VSS sg13g2_buf_1
Xbuf4 SW4 sw4_in VDD VSS sg13g2_buf_1
Xbuf5 SW5 sw5_in VDD VSS sg13g2_buf_1
Xbuf6 SW6 sw6_in VDD VSS sg13g2_buf_1
Xbuf7 SW7 sw7_in VDD VSS sg13g2_buf_1
Xbuf8 SW8 sw8_in VDD VSS sg13g2_buf_1
Xbuf9 SW9 sw9_in VDD VSS sg13g2_buf_1
Xbuf10 SW10 sw10_in VDD VSS sg13g2_buf_1
Xbuf11 SW11 sw11_in VDD VSS sg13g2_buf_1
Xbufvhiin VHIIN vhiin_in VDD VSS sg13g2_buf_1
Xbufvhiout VHIOUT vhiout_in VDD VSS sg13g2_buf_1
Xbufpre PRE pre_in VDD VSS sg13g2_buf_1
Xbufsel1 SEL1 sel1_in VDD VSS sg13g2_buf_1
Xbufsel23 SEL23 sel23_in VDD VSS sg13g2_buf_1
Xbufsel12 SEL12 sel12_in VDD VSS sg13g2_buf_1
Xbufsel107 SEL107 sel107_in VDD VSS sg13g2_buf_1
Xbufder DER der_in VDD VSS sg13g2_buf_1
Xbufphen PHEN phen_in VDD VSS sg13g2_buf_1
Xbufr0 R0 r0_in VDD VSS sg13g2_buf_1
Xbufr1 R1 r1_in VDD VSS sg13g2_buf_1

.ends logic_bank
