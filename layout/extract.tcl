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
# The fingers of a drawn device and the units of a capacitor array are merged
# into one instance each, and couplings under 0.1 fF are left out, so the
# netlist simulates at about the speed of the schematic. The junctions of the
# deep n-wells are modelled above the core, as in the schematic.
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
ext2spice cthresh 0.1
ext2spice merge aggressive
set flat [file join $ext_dir power_core_flat.spice]
ext2spice -o $flat
set pins {VIN VOUT VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 VHIIN VHIOUT PRE IBPRE VHI
    G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 T1 B1 T2 B2}
set source [open $flat]
set sink [open $netlist w]
puts $sink "* power_core, extracted by Magic"
set header 0
set units [dict create]
while {[gets $source line] >= 0} {
    if {[string match ".subckt power_core_flat*" $line]} { set header 1; continue }
    if {$header && [string match "+*" $line]} continue
    if {$header} { puts $sink ".subckt power_core [join $pins]"; set header 0 }

    # count MIM units of one size between the same plates
    # ext2spice merges parallel transistors but writes every MIM unit apart.
    if {[regexp {^(X\S*) (\S+) (\S+) cap_cmim (l=\S+ w=\S+)$} $line -> name top bottom size]} {
        set key [list $top $bottom $size]
        if {[dict exists $units $key]} {
            dict set units $key [list [lindex [dict get $units $key] 0] [expr {[lindex [dict get $units $key] 1] + 1}]]
        } else {
            dict set units $key [list $name 1]
        }
        continue
    }

    # write the merged arrays ahead of the end of the cell
    if {[string match ".ends*" $line]} {
        dict for {key value} $units {
            lassign $key top bottom size
            lassign $value name count
            puts $sink "$name $top $bottom cap_cmim $size m=$count"
        }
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
