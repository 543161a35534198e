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

# STRIPS, RINGS AND PLATES
# Placement by the lower-left or upper-left corner of the cell's bbox
proc place_corner {name cell x y} {
    lassign [dict get $::cellgeo($cell) bbox] x1 y1
    return [place $name $cell [expr {$x - $x1}] [expr {$y - $y1}]]
}

proc place_top {name cell x y} {
    lassign [dict get $::cellgeo($cell) bbox] x1 y1 x2 y2
    return [place $name $cell [expr {$x - $x1}] [expr {$y - $y2}]]
}

# Tap ring to a metal3 track from the ring's lower-left corner. On nf 1 devices the via of
# ring_down lands on column 0, so this one is used there.
proc ring_corner {name y} {
    lassign [bbox $name] x1 y1
    set x [expr {$x1 + 0.065}]
    via 1 $x $y1
    vwire metal2 $x $y1 $y
    via 2 $x $y
}

# Resistor head (R1 top, R2 bottom) to a metal3 track at y
proc head_to {name port y} {
    lassign [lindex [port_at $name $port] 0] x hy
    vwire metal2 $x $hy $y
    via 2 $x $y
    return $x
}

# Resistor head shorted to its own tap ring, for grounded dummies
proc head_to_ring {name port} {
    lassign [lindex [port_at $name $port] 0] x hy
    lassign [bbox $name] x1 y1 x2 y2
    set ry [expr {$hy > ($y1 + $y2) / 2.0 ? $y2 : $y1}]
    rect metal1 [expr {$x - 0.15}] [expr {min($hy, $ry)}] [expr {$x + 0.15}] [expr {max($hy, $ry)}]
    rect metal2 [expr {$x - 0.18}] [expr {$hy - 0.25}] [expr {$x + 0.18}] [expr {$hy + 0.25}]
}

# Metal4 between two metal3 tracks
proc riser {x y1 y2} {
    via 3 $x $y1
    vwire metal4 $x $y1 $y2 0.3
    via 3 $x $y2
}

# The unused bottom gate contact of a small MOS is below the metal1 minimum area on its own
proc gate_pad {name} {
    lassign [origin $name] x y
    set gy [expr {2 * $y - [lindex [port_at $name G] 0 1]}]
    rect metal1 [expr {$x - 0.3}] [expr {$gy - 0.08}] [expr {$x + 0.3}] [expr {$gy + 0.08}]
}

# Metal3 track up to TopMetal2. A MIM top plate is reached from TopMetal2 through TopVia2,
# because Magic flags every TopMetal1 tab that crosses the MIM edge (MIM.e).
proc top_stack {x y} {
    stack $x $y 3 5
    rect metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    big_via 5 $x $y 0.31
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    big_via 6 $x $y 0.95
    rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc big_via {level x y h} {
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Abutting rppd strips, tops aligned at y, given as {name cell top bottom} with the nets of the
# two heads ("-" for a grounded dummy). Heads go to the metal3 tracks of the channels above
# (near) and below (far), or else to the bus. Track ends are collected in spans.
proc resistor_row {strips x y near far bus spansName} {
    upvar $spansName spans
    foreach strip $strips {
        lassign $strip name cell top bottom
        place_top $name $cell $x $y
        resistor_hints $name
        set x [lindex [bbox $name] 2]
        if {$top eq "-"} {
            head_to_ring $name R1
            head_to_ring $name R2
            head_to $name R1 [dict get $bus vss]
            if {[dict exists $far vss]} {
                lappend spans(far,vss) [head_to $name R2 [dict get $far vss]]
            }
            continue
        }
        if {[dict exists $near $top]} {
            lappend spans(near,$top) [head_to $name R1 [dict get $near $top]]
        } else {
            lappend spans(bus,$top) [head_to $name R1 [dict get $bus $top]]
        }
        lappend spans(far,$bottom) [head_to $name R2 [dict get $far $bottom]]
    }
    return $x
}

proc draw_spans {channel tracks spansName} {
    upvar $spansName spans
    dict for {net y} $tracks {
        if {![info exists spans($channel,$net)]} continue
        set xs $spans($channel,$net)
        hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}


# SCALED DEVICE CELLS
# Magic leaves out "magscale 1 2" when every coordinate of a cell is even (cap_cmim at 14 um is
# one), so its .mag is in 0.01 um units; read_geometry assumes 0.005 um and halves such a cell.
proc read_scaled_geometry {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} {set scale 0.005}
    set geo [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend geo $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> l x y name]} {
            dict lappend geo label:$name [list [expr {$x * $scale}] [expr {$y * $scale}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set geo bbox [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $geo
}

proc make_cell {type args} {
    set cell [make_device $type {*}$args]
    set ::cellgeo($cell) [read_scaled_geometry $cell.mag]
    return $cell
}

# CHANNEL ROUTER
# Every terminal is a metal2 stub into a channel between two rows: sources, drains and the
# lower edge of a row go down into the upper half, gates and the upper edge of the next row go
# up into the lower half. Each net gets one metal3 track per channel half, and one metal4 riser
# joins its tracks, pins and capacitor taps.
proc ongrid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc router_reset {} {
    array unset ::channel
    array unset ::anchor
    array unset ::track_order
    set ::links {}
    set ::edge_pins {}
    set ::gap_pins {}
    set ::reach {}
    set ::stretches {}
    set ::reserved {}
}

proc channel {name top bottom} {
    set ::channel($name) [list [ongrid $top] [ongrid $bottom]]
}

proc link {chan half net x y0 via} {
    lappend ::links [list $chan $half $net [ongrid $x] [ongrid $y0] $via]
}

# MOS terminals: one net per contact column, left to right, and the gate net
proc hook {name nets gate down up} {
    set cols [columns $name]
    foreach col $cols net $nets {
        if {$net eq ""} continue
        lassign $col x bottom
        set y0 [expr {$bottom + 0.1}]
        link $down upper $net $x $y0 [expr {![has_via1 $name $x $y0]}]
    }
    if {$gate ne ""} {
        set x [expr {([lindex $cols 0 0] + [lindex $cols 1 0]) / 2.0}]
        set y [lindex [lsort -real -decreasing -index 1 [port_at $name G]] 0 1]
        link $up lower $gate $x $y 1
    }
}

# A dummy: every column and the lower gate contact go down to one net
proc hook_down {name net chan} {
    set cols [columns $name]
    hook $name [lrepeat [llength $cols] $net] "" $chan ""
    lassign [origin $name] x0 y0
    set low [lindex [lsort -real -index 1 [geo $name polycont]] 0]
    set x [expr {([lindex $cols 0 0] + [lindex $cols 1 0]) / 2.0}]
    link $chan upper $net $x [expr {$y0 + ([lindex $low 1] + [lindex $low 3]) / 2.0}] 1
}

# Resistor head: R1 (top) goes up, R2 (bottom) goes down
proc head {name port net chan} {
    lassign [lindex [port_at $name $port] 0] x y
    link $chan [expr {$port eq "R1" ? "lower" : "upper"}] $net $x $y 0
}

# Tap ring tie on the left rail, which abutting cells share
proc tie {name dir net chan} {
    lassign [bbox $name] x1 y1 x2 y2
    if {$dir eq "down"} {
        link $chan upper $net $x1 [expr {$y1 + 0.45}] 1
    } else {
        link $chan lower $net $x1 [expr {$y2 - 0.45}] 1
    }
}

proc gap_pin {net y height} {
    lappend ::gap_pins [list $net $y $height]
}

proc edge_pin {net chan half} {
    lappend ::edge_pins [list $net $chan $half]
}

# Nets listed here take the first tracks of a channel half, nearest its row, in this order;
# a "-" leaves a track free
proc track_order {chan half nets} {
    set ::track_order($chan,$half) $nets
}

# Track of a net drawn on to x, for example to match its partner's length
proc extend_track {net chan half x} {
    lappend ::stretches [list $net $chan $half [ongrid $x]]
}

# No riser of another net within 0.6 um of x
proc reserve {x} {
    lappend ::reserved [ongrid $x]
}

# Riser of a net held at x, reaching y (capacitor taps)
proc anchor {net x {y ""}} {
    set ::anchor($net) [ongrid $x]
    if {$y ne ""} {lappend ::reach [list $net [ongrid $y]]}
}

# Abut cells left to right from x on a row centred at y; each item is {name cell}. Cells of
# another height start a new group 1 um away, because their tap contacts would not line up.
# The first cell of every group is kept in ::heads for its ring tie.
proc abut {x y items} {
    set ::heads {}
    set last ""
    foreach {name cell} $items {
        lassign [dict get $::cellgeo($cell) bbox] x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        if {$last ne "" && abs($height - $last) > 0.001} {set x [expr {$x + 1.0}]}
        if {$last eq "" || abs($height - $last) > 0.001} {lappend ::heads $name}
        set last $height
        place $name $cell [ongrid [expr {$x - $x1}]] $y
        set x [expr {$x - $x1 + $x2}]
    }
    return [ongrid $x]
}

proc route_channels {} {
    set left 1e9
    foreach name [array names ::placed] {
        set left [expr {min($left, [lindex [bbox $name] 0])}]
    }
    set left [ongrid $left]

    # Tracks
    array set track {}
    array set span {}
    foreach l $::links {
        lassign $l chan half net x
        lappend span($chan,$half,$net) $x
    }
    foreach p $::edge_pins {
        lassign $p net chan half
        lappend span($chan,$half,$net) [expr {$left + 0.3}]
    }
    foreach p $::stretches {
        lassign $p net chan half x
        lappend span($chan,$half,$net) $x
    }
    foreach chan [array names ::channel] {
        lassign $::channel($chan) top bottom
        set lowest $top
        set highest $bottom
        foreach half {upper lower} {
            set nets {}
            foreach key [lsort [array names span $chan,$half,*]] {
                lappend nets [lindex [split $key ,] 2]
            }
            if {[info exists ::track_order($chan,$half)]} {
                set first [lmap net $::track_order($chan,$half) {
                    expr {$net in $nets || $net eq "-" ? $net : [continue]}
                }]
                set nets [concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
            }
            set k 1
            foreach net $nets {
                if {$net eq "-"} {
                    incr k
                    continue
                }
                if {$half eq "upper"} {
                    set y [ongrid [expr {$top - 0.6 * $k}]]
                    set lowest $y
                } else {
                    set y [ongrid [expr {$bottom + 0.6 * $k}]]
                    set highest $y
                }
                set track($chan,$half,$net) $y
                incr k
            }
        }
        if {$lowest - $highest < 0.599} {
            error "channel $chan is too narrow: upper half reaches $lowest, lower half $highest"
        }
    }

    # Stubs of one half must not touch another net's stub
    foreach key [array names ::channel] {
        foreach half {upper lower} {
            set here {}
            foreach l $::links {
                lassign $l chan h net x
                if {$chan eq $key && $h eq $half} {lappend here [list $x $net]}
            }
            set here [lsort -real -index 0 $here]
            foreach a [lrange $here 0 end-1] b [lrange $here 1 end] {
                if {[lindex $a 1] ne [lindex $b 1] && [lindex $b 0] - [lindex $a 0] < 0.45} {
                    error "stubs of [lindex $a 1] and [lindex $b 1] meet at x [lindex $a 0] in $key $half"
                }
            }
        }
    }

    # Risers
    array set points {}
    foreach key [array names track] {
        lassign [split $key ,] chan half net
        lappend points($net) $track($key)
    }
    foreach r $::reach {
        lassign $r net y
        lappend points($net) $y
    }
    foreach p $::gap_pins {
        lassign $p net y
        lappend points($net) $y
    }
    array set riser [array get ::anchor]
    set taken {}
    foreach net [array names riser] {
        foreach other $taken {
            if {abs($other - $riser($net)) < 0.59} {error "riser of $net at $riser($net) meets another"}
        }
        lappend taken $riser($net)
    }
    lappend taken {*}$::reserved
    foreach net [lsort [array names points]] {
        if {[info exists riser($net)] || [llength $points($net)] < 2} continue
        set xs {}
        foreach key [array names span *,$net] {
            if {[lindex [split $key ,] 2] eq $net} {lappend xs {*}$span($key)}
        }
        set xs [lsort -real $xs]
        set target [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.6)}]
        for {set step 0} {1} {incr step} {
            foreach k [list [expr {$target + $step}] [expr {$target - $step}]] {
                set x [ongrid [expr {$k * 0.6}]]
                set free [expr {$x < -0.3}]
                foreach other $taken {
                    if {abs($other - $x) < 0.59} {set free 0; break}
                }
                if {$free} break
            }
            if {$free} break
        }
        set riser($net) $x
        lappend taken $x
    }

    # Paint
    foreach key [array names track] {
        lassign [split $key ,] chan half net
        set xs $span($key)
        if {[info exists riser($net)]} {lappend xs $riser($net)}
        set xs [lsort -real $xs]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$x2 - $x1 < 0.3} {
            set x1 [ongrid [expr {($x1 + $x2) / 2.0 - 0.15}]]
            set x2 [ongrid [expr {$x1 + 0.3}]]
        }
        hwire metal3 $track($key) $x1 $x2
    }
    foreach l $::links {
        lassign $l chan half net x y0 via
        set y $track($chan,$half,$net)
        if {$via} {via 1 $x $y0}
        vwire metal2 $x $y0 $y
        via 2 $x $y
    }
    foreach net [array names riser] {
        if {![info exists points($net)]} continue
        set ys [lsort -real $points($net)]
        vwire metal4 $riser($net) [lindex $ys 0] [lindex $ys end]
        foreach key [array names track *,$net] {
            if {[lindex [split $key ,] 2] eq $net} {via 3 $riser($net) $track($key)}
        }
    }
    foreach p $::gap_pins {
        lassign $p net y height
        set half [expr {$height / 2.0}]
        via 3 $riser($net) $y
        hwire metal3 $y $riser($net) -2 $height
        pin $net metal3 -2 [ongrid [expr {$y - $half}]] 0 [ongrid [expr {$y + $half}]]
    }
    foreach p $::edge_pins {
        lassign $p net chan half
        set y $track($chan,$half,$net)
        pin $net metal3 $left [ongrid [expr {$y - 0.3}]] [ongrid [expr {$left + 0.6}]] [ongrid [expr {$y + 0.3}]]
    }
}

proc row_width {items} {
    set width 0
    set last ""
    foreach {name cell} $items {
        lassign [dict get $::cellgeo($cell) bbox] x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        if {$last ne "" && abs($height - $last) > 0.001} {set width [expr {$width + 1.0}]}
        set last $height
        set width [expr {$width + $x2 - $x1}]
    }
    return $width
}

# WELL AND PAD FILLS
# Neighbours of different heights leave notches in the n-well; one well over the row fills them.
proc well_over {names} {
    set boxes {}
    foreach name $names {
        lassign [lindex $::placed($name) 0] cell
        if {![dict exists $::cellgeo($cell) nwell]} continue
        lassign [origin $name] x y
        foreach r [dict get $::cellgeo($cell) nwell] {
            lassign $r x1 y1 x2 y2
            lappend boxes [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
    }
    rect nwell [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
}

# The unused lower gate contact of a logic-size device is too small for the metal1 area rule
proc bottom_gate_pad {name} {
    lassign [origin $name] x0 y0
    set low [lindex [lsort -real -index 1 [geo $name polycont]] 0]
    lassign $low x1 y1 x2 y2
    set cx [expr {$x0 + ($x1 + $x2) / 2.0}]
    set cy [expr {$y0 + ($y1 + $y2) / 2.0}]
    rect metal1 [ongrid [expr {$cx - 0.21}]] [ongrid [expr {$cy - 0.11}]] [ongrid [expr {$cx + 0.21}]] [ongrid [expr {$cy + 0.105}]]
}

# CAPACITOR TAPS
# Magic's MIM.e check takes any TopMetal1 leaving a top plate for unrelated metal, so the
# plates of a group are joined on TopMetal2 and come down through TopVia2 beyond the
# upper edge of the first plate, then through TopVia1 and Via4 to the riser of their net.
proc top_plates {net args} {
    foreach name $args {
        lassign [origin $name] x y
        big_via 6 $x $y 0.95
    }
    lassign [origin [lindex $args 0]] x0 y0
    lassign [origin [lindex $args end]] x1
    lassign [bbox [lindex $args 0]] bx1 by1 bx2 by2
    set yv [ongrid [expr {$by2 + 3.5}]]
    rect metal7 [expr {$x0 - 1.5}] [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {$y0 + 1.5}]
    rect metal7 [expr {$x0 - 1.5}] $y0 [expr {$x0 + 1.5}] [expr {$yv + 1.5}]
    big_via 6 $x0 $yv 0.95
    rect metal6 [expr {$x0 - 1.5}] [expr {$yv - 1.5}] [expr {$x0 + 1.5}] [expr {$yv + 1.5}]
    big_via 5 $x0 $yv 0.31
    rect metal5 [expr {$x0 - 0.7}] [expr {$yv - 0.7}] [expr {$x0 + 0.7}] [expr {$yv + 0.7}]
    via 4 $x0 $yv
    anchor $net $x0 $yv
}

# A bottom plate tab on Metal5 below the plate, dx from its centre, with Via4 to the riser
proc bottom_plate {net name dx} {
    lassign [origin $name] x0
    lassign [bbox $name] bx1 by1
    set x [ongrid [expr {$x0 + $dx}]]
    rect metal5 [expr {$x - 0.5}] [expr {$by1 - 1.6}] [expr {$x + 0.5}] $by1
    via 4 $x [ongrid [expr {$by1 - 1.0}]]
    anchor $net $x [expr {$by1 - 1.0}]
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
    router_reset

    # DEVICE CELLS
    set mos {guard 1 conn_gates 1 viagate 0}
    # Logic-size devices get their drain and source via1 from the router: the generator's
    # column vias come too close to the gate via.
    set logic {guard 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0}
    set nlogic [make_cell sg13_lv_nmos w 0.5 l 0.13 nf 1 {*}$logic]
    set nclamp [make_cell sg13_lv_nmos w 1 l 0.13 nf 1 {*}$logic]
    set plogic [make_cell sg13_lv_pmos w 0.5 l 0.13 nf 1 {*}$logic]
    set pclamp [make_cell sg13_lv_pmos w 1 l 0.13 nf 1 {*}$logic]
    set nbias [make_cell sg13_lv_nmos w 2 l 4 nf 1 {*}$mos]
    set npair [make_cell sg13_lv_nmos w 8 l 4 nf 2 {*}$mos]
    set npairend [make_cell sg13_lv_nmos w 8 l 4 nf 1 {*}$mos]
    set nsense [make_cell sg13_lv_nmos w 4 l 1 nf 2 {*}$mos]
    set nreplica [make_cell sg13_lv_nmos w 2 l 8 nf 1 {*}$mos]
    set pload [make_cell sg13_lv_pmos w 12 l 8 nf 1 {*}$mos]
    set pfold [make_cell sg13_lv_pmos w 10 l 1 nf 1 {*}$mos]
    set pout [make_cell sg13_lv_pmos w 5 l 1 nf 8 {*}$mos]
    set pboost [make_cell sg13_lv_pmos w 4 l 0.5 nf 1 {*}$mos]
    set preplica [make_cell sg13_lv_pmos w 4 l 8 nf 1 {*}$mos]
    set runit [make_cell rppd w 1 l 77 bar 0]
    set rzero [make_cell rppd w 1 l 24 bar 0]
    set raverage [make_cell rppd w 0.5 l 1033.6 bar 0]
    set cmiller [make_cell cap_cmim w 23.97 l 23.97]
    set cbypass [make_cell cap_cmim w 14 l 14]
    load ota
    units microns

    # ROWS AND CHANNELS
    # The resistor row stands on y = -2, so the gap pins (y 2 to 18) cross it and no channel.
    set right -3
    set height {C0 6.6 C1 19.8 C2 9.6 C3 10.2 C4 8.4}
    set zone -2
    set yr [ongrid [expr {$zone + 39.49}]]
    channel C1 [expr {$zone + 78.98 + [dict get $height C1]}] [expr {$zone + 78.98}]
    set yp [ongrid [expr {[lindex $::channel(C1) 0] + 6.59}]]
    channel C0 [expr {$yp + 6.59 + [dict get $height C0]}] [expr {$yp + 6.59}]
    channel C2 $zone [expr {$zone - [dict get $height C2]}]
    set ypair [ongrid [expr {[lindex $::channel(C2) 1] - 4.59}]]
    channel C3 [expr {$ypair - 4.59}] [expr {$ypair - 4.59 - [dict get $height C3]}]
    set ybias [ongrid [expr {[lindex $::channel(C3) 1] - 1.59}]]
    channel C4 [expr {$ybias - 1.59}] [expr {$ybias - 1.59 - [dict get $height C4]}]
    set ya [ongrid [expr {[lindex $::channel(C4) 1] - 517.79}]]

    # PMOS ROW
    set items [list \
        XMeip $pclamp XMpdx $pclamp XMpdp $pclamp XMpdn $pclamp XMqd $plogic XMw $pboost \
        XMq $preplica \
        DL1 $pload XMln1 $pload XMlp1 $pload XMlp2 $pload XMpb $pload \
        XMln2 $pload XMln3 $pload XMlp3 $pload DL2 $pload \
        DF1 $pfold XMfp1 $pfold XMfn1 $pfold XMcx1 $pfold XMcy $pfold \
        XMcx2 $pfold XMcx3 $pfold XMfn2 $pfold XMfp2 $pfold DF2 $pfold \
        XM2p $pout XM2n $pout]
    abut [expr {$right - [row_width $items]}] $yp $items
    well_over [dict keys $items]
    foreach name {XMeip XMpdx XMpdp XMpdn XMqd} {bottom_gate_pad $name}
    hook XMeip {enb vdd} en C1 C0
    hook XMpdx {cmx vdd} en C1 C0
    hook XMpdp {s1p vdd} en C1 C0
    hook XMpdn {s1n vdd} en C1 C0
    hook XMqd {q vdd} en C1 C0
    hook XMw {pb w} q C1 C0
    hook XMq {q vdd} pb C1 C0
    foreach name {DL1 DL2 DF1 DF2} {hook_down $name vdd C1}
    # Single-finger cells right of a group's centre take their drain on the right, so the
    # wiring of each group is a mirror image.
    foreach name {XMlp1 XMlp2} {hook $name {s1p slp} pb C1 C0}
    foreach name {XMln1} {hook $name {s1n sln} pb C1 C0}
    hook XMpb {pb sdb} pb C1 C0
    foreach name {XMln2 XMln3} {hook $name {sln s1n} pb C1 C0}
    hook XMlp3 {slp s1p} pb C1 C0
    hook XMfp1 {s1p sfp} cmx C1 C0
    hook XMfn1 {s1n sfn} cmx C1 C0
    hook XMcx1 {cmx scx} cmx C1 C0
    foreach name {XMcx2 XMcx3} {hook $name {scx cmx} cmx C1 C0}
    hook XMfn2 {sfn s1n} cmx C1 C0
    hook XMfp2 {sfp s1p} cmx C1 C0
    hook XMcy {cmy vdd} cmy C1 C0
    hook XM2p {vdd outp vdd outp vdd outp vdd outp vdd} s1p C1 C0
    hook XM2n {vdd outn vdd outn vdd outn vdd outn vdd} s1n C1 C0
    foreach name $::heads {tie $name down vdd C1}

    # RESISTORS AND CAPACITORS
    # The capacitors stand right of the resistors, 3 um apart in groups, with 1 um between the
    # two units of a Miller cap.
    set bypass [lindex [dict get $::cellgeo($cbypass) bbox] 2]
    set miller [lindex [dict get $::cellgeo($cmiller) bbox] 2]
    set capwidth [expr {4 * 3 + 4 * $bypass + 2 * (4 * $miller + 1)}]
    set items [list XRzp $rzero DR1 $runit XRcx1 $runit XRfp1 $runit XRfp2 $runit XRlp $runit \
        XRdb1 $runit XRdb2 $runit XRdb3 $runit XRln $runit XRfn2 $runit XRfn1 $runit \
        XRcx2 $runit DR2 $runit XRzn $rzero]
    set x [abut [expr {$right - $capwidth - [row_width $items]}] $yr $items]
    foreach name $::heads {tie $name up vss C1}
    foreach {name cell} $items {resistor_hints $name}
    foreach {name top bottom} {
        XRzp s1p zp  DR1 vss vss  XRcx1 vdd cx1  XRfp1 vdd fp1  XRfp2 sfp fp1  XRlp slp vdd
        XRdb1 db1 vdd  XRdb2 db1 db2  XRdb3 sdb db2  XRln sln vdd  XRfn2 sfn fn1  XRfn1 vdd fn1
        XRcx2 scx cx1  DR2 vss vss  XRzn s1n zn
    } {
        head $name R1 $top C1
        head $name R2 $bottom C2
    }

    set yc 40
    set xcap [expr {$x + 3 + $bypass}]
    set xcan [expr {$xcap + 2 * $bypass + 3}]
    set xcp1 [expr {$xcan + $bypass + 3 + $miller}]
    set xcp2 [expr {$xcp1 + 2 * $miller + 1}]
    set xcn1 [expr {$xcp2 + 2 * $miller + 3}]
    set xcn2 [expr {$xcn1 + 2 * $miller + 1}]
    foreach {name cell cx} [list XCap $cbypass $xcap XCan $cbypass $xcan XCcp1 $cmiller $xcp1 \
                               XCcp2 $cmiller $xcp2 XCcn1 $cmiller $xcn1 XCcn2 $cmiller $xcn2] {
        place $name $cell [ongrid $cx] $yc
    }
    foreach {a b} {XCcp1 XCcp2 XCcn1 XCcn2} {
        lassign [bbox $a] x1 y1 x2
        lassign [bbox $b] x3
        rect metal5 $x2 [expr {$yc - 1}] $x3 [expr {$yc + 1}]
    }
    top_plates cma XCap XCan
    top_plates zp XCcp1 XCcp2
    top_plates zn XCcn1 XCcn2
    bottom_plate cmsp XCap 3
    bottom_plate cmsn XCan 0
    bottom_plate outp XCcp2 0
    bottom_plate outn XCcn2 0

    # NMOS PAIR ROW
    set items [list XMei $nlogic XMpdb $nclamp XMzp $nlogic XMzn $nlogic XMqs $nreplica \
        XMc1 $nsense XMc2 $nsense DP1 $npairend]
    set pair {}
    array set seen {p 0 n 0}
    foreach side {p n n p  p n n p  p n n p} {
        incr seen($side)
        lappend pair XM1${side}_$seen($side) $npair
    }
    lappend items {*}$pair DP2 $npairend
    abut [expr {$right - [row_width $items]}] $ypair $items
    set pairheads $::heads
    foreach name {XMei XMpdb XMzp XMzn} {bottom_gate_pad $name}
    hook XMei {enb vss} en C3 C2
    hook XMpdb {ib vss} enb C3 C2
    hook XMzp {outp en} enb C3 C2
    hook XMzn {outn en} enb C3 C2
    hook XMqs {q vss} ib C3 C2
    hook XMc1 {ct cmx ct} cma C3 C2
    hook XMc2 {ct cmy ct} vcm1 C3 C2
    foreach name {DP1 DP2} {hook_down $name vss C3}
    foreach {name cell} $pair {
        if {[string match XM1p* $name]} {
            hook $name {tail s1p tail} inp C3 C2
        } else {
            hook $name {tail s1n tail} inn C3 C2
        }
    }
    foreach name $pairheads {tie $name down vss C3}

    # NMOS BIAS ROW
    set order {sn sp ws t sn sp ws t sn sp ws t sp sn ws t sp ct b0
               bp ct sn t ws sp sn t ws sn sp t ws sn sp t ws sn sp}
    array set drain {b0 ib bp pb t tail sp outp sn outn ct ct ws w}
    array set count {}
    set items [list DB1 $nbias]
    foreach unit $order {
        incr count($unit)
        lappend items XM${unit}_$count($unit) $nbias
    }
    lappend items DB2 $nbias
    abut [expr {$right - [row_width $items]}] $ybias $items
    set side left
    foreach {name cell} $items {
        if {$name eq "XMbp_1"} {set side right}
        if {[string match D* $name]} {
            hook_down $name vss C4
            continue
        }
        regexp {XM(\w+)_} $name -> unit
        set nets [list $drain($unit) vss]
        if {$side eq "right"} {set nets [lreverse $nets]}
        hook $name $nets ib C4 C3
    }
    tie DB1 down vss C4

    # AVERAGING RESISTORS
    set items [list XRap1 $raverage XRap2 $raverage XRan2 $raverage XRan1 $raverage]
    abut -120 $ya $items
    foreach {name cell} $items {resistor_hints $name}
    head XRap1 R1 cmsp C4
    head XRap2 R1 cma C4
    head XRan2 R1 cma C4
    head XRan1 R1 cmsn C4
    tie XRap1 up vss C4
    foreach {a b} {XRap1 XRap2 XRan2 XRan1} {
        lassign [lindex [port_at $a R2] 0] xa ya2
        lassign [lindex [port_at $b R2] 0] xb
        hwire metal2 [ongrid $ya2] [ongrid $xa] [ongrid $xb] 0.28
    }

    # ROUTING CONSTRAINTS
    # The virtual grounds rise at the gap, so their pin wires stay clear of the output pin
    # wires, and s1p and s1n rise left of the pair, so they never cross the input tracks.
    # Each side of a differential net keeps a free or quiet track next to it.
    anchor inp -2.4
    anchor inn -3.0
    lassign [bbox DP1] x1 y1 x2
    anchor s1p [expr {$x2 - 0.9}]
    anchor s1n [expr {$x1 + 0.9}]
    foreach x [list $x1 [expr {$x1 + 1.5}] [expr {$x2 - 1.5}] $x2] {reserve $x}
    track_order C1 upper {- s1p vdd s1n - cmy}
    track_order C1 lower {s1p - s1n -}
    track_order C3 upper {s1p tail s1n - outp vss outn -}
    track_order C4 upper {outp vss outn -}
    track_order C0 lower {- s1p - s1n -}
    set cols [columns XM1p_1]
    extend_track inn C2 lower [expr {([lindex $cols 0 0] + [lindex $cols 1 0]) / 2.0}]

    # vss rises at the centre of the bias row, so the drop along its source track is the same
    # on both sides of the common centroid.
    anchor vss [lindex [bbox XMbp_1] 0]

    # PINS
    gap_pin vss $::strap(vss) 1.0
    gap_pin vdd $::strap(vdd) 1.0
    gap_pin inp $::strap(vgp) 0.6
    gap_pin inn $::strap(vgn) 0.6
    gap_pin outp $::strap(x1p) 0.6
    gap_pin cmsp $::strap(cmsp) 0.6
    gap_pin outn $::strap(x1n) 0.6
    gap_pin cmsn $::strap(cmsn) 0.6
    edge_pin en C0 lower
    edge_pin vcm1 C2 lower
    edge_pin ib C3 lower

    route_channels
}

# INT1_RC
proc draw_int1_rc {} {
    global strap

    # RESET SWITCHES
    # No generator vias on the columns, whose metal2 would sit too close to the gate via
    set mos {l 0.13 nf 1 guard 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0}
    # Rings of unequal height are not abutted, because their contact bars would overlap out of
    # step (CntB in KLayout). They stand 0.6 apart and are joined along the bottom on metal1.
    set row 19.5
    set x 6.5
    foreach {type devices} {sg13_lv_nmos {mvn 10 mxn 2 mri 0.5} sg13_lv_pmos {mrip 1 mxp 2 mvp 10}} {
        set previous ""
        foreach {name w} $devices {
            place_corner $name [make_device $type w $w {*}$mos] $x $row
            if {$previous ne ""} {
                rect metal1 [lindex [bbox $previous] 2] [expr {$row - 0.08}] $x [expr {$row + 0.08}]
            }
            set previous $name
            set x [expr {[lindex [bbox $name] 2] + 0.6}]
        }
        set x [expr {$x + 1.4}]
    }
    set rstb_x [expr {([lindex [bbox mri] 2] + [lindex [bbox mrip] 0]) / 2.0}]

    set rstb_low 17.8
    set rstb_high 31.6
    set rst_high 32.2
    foreach {name drain source} {mvn vgp vgn mxn x1p x1n mxp x1p x1n mvp vgp vgn} {
        column_down $name 0 $strap($drain)
        column_down $name 1 $strap($source)
    }
    column_down mri 0 $rstb_low
    column_down mri 1 $strap(vss)
    column_down mrip 0 $rstb_low
    column_down mrip 1 $strap(vdd)
    ring_corner mvn $strap(vss)
    ring_corner mrip $strap(vdd)
    foreach name {mvn mxn mri mrip mxp mvp} {gate_pad $name}
    foreach name {mvn mxn mri mrip} {gate_up $name 0 $rst_high}
    foreach name {mxp mvp} {gate_up $name 0 $rstb_high}

    foreach name {mvn mxn mri mrip mxp mvp} {
        set gate($name) [expr {([lindex [columns $name] 0 0] + [lindex [columns $name] 1 0]) / 2.0}]
    }
    hwire metal3 $rstb_low [lindex [columns mri] 0 0] [lindex [columns mrip] 0 0]
    riser $rstb_x $rstb_low $rstb_high
    hwire metal3 $rstb_high $rstb_x $gate(mvp)
    hwire metal3 $rst_high $gate(mvn) $gate(mrip)

    # INTEGRATING CAPACITORS
    # Two rows, ABBA over BAAB. A p unit has vgp on its top plate and x1n on its bottom plate.
    # The lower row drops straight onto the bus. The upper row comes down the 2.4 um gap left of
    # its column, the bottom plate on metal5 and the top plate on TopMetal2.
    set cap [make_device cap_cmim w 23.75 l 23.75]
    set half [lindex [dict get $::cellgeo($cap) bbox] 2]
    set plate [lindex [dict get $::cellgeo($cap) mimcapcontact] 0 1]
    set gap 2.4
    set left 22.0
    set lower [expr {$row + 0.025 + $half}]
    set upper [expr {$lower + 2 * $half + $gap}]
    set shields {5.6 8.0 10.4}
    set risers {19.0}
    array set count {p 0 n 0}
    foreach {cy sides} [list $lower {p n n p} $upper {n p p n}] {
        set k 0
        foreach side $sides {
            set cx [expr {$left + $gap + $half + $k * (2 * $half + $gap)}]
            place c1$side[incr count($side)] $cap $cx $cy
            incr k
            if {$side eq "p"} {
                lassign {vgp x1n} top bottom
            } else {
                lassign {vgn x1p} top bottom
            }
            if {$cy == $lower} {
                lappend risers $cx
                set tx [expr {$cx - 6.0}]
                set bx [expr {$cx + 6.0}]
                set ty [expr {$cy + $plate + 1.5}]
                big_via 6 $tx $ty 0.95
                rect metal7 [expr {$tx - 1.0}] $strap($top) [expr {$tx + 1.0}] [expr {$ty + 1.0}]
                rect metal5 [expr {$bx - 0.5}] [expr {$strap($bottom) - 0.5}] [expr {$bx + 0.5}] [expr {$cy - $half + 0.5}]
            } else {
                set tx [expr {$cx - $half - $gap / 2.0}]
                set bx $tx
                set vx [expr {$cx + $plate + 1.5}]
                set vy [expr {$cy + $plate + 1.5}]
                big_via 6 $vx $vy 0.95
                rect metal7 [expr {$tx - 1.0}] $strap($top) [expr {$tx + 1.0}] [expr {$vy + 1.0}]
                rect metal7 [expr {$tx - 1.0}] [expr {$vy - 1.0}] [expr {$vx + 1.0}] [expr {$vy + 1.0}]
                set by [expr {$cy - $half + 1.0}]
                rect metal5 [expr {$bx - 0.5}] [expr {$strap($bottom) - 0.5}] [expr {$bx + 0.5}] [expr {$by + 0.5}]
                rect metal5 [expr {$bx - 0.5}] [expr {$by - 0.5}] [expr {$cx - $half + 0.5}] [expr {$by + 0.5}]
            }
            top_stack $tx $strap($top)
            stack $bx $strap($bottom) 3 5
            lappend spans(bus,$top) $tx
            lappend spans(bus,$bottom) $bx
        }
    }
    set right [expr {$left + 4 * (2 * $half + $gap)}]
    set ceiling [expr {$upper + $half}]

    # RESISTOR CHANNELS
    set top -4.2
    set bus [dict create vss $strap(vss) vgp $strap(vgp) vgn $strap(vgn)]
    set array_near {}
    set y 0.9
    foreach net {inp1 inn1 dacp1 dacn1 dacp2 dacn2 dacp4 dacn4} {
        dict set array_near $net $y
        set y [expr {$y - 0.6}]
    }
    set tnet_near {}
    set y 0.9
    foreach net {tpa tna tnp tnn} {
        dict set tnet_near $net $y
        set y [expr {$y - 0.6}]
    }

    # T-NETWORK
    # Arms interleaved p and n, with the virtual-ground units at the left end so that no
    # near track crosses their heads.
    set long [make_device rppd w 0.5 l 1033.6 bar 0]
    set height [expr {[lindex [dict get $::cellgeo($long) bbox] 3] * 2}]
    set tnet_far {}
    set y [expr {$top - $height - 1.0}]
    foreach net {tpb tnb tpa tna tp tn} {
        dict set tnet_far $net $y
        set y [expr {$y - 0.6}]
    }
    set floor [expr {$y - 0.9}]
    set x0 20.0
    set x [resistor_row [list \
        [list dt0 $long - -] \
        [list rtbp2 $long vgn tpb] \
        [list rtbn2 $long vgp tnb] \
        [list rtbn1 $long tnn tnb] \
        [list rtbp1 $long tnp tpb] \
        [list rtap2 $long tnp tpa] \
        [list rtan2 $long tnn tna] \
        [list rtan1 $long tna tn] \
        [list rtap1 $long tpa tp] \
        [list dt9 $long - -]] $x0 $top $tnet_near $tnet_far $bus spans]
    foreach {net name} {tpa rtap1 tna rtan1} {
        set rx [expr {[lindex [port_at $name R1] 0 0] + 0.81}]
        riser $rx [dict get $tnet_near $net] [dict get $tnet_far $net]
        lappend spans(near,$net) $rx
        lappend spans(far,$net) $rx
    }

    # Shunt beside the arms, 0.6 apart for the same reason as the switches, its lower head
    # brought up on metal4 to the tnn track
    set short [make_device rppd w 0.5 l 49.5 bar 0]
    place_top rshunt $short [expr {$x + 0.6}] $top
    resistor_hints rshunt
    set bridge [expr {$top - 20.0}]
    rect metal1 $x [expr {$bridge - 0.15}] [expr {$x + 0.6}] [expr {$bridge + 0.15}]
    set x [lindex [bbox rshunt] 2]
    lappend spans(near,tnp) [head_to rshunt R1 [dict get $tnet_near tnp]]
    set sy [expr {[lindex [bbox rshunt] 1] - 1.0}]
    set sx [head_to rshunt R2 $sy]
    set rx [expr {$sx + 0.81}]
    hwire metal3 $sy $sx $rx
    riser $rx $sy [dict get $tnet_near tnn]
    lappend spans(near,tnn) $rx

    set tp_x [expr {$x0 - 0.3}]
    set tn_x [expr {$x + 0.3}]
    lappend spans(far,tp) $tp_x
    lappend spans(far,tn) $tn_x
    draw_spans near $tnet_near spans
    draw_spans far $tnet_far spans
    pin tp metal3 [expr {$tp_x - 0.3}] $floor [expr {$tp_x + 0.3}] [dict get $tnet_far tp]
    pin tn metal3 [expr {$tn_x - 0.3}] $floor [expr {$tn_x + 0.3}] [dict get $tnet_far tn]

    # INPUT AND DAC RESISTORS
    # Common centroid: Rdac units of both sides alternate in two groups of six around the
    # four Rin units (ABBA), with grounded strips between the groups and at the ends. The
    # dp and dn units are at the left end, the virtual-ground units next to Rin.
    set unit [make_device rppd w 0.5 l 206.5 bar 0]
    set height [expr {[lindex [dict get $::cellgeo($unit) bbox] 3] * 2}]
    set array_far {}
    set y [expr {$top - $height - 1.0}]
    foreach net {inp1 inn1 up un dacp5 dacn5 dacp3 dacn3 dacp1 dacn1 vss dp dn} {
        dict set array_far $net $y
        set y [expr {$y - 0.6}]
    }
    set width [expr {2 * [lindex [dict get $::cellgeo($unit) bbox] 2]}]
    set x0 [expr {$right - 1.0 - 20 * $width}]
    resistor_row [list \
        [list dr0 $unit - -] \
        [list rdacp1 $unit dacp1 dp] \
        [list rdacn1 $unit dacn1 dn] \
        [list rdacp2 $unit dacp2 dacp1] \
        [list rdacn2 $unit dacn2 dacn1] \
        [list rdacp3 $unit dacp2 dacp3] \
        [list rdacn3 $unit dacn2 dacn3] \
        [list dr7 $unit - -] \
        [list rinp1 $unit inp1 up] \
        [list rinn1 $unit inn1 un] \
        [list rinn2 $unit vgn inn1] \
        [list rinp2 $unit vgp inp1] \
        [list dr12 $unit - -] \
        [list rdacn6 $unit vgp dacn5] \
        [list rdacp6 $unit vgn dacp5] \
        [list rdacn4 $unit dacn4 dacn3] \
        [list rdacp4 $unit dacp4 dacp3] \
        [list rdacn5 $unit dacn4 dacn5] \
        [list rdacp5 $unit dacp4 dacp5] \
        [list dr19 $unit - -]] $x0 $top $array_near $array_far $bus spans
    foreach {net name} {dacp1 rdacp1 dacn1 rdacn1 inp1 rinp1 inn1 rinn1} {
        set rx [expr {[lindex [port_at $name R1] 0 0] + 0.81}]
        riser $rx [dict get $array_near $net] [dict get $array_far $net]
        lappend spans(near,$net) $rx
        lappend spans(far,$net) $rx
    }
    foreach net {up un dp dn} {
        lappend spans(far,$net) [expr {$right - 0.15}]
    }
    draw_spans near $array_near spans
    draw_spans far $array_far spans
    foreach net {up un dp dn} {
        set y [dict get $array_far $net]
        pin $net metal3 [expr {$right - 1.0}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }

    # GAP PINS AND BUS
    foreach net {vss vdd vgp vgn x1p x1n} {
        set h [expr {$net in {vss vdd} ? 0.5 : 0.3}]
        pin $net metal3 4 [expr {$strap($net) - $h}] 6 [expr {$strap($net) + $h}]
    }
    rect metal3 4 [expr {$strap(vss) - 0.5}] [expr {$right - 0.5}] [expr {$strap(vss) + 0.5}]
    rect metal3 4 [expr {$strap(vdd) - 0.5}] [expr {[lindex [columns mrip] 1 0] + 0.5}] [expr {$strap(vdd) + 0.5}]
    foreach net {vgp vgn x1p x1n} {
        hwire metal3 $strap($net) 4.15 [tcl::mathfunc::max {*}$spans(bus,$net)]
    }

    # SHIELDS
    # vss tracks above, below and between the virtual grounds, tied to the bus on metal4
    foreach y $shields {
        hwire metal3 $y 4.3 [expr {$right - 0.65}]
    }
    foreach x $risers {
        via 3 $x $strap(vss)
        foreach y $shields {via 3 $x $y}
        vwire metal4 $x $strap(vss) [lindex $shields end] 0.3
    }

    # RESET INPUT
    pin rst metal3 [expr {$gate(mvn) - 0.3}] [expr {$rst_high - 0.15}] [expr {$gate(mvn) + 0.3}] $ceiling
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
