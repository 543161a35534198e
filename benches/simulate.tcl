# Writes and runs ngspice decks for the command benches, around the sign-off header and cells.

set root [pwd]
set dir $env(SIGNOFF_DIR)

proc deck_text {name body} {
    global env root dir
    return [join [list "Tekra $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/circuits/int1.spice" ".include $root/benches/monitor.spi" \
        [string map [list @DIR@ $dir @ROOT@ $root @PDK@ $env(PDK_ROOT)] $body] ".end"] \n]
}

proc read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One run, at the tolerances of the sign-off header. Any ngspice error ends the bench, and
# its message goes to stderr as ngspice wrote it.
proc simulate {name body} {
    global dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [deck_text $name $body]
    close $handle
    set log [file join $dir $name.log]
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [read_log $log]
    set patterns {{(?n)^.*Timestep too small.*$} {(?n)^\s*(Error|ERROR|Fatal)\M.*$} {(?n)^.*error:.*$}
        {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*failed!.*$}}
    foreach pattern $patterns {
        foreach found [regexp -all -inline $pattern $text] {
            puts stderr "ngspice on $name: [string trim $found]"
            set failed 1
        }
    }
    if {$failed} {
        puts stderr "ngspice on $name failed (see $log)"
        exit 1
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# A transient whose deck prints "reached = TIME" after its tran. The data must reach the stop
# time, because a measure over a window past the end of the data still prints a number.
proc simulate_transient {name stop body} {
    set seconds [simulate $name $body]
    global dir
    set log [file join $dir $name.log]
    if {![regexp {(?n)^reached = (\S+)} [read_log $log] -> reached] || ![string is double -strict $reached]} {
        puts stderr "$name printed no end time (see $log)"
        exit 1
    }
    if {$reached < $stop * (1 - 1e-9)} {
        puts stderr "$name stopped at $reached s before its stop time $stop s (see $log)"
        exit 1
    }
    puts "${name}_wall_s = $seconds"
    return $name
}
