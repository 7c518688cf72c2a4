* rolling_ratio top cell

.subckt rolling_ratio VIN VOUT VDD VSS EN CLK VREF

* reference, divider, comparators and output monitor
xsense VIN VOUT VREF EN VDD VSS SEL1 SEL23 SEL12 SEL107 DER CMP1 CMP2 CMP3 CMPO VREFB IBPRE sense_bank

* clock phases and ratio logic
xlogic CLK EN CMP1 CMP2 CMP3 CMPO VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11
+ VHIIN VHIOUT PRE SEL1 SEL23 SEL12 SEL107 DER R0 R1 logic_bank

* drawn core: shifters, drivers, rail, precharge, switches and flying capacitors
xcore VIN VOUT VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 VHIIN VHIOUT PRE IBPRE
+ VHI G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 T1 B1 T2 B2 power_core

* junctions of the isolated p-wells under S5 and its gate shifter, drawn in the core
xiso5 B1 VHI VSS isolbox l=60u w=60u
xisogate B1 VHI VSS isolbox l=20u w=20u

.ends rolling_ratio
