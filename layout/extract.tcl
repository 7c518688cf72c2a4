# power_core netlist from its GDS

# Run after layout/power_core.tcl, which writes the GDS that is read back here,
# so that the netlist is extracted from the same data as the drawn checks.
if {[info exists env(POWER_CORE_GDS)]} { set gds_out $env(POWER_CORE_GDS) } else { set gds_out build/layout/power_core.gds }
drc off
gds read $gds_out
load power_core

# Flatten first, as the drawn checks do: extracted through the device cells,
# ext2spice gave the substrate capacitance to B1 instead of VSS
flatten power_core_flat
load power_core_flat

# Flat netlist with wiring capacitance for simulation
# Magic extracts no isolbox, so the two deep n-wells are added as the kit's
# isolbox at their drawn sizes, and the pins are put in the schematic's order.
set netlist [file normalize [file rootname $gds_out].spice]
set ext_dir [file normalize [file join [file dirname $gds_out] ext]]
file mkdir $ext_dir
set home [pwd]
cd $ext_dir
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
set flat [file join $ext_dir power_core_flat.spice]
ext2spice -o $flat
set pins {VIN VOUT VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 VHIIN VHIOUT PRE IBPRE VHI
    G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 T1 B1 T2 B2}
set source [open $flat]
set sink [open $netlist w]
puts $sink "* power_core, extracted by Magic with the isolated wells added"
set header 0
while {[gets $source line] >= 0} {
    if {[string match ".subckt power_core_flat*" $line]} { set header 1; continue }
    if {$header && [string match "+*" $line]} continue
    if {$header} { puts $sink ".subckt power_core [join $pins]"; set header 0 }
    if {[string match ".ends*" $line]} {
        puts $sink "Xiso_s5 B1 VHI VSS isolbox l=60u w=60u"
        puts $sink "Xiso_shifter B1 VHI VSS isolbox l=20u w=20u"
    }
    # the wiring capacitance is extracted, so the models leave out their own estimate
    if {[regexp {^X\S* .* sg13_(lv|hv)_(n|p)mos } $line]} { append line " pre_layout=0" }
    puts $sink $line
}
close $source
close $sink
cd $home
puts "power_core: wrote $netlist"
quit -noprompt
