# netgen LVS of the int1 assembly: the straps between ota and int1_rc and the outer ports.
# netgen -batch source flow/lvs.tcl, from the project's root, after flow/extract.tcl
# Both leaves pass the sign-off's own LVS, so here they are black boxes on both sides and only
# the wiring of the assembly is compared.

set out build/layout/lvs
file mkdir $out

# The body of each leaf is left out, and so are the wrapper's plain C elements, which are
# estimates of the straps and would count as devices.
proc black_boxes {files netlist} {
    set result [open $netlist w]
    set inside 0
    foreach file $files {
        set handle [open $file]
        foreach line [split [read $handle] "\n"] {
            if {[regexp -nocase {^\.subckt (ota|int1_rc) } $line]} {
                puts $result $line
                set inside 1
            } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
                puts $result $line
                set inside 0
            } elseif {!$inside && ![regexp -nocase {^c} $line]} {
                puts $result $line
            }
        }
        close $handle
    }
    close $result
}

black_boxes {circuits/ota.spice circuits/int1_rc.spice circuits/int1.spice} $out/int1.schematic.spice
black_boxes {build/layout/extract/int1.layout.spice} $out/int1.layout.spice

lvs "$out/int1.layout.spice int1" "$out/int1.schematic.spice int1" \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl $out/int1.lvs -blackbox
quit
