* sense_bank

* Reference buffer, input divider, the 1.6, 2.4 and 3.0 V comparators and the output monitor
.subckt sense_bank VIN VOUT VREF EN VDD VSS SEL1 SEL23 SEL12 SEL107 DER CMP1 CMP2 CMP3 CMPO VREFB IBPRE
XBUF VREF EN VDD VSS VREFB IBIAS1 IBIAS2 IBIAS3 IBIAS4 IBPRE VREFB ref_buffer
XDIV VIN EN VSS TAP1R TAP1F TAP2R TAP2F TAP3R TAP3F input_divider
XCMP1 TAP1R TAP1F VREFB EN IBIAS1 VDD VSS CMP1 comparator
XCMP2 TAP2R TAP2F VREFB EN IBIAS2 VDD VSS CMP2 comparator
XCMP3 TAP3R TAP3F VREFB EN IBIAS3 VDD VSS CMP3 comparator
XVM VIN VOUT EN SEL1 SEL23 SEL12 SEL107 DER IBIAS4 VDD VSS CMPO vout_monitor
.ends sense_bank
