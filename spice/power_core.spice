* power_core

.subckt power_core VIN VOUT VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11
+ VHIIN VHIOUT PRE IBPRE VHI G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 T1 B1 T2 B2

* PMOS switches, gate low while enabled
xls1 SW1 VDD VHI VSS P1 P1B level_shifter
xgd1 P1B VHI VSS G1 gate_driver
xls2 SW2 VDD VHI VSS P2 P2B level_shifter
xgd2 P2B VHI VSS G2 gate_driver
xls3 SW3 VDD VHI VSS P3 P3B level_shifter
xgd3 P3B VHI VSS G3 gate_driver
xls4 SW4 VDD VHI VSS P4 P4B level_shifter
xgd4 P4B VHI VSS G4 gate_driver
xls6 SW6 VDD VHI VSS P6 P6B level_shifter
xgd6 P6B VHI VSS G6 gate_driver
xls7 SW7 VDD VHI VSS P7 P7B level_shifter
xgd7 P7B VHI VSS G7 gate_driver
xls10 SW10 VDD VHI VSS P10 P10B level_shifter
xgd10 P10B VHI VSS G10 gate_driver
xls11 SW11 VDD VHI VSS P11 P11B level_shifter
xgd11 P11B VHI VSS G11 gate_driver

* NMOS switches, gate high while enabled
xls8 SW8 VDD VHI VSS P8 P8B level_shifter
xgd8 P8 VHI VSS G8 gate_driver
xls9 SW9 VDD VHI VSS P9 P9B level_shifter
xgd9 P9 VHI VSS G9 gate_driver

* S5: the same shifter and driver, then the coupled gate shifter
* X5 is the inverse of X5B, so its rising edge always follows the fall of
* X5B. The holding device of the shifter is then off before the edge that
* lifts G5 arrives, whatever the wiring does to the two paths.
xls5 SW5 VDD VHI VSS P5 P5B level_shifter
xgd5b P5B VHI VSS X5B gate_driver
xinv5 X5B VHI VSS X5 hv_inverter
xgate5 X5 X5B B1 VHI VSS G5 GB5 float_gate_shifter

* gate-drive rail, each switch closed while its select is high
xlsvin VHIIN VDD VHI VSS PVIN PVINB level_shifter
xgdvin PVINB VHI VSS GVIN gate_driver
xlsvout VHIOUT VDD VHI VSS PVOUT PVOUTB level_shifter
xgdvout PVOUTB VHI VSS GVOUT gate_driver
xvhi VIN VOUT VHI GVIN GVOUT VSS VDD T1 T2 vhi_switch

* output precharge from an empty start
xlspre PRE VDD VHI VSS PPRE PPREB level_shifter
xpre VIN VOUT VHI VSS PPRE IBPRE precharge

* switches and flying capacitors
xpower VIN VOUT VHI VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 T1 B1 T2 B2 power_stage

.ends power_core
