# Writes and runs ngspice decks for the command benches, around the sign-off header and cells.

set root [pwd]
set dir $env(SIGNOFF_DIR)

proc deck_text {name body} {
    global env root dir
    return [join [list "Tekra $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/circuits/int1.spice" \
        [string map [list @DIR@ $dir @ROOT@ $root @PDK@ $env(PDK_ROOT)] $body] ".end"] \n]
}

proc read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One run. Returns "" when it went through, or the line that stopped it.
proc run_once {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set failed [catch {exec ngspice -b $deck > [file join $dir $name.log] 2>@1} message]
    set log [read_log [file join $dir $name.log]]
    foreach pattern {{Timestep too small[^\n]*} {(?n)^\s*(Error|ERROR|Fatal)\M[^\n]*} {(?n)error:[^\n]*} {aborted} {(?n)^.*failed!}} {
        if {[regexp $pattern $log found]} {
            return $found
        }
    }
    if {$failed} {
        return $message
    }
    return ""
}

proc simulate {name body} {
    global dir
    set start [clock milliseconds]
    set problem [run_once $name [deck_text $name $body]]
    if {$problem ne ""} {
        puts stderr "ngspice on $name: $problem (see $dir/$name.log)"
        exit 1
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# A long transient of the whole converter. PSP devices in ngspice fail to converge at about one
# comparator decision in a thousand, whatever the circuit does there, so a run that stops with
# "Timestep too small" is repeated at a tighter tolerance. Every attempt keeps its own log.
proc simulate_long {name body} {
    global dir
    set start [clock milliseconds]
    set attempt 0
    foreach tolerance {2e-3 1e-3 5e-4} {
        incr attempt
        set run ${name}_$attempt
        set problem [run_once $run [deck_text $run ".option reltol=$tolerance\n$body"]]
        if {$problem eq ""} {
            puts "${name}_attempts = $attempt"
            puts "${name}_reltol = $tolerance"
            puts "${name}_seconds = [expr {([clock milliseconds] - $start) / 1000.0}]"
            return $run
        }
        if {![string match "Timestep too small*" $problem]} {
            puts stderr "ngspice on $run: $problem (see $dir/$run.log)"
            exit 1
        }
        puts stderr "$run ended early at a clock edge and is repeated at a tighter tolerance (see $dir/$run.log)"
    }
    puts stderr "ngspice on $name stopped at every tolerance"
    exit 1
}
