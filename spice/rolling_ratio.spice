* rolling_ratio top cell

.subckt rolling_ratio VIN VOUT VDD VSS EN CLK VREF

* reference, divider and comparators
xsense VIN VREF EN VDD VSS CMP1 CMP2 CMP3 VREFB sense_bank

* clock phases and ratio logic
xlogic CLK EN CMP1 CMP2 CMP3 VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11
+ VHIIN VHIOUT PRE R0 R1 logic_bank

* drawn core: shifters, drivers, rail, precharge, switches and flying capacitors
xcore VIN VOUT VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 VHIIN VHIOUT PRE IBPRE
+ VHI G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 T1 B1 T2 B2 power_core

.ends rolling_ratio
