# netgen LVS of the int1 assembly against the schematic without its wire-load capacitors.
# netgen -batch source flow/lvs.tcl, from the project's root, after flow/extract.tcl

set out build/layout/lvs
file mkdir $out

# SCHEMATIC
# The wrapper's plain C elements are estimates of the straps and would count as devices.
set schematic [open $out/int1.schematic.spice w]
foreach file {circuits/ota.spice circuits/int1_rc.spice circuits/int1.spice} {
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^c} $line]} continue
        puts $schematic $line
    }
    close $handle
}
close $schematic

# COMPARE
lvs "build/layout/extract/int1.layout.spice int1" "$out/int1.schematic.spice int1" \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl $out/int1.lvs
quit
