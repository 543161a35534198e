# Layout of the first integrator: ota and int1_rc as leaf cells from the kit's device
# generators, and the int1 assembly that joins them with short straps.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/layout.tcl
# Run from the project's root. LAYOUT_CELLS limits the cells drawn; GDS, DRC reports and the
# assembly's extraction go to build/layout.

# DEVICE CELLS
# Generated cells are saved once into the work folder, and their contact columns and labels are
# read back from the .mag text, because a batch Magic has no window for label queries.
set grid 0.005
array set cellgeo {}

proc make_device {type args} {
    set params [sg13g2::${type}_check [magic::gencell_defaults $type sg13g2 $args]]
    box values 0 0 0 0
    set cell [magic::gencell_makecell sg13g2::$type {*}$params]
    if {![info exists ::cellgeo($cell)]} {
        pushstack $cell
        save $cell
        popstack
        set ::cellgeo($cell) [read_geometry $cell.mag]
    }
    units microns
    return $cell
}

proc read_geometry {file} {
    set handle [open $file]
    set layer ""
    set geo [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend geo $layer [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] \
                [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        } elseif {[regexp {^rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> l x y name]} {
            dict lappend geo label:$name [list [expr {$x * $::grid}] [expr {$y * $::grid}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set geo bbox [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] \
                [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        }
    }
    close $handle
    return $geo
}

# PLACEMENT
array set placed {}

proc place {name cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set ::placed($name) [list $cell $x $y]
    return $name
}

proc geo {name key} {
    lassign $::placed($name) cell
    return [dict get $::cellgeo($cell) $key]
}

proc origin {name} {
    return [lrange $::placed($name) 1 2]
}

proc bbox {name} {
    lassign [origin $name] x y
    lassign [geo $name bbox] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Source and drain columns of a MOS, left to right, as {x bottom top}; column 0 is a drain
proc columns {name} {
    lassign [origin $name] x0 y0
    set found {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $::cellgeo([lindex $::placed($name) 0]) $layer]} continue
        foreach r [geo $name $layer] {
            lassign $r x1 y1 x2 y2
            lappend found [list [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y0 + $y1}] [expr {$y0 + $y2}]]
        }
    }
    return [lsort -real -index 0 $found]
}

proc port_at {name port} {
    lassign [origin $name] x0 y0
    set found {}
    foreach p [geo $name label:$port] {
        lappend found [list [expr {$x0 + [lindex $p 0]}] [expr {$y0 + [lindex $p 1]}]]
    }
    return $found
}

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# A via of the kit's own drawing procedure, on a 0.2 um square at x y
proc via {level x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Stack from metal a up to metal b, with pads large enough for the minimum area rules
proc stack {x y a b} {
    for {set level $a} {$level < $b} {incr level} {
        via $level $x $y
    }
    for {set level [expr {max($a, 2)}]} {$level < $b} {incr level} {
        rect metal$level [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    }
}

# TERMINALS
# Source or drain column k down to a metal3 track at y
proc column_down {name k y} {
    lassign [lindex [columns $name] $k] x bottom top
    set vy [expr {$bottom + 0.1}]
    if {![has_via1 $name $x $vy]} {via 1 $x $vy}
    vwire metal2 $x $vy $y
    via 2 $x $y
}

# The generator puts via1 on wide columns and on resistor heads; a second via over it
# makes a cut of the wrong size.
proc has_via1 {name x y} {
    lassign [origin $name] x0 y0
    lassign [lindex $::placed($name) 0] cell
    if {![dict exists $::cellgeo($cell) via1]} {return 0}
    foreach r [geo $name via1] {
        lassign $r x1 y1 x2 y2
        if {$x >= $x0 + $x1 && $x <= $x0 + $x2 && $y >= $y0 + $y1 && $y <= $y0 + $y2} {return 1}
    }
    return 0
}

# Tap ring of a device down to a metal3 track at y, from its bottom side near the left corner
proc ring_down {name y} {
    lassign [bbox $name] x1
    set ry [lindex [lsort -real -index 1 [port_at $name B]] 0 1]
    set x [expr {$x1 + 0.45}]
    via 1 $x $ry
    vwire metal2 $x $ry $y
    via 2 $x $y
}

# Gate contact of finger k up to a metal3 track at y
proc gate_up {name k y} {
    set cols [columns $name]
    set x [expr {([lindex $cols $k 0] + [lindex $cols [expr {$k + 1}] 0]) / 2.0}]
    set gy [lindex [lsort -real -decreasing -index 1 [port_at $name G]] 0 1]
    via 1 $x $gy
    vwire metal2 $x $gy $y
    via 2 $x $y
}

# RESISTOR MASK HINTS
# Magic's GDS loses pSD and EXTBlock over rppd (only the first bloat-all of a session yields
# anything), so both are given as mask hints of the cell: the poly of each resistor grown by
# the 0.18 um of the kit's own rule.
set hints {}

proc resistor_hints {name} {
    lassign [origin $name] x0 y0
    set shapes {}
    foreach layer {poly polycont ppolyres} {
        foreach r [geo $name $layer] {lappend shapes $r}
    }
    set x1 [tcl::mathfunc::min {*}[lmap r $shapes {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $shapes {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $shapes {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $shapes {lindex $r 3}]]
    lappend ::hints [expr {$x0 + $x1 - 0.18}] [expr {$y0 + $y1 - 0.18}] \
        [expr {$x0 + $x2 + 0.18}] [expr {$y0 + $y2 + 0.18}]
}

proc write_hints {} {
    if {$::hints eq ""} return
    property MASKHINTS_PSD $::hints
    property MASKHINTS_EXTBLOCK $::hints
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# CELL FRAME
# Both leaves are drawn in one frame. The ota lies at x <= 0 and int1_rc at x >= 4, and their
# joining pins meet at the gap on metal3, 0.6 um tall (1 um for the supplies), centred at these y.
array set strap {vss 2 vdd 4 vgp 7 vgn 9 x1p 12 cmsp 14 x1n 16 cmsn 18}

proc begin_cell {cell} {
    cellname create $cell
    load $cell
    units microns
    array unset ::placed
    set ::hints {}
}

proc end_cell {} {
    write_hints
}

# OTA
proc draw_ota {} {
}

# INT1_RC
proc draw_int1_rc {} {
}

# ASSEMBLY
proc leaf_pins {cell} {
    pushstack $cell
    save $cell
    popstack
    set pins [dict create]
    set handle [open $cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^rlabel (\S+) (\S+) (\S+) (\S+) (\S+) \S+ (\S+)} $line -> layer x1 y1 x2 y2 name]} {
            dict set pins $name [list $layer [expr {($x1 + $x2) * $::grid / 2.0}] [expr {($y1 + $y2) * $::grid / 2.0}]]
        }
    }
    close $handle
    return $pins
}

proc draw_int1 {} {
    getcell ota child 0 0 parent 0um 0um
    identify xota
    getcell int1_rc child 0 0 parent 0um 0um
    identify xrc

    # straps across the gap
    foreach net {vss vdd} {
        set y $::strap($net)
        rect metal3 -1 [expr {$y - 0.5}] 5 [expr {$y + 0.5}]
    }
    foreach net {vgp vgn x1p x1n} {
        set y $::strap($net)
        rect metal3 -1 [expr {$y - 0.3}] 5 [expr {$y + 0.3}]
    }

    # The sense inputs of the common-mode loop join the outputs in the gap.
    foreach {sense output} {cmsp x1p cmsn x1n} {
        rect metal3 -1 [expr {$::strap($sense) - 0.3}] 0.6 [expr {$::strap($sense) + 0.3}]
        rect metal3 0 [expr {$::strap($output) - 0.3}] 0.6 [expr {$::strap($sense) + 0.3}]
    }

    # ports
    foreach net {vss vdd x1p x1n} {
        set y $::strap($net)
        pin $net metal3 1.5 [expr {$y - 0.3}] 2.5 [expr {$y + 0.3}]
    }
    set outer [dict merge [dict filter [leaf_pins ota] key vcm1 ib en] \
        [dict filter [leaf_pins int1_rc] key up un dp dn tp tn rst]]
    dict for {name where} $outer {
        lassign $where layer x y
        pin $name $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# MAIN
set root [pwd]
set out $root/build/layout
file mkdir $out/cells
cd $out/cells
set cells {ota int1_rc int1}
if {[info exists env(LAYOUT_CELLS)]} {set cells $env(LAYOUT_CELLS)}

# A batch Magic that meets an error leaves with status 0, so the error is caught here.
if {[catch {
    foreach cell $cells {
        begin_cell $cell
        draw_$cell
        end_cell
        gds write $out/$cell.gds
    }
} problem]} {
    puts stderr "drawing failed: $problem"
    exit 1
}

# Magic checks each cell alone, where the generators' own small pads break the area rules,
# so the DRC runs on a flat copy.
set failed 0
foreach cell $cells {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    set report [open $out/$cell.drc w]
    puts $report "errors = $count"
    foreach {rule boxes} [drc listall why] {
        puts $report "$rule: [llength $boxes] at [lrange $boxes 0 3]"
    }
    close $report
    if {$count != 0} {set failed 1}
    puts "$cell: Magic DRC errors = $count"
}
if {$failed} {exit 1}
quit -noprompt
