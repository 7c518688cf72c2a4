* rolling_ratio top cell

.subckt rolling_ratio VIN VOUT VDD VSS EN CLK VREF

* reference, divider and comparators
xsense VIN VREF EN VDD VSS CMP1 CMP2 CMP3 VREFB sense_bank

* clock phases and ratio logic
xlogic CLK EN CMP1 CMP2 CMP3 VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11
+ VHISEL R0 R1 logic_bank

* shifters and drivers of the ten plain switches and the VHI rail
xdrive SW1 SW2 SW3 SW4 SW6 SW7 SW8 SW9 SW10 SW11 VHISEL VDD VHI VSS
+ G1 G2 G3 G4 G6 G7 G8 G9 G10 G11 GVIN GVOUT drive_bank

* S5 path: the same shifter and drivers, then the coupled gate shifter
xshift5 SW5 VDD VHI VSS P5 P5B level_shifter
xdrivex P5 VHI VSS X5 gate_driver
xdrivexb P5B VHI VSS X5B gate_driver
xgate5 X5 X5B B1 VHI VSS G5 float_gate_shifter

* gate-drive rail
xvhi VIN VOUT VHI GVIN GVOUT VSS vhi_switch

* switches and flying capacitors
xpower VIN VOUT VHI VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 T1 B1 T2 B2 power_stage

.ends rolling_ratio
