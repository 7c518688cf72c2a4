* sense_bank

* Reference buffer, input divider and the 1.6, 2.4 and 3.0 V comparators
.subckt sense_bank VIN VREF EN VDD VSS CMP1 CMP2 CMP3 VREFB
XBUF VREF EN VDD VSS VREFB IBIAS1 IBIAS2 IBIAS3 VREFB ref_buffer
XDIV VIN EN VSS TAP1R TAP1F TAP2R TAP2F TAP3R TAP3F input_divider
XCMP1 TAP1R TAP1F VREFB EN IBIAS1 VDD VSS CMP1 comparator
XCMP2 TAP2R TAP2F VREFB EN IBIAS2 VDD VSS CMP2 comparator
XCMP3 TAP3R TAP3F VREFB EN IBIAS3 VDD VSS CMP3 comparator
.ends sense_bank
