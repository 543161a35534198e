#!/usr/bin/env tclsh
# Usage: tclsh flow/crossed.tcl CONFIG LOGDIR OUTPUT

# Figures shown without a row, for benches with no limit of their own
set extras {
    bias {ib_min_ua startup_us vcm_error_mv vcm1_error_mv idd_ua}
    dacr {park_ohm}
}

proc fail {message} {
    puts stderr "crossed.tcl: $message"
    exit 1
}

proc number {text} {
    return [expr {[string is double -strict $text] && $text ne "nan"}]
}

proc shown {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}

# CONFIGURATION
proc read_config {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set corners {}
    set rows {}
    set benches {}
    set block ""
    set entry {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\[(\[?)(\w+)\]} $line -> list next]} {
            if {$block ne ""} {
                lappend $block $entry
            }
            set block ""
            if {$list ne "" && $next in {corner spec bench}} {
                set block [dict get {corner corners spec rows bench benches} $next]
            }
            set entry {}
            continue
        }
        if {$block eq "" || ![regexp {^(\w+)\s*=\s*([^#]*[^#\s])\s*(?:#\s*(.*))?$} $line -> key value comment]} {
            continue
        }
        dict set entry $key [string trim $value \"]
        if {$key eq "name" && $comment ne ""} {
            dict set entry why $comment
        }
    }
    if {$block ne ""} {
        lappend $block $entry
    }
    close $channel
    if {[llength $corners] == 0 || [llength $benches] == 0} {
        fail "$path has no corners or no benches"
    }
    return [list $corners $rows $benches]
}

# LOGS
# A log holds signoff's figure line for the bench, a line for each row, and the exit status.
proc read_log {path bench corner} {
    if {[catch {open $path} channel]} {
        fail "no log $path"
    }
    set text [read $channel]
    close $channel
    set result [dict create figures {} rows {} stop "" exit ""]
    foreach line [split $text \n] {
        if {[regexp {^exit = (\d+)$} $line -> status]} {
            dict set result exit $status
        } elseif {[regexp "^$bench $corner\\M\[^:\]*: ngspice: (.*?)(; see .*)?\$" $line -> message]} {
            dict set result stop $message
        } elseif {[regexp "^$bench $corner\\M\[^:\]*: (.*)\$" $line -> pairs]} {
            foreach pair [split $pairs ,] {
                if {![regexp {^\s*(\w+)=(\S+)} $pair -> name value]} {
                    fail "garbled figure '$pair' in $path"
                }
                dict set result figures $name $value
            }
        } elseif {[regexp {^row (\w+), (\w+) [^:]*: (\S+)} $line -> row status value]} {
            if {![number $value]} {
                fail "garbled value '$value' of row $row in $path"
            }
            dict set result rows $row [list $status $value]
        }
    }
    if {[dict get $result exit] eq ""} {
        fail "$path has no exit status, so the run did not finish"
    }
    return $result
}

proc cpu_seconds {path} {
    if {[catch {open $path} channel]} {
        fail "no time record $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {cpu_s = (\S+) (\S+)} $text -> user system] || ![number $user] || ![number $system]} {
        fail "garbled time record $path"
    }
    return [expr {$user + $system}]
}

# TABLE
lassign $argv config logdir output
if {$output eq ""} {
    fail "usage: tclsh flow/crossed.tcl CONFIG LOGDIR OUTPUT"
}
lassign [read_config $config] corners rows benches

set lines {}
set failures {}
set longest 0
set longest_run ""

set header "| Row | Limit |"
set rule "|---|---|"
foreach corner $corners {
    append header " [dict get $corner name] |"
    append rule "---|"
}

set table {}
foreach bench $benches {
    set bench_name [dict get $bench name]
    set own {}
    foreach row $rows {
        if {[lindex [split [dict get $row figure] .] 0] eq $bench_name} {
            lappend own $row
        }
    }
    set extra_figures {}
    if {[dict exists $extras $bench_name]} {
        set extra_figures [dict get $extras $bench_name]
    }
    if {[llength $own] == 0 && [llength $extra_figures] == 0} {
        continue
    }

    set cells {}
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set log [read_log [file join $logdir $bench_name.$corner_name.log] $bench_name $corner_name]
        set seconds [cpu_seconds [file join $logdir $bench_name.$corner_name.time]]
        if {$seconds > $longest} {
            set longest $seconds
            set longest_run "$bench_name at $corner_name"
        }
        set stop [dict get $log stop]
        set status [dict get $log exit]
        if {$stop ne ""} {
            lappend failures "$bench_name stopped at $corner_name with \"$stop\"."
        } elseif {$status != 0} {
            lappend failures "signoff sim of $bench_name at $corner_name ended with exit status $status."
        }
        dict set cells $corner_name $log
    }

    foreach row $own {
        set row_name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        set limit ""
        if {[dict exists $row min]} {
            set limit "at least [dict get $row min]$unit"
        }
        if {[dict exists $row max]} {
            set limit "at most [dict get $row max]$unit"
        }
        if {[dict exists $row min] && [dict exists $row max]} {
            set limit "from [dict get $row min] to [dict get $row max]$unit"
        }
        set label $row_name
        if {[dict exists $row samples]} {
            set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "every sample"}]
            append label ", $statistic of [dict get $row samples] samples"
        }
        if {[dict exists $row at]} {
            append label ", at [string trim [dict get $row at] {{}}]"
        }
        set line "| $label | $limit |"
        foreach corner $corners {
            set corner_name [dict get $corner name]
            set log [dict get $cells $corner_name]
            if {[dict exists $log rows $row_name]} {
                lassign [dict get $log rows $row_name] status value
                if {$status eq "met"} {
                    append line " [shown $value] |"
                } else {
                    append line " [shown $value] $status |"
                    lappend failures "$row_name $status at $corner_name with [shown $value]$unit against $limit."
                }
            } elseif {[dict get $log stop] ne ""} {
                append line " stopped |"
            } else {
                append line " no figure |"
                lappend failures "$row_name has no figure at $corner_name."
            }
        }
        lappend table $line
    }

    foreach figure $extra_figures {
        set line "| $bench_name.$figure | no row |"
        foreach corner $corners {
            set log [dict get $cells [dict get $corner name]]
            if {[dict exists $log figures $figure]} {
                set value [dict get $log figures $figure]
                if {![number $value]} {
                    fail "garbled $figure '$value' of $bench_name"
                }
                append line " [shown $value] |"
            } elseif {[dict get $log stop] ne ""} {
                append line " stopped |"
            } else {
                append line " no figure |"
                lappend failures "$bench_name.$figure has no figure at [dict get $corner name]."
            }
        }
        lappend table $line
    }
}

# DOCUMENT
lappend lines "Generated by flow/crossed.tcl from the logs of `make crossed`. Do not edit."
lappend lines ""
lappend lines "# Crossed corners of the block benches"
lappend lines ""
lappend lines "Every figure comes from the schematic, by `signoff sim $config BENCH --corner CORNER`,\
one run for each bench and corner. tt, slow and fast repeat the locked corners for reference."
lappend lines ""
lappend lines "| Corner | Process | vdd | Temperature | rppd, cap_cmim | Reason |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set why [expr {[dict exists $corner why] ? [dict get $corner why] : "locked corner"}]
    lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V\
| [dict get $corner temp] C | [dict get $corner res], [dict get $corner cap] | $why |"
}
lappend lines ""
lappend lines $header
lappend lines $rule
lappend lines {*}$table
lappend lines ""
if {[llength $failures] == 0} {
    lappend lines "Every row met its limit at every corner, and no run stopped."
} else {
    foreach failure $failures {
        lappend lines "- $failure"
    }
}
lappend lines ""
lappend lines "The longest run, $longest_run, took [format %.1f $longest] CPU-s."

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
