set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build sequencer_tb]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc stop {message} {
    puts stderr "sequencer bench: $message"
    exit 1
}

# The one line that carries a figure, as "name = count"
proc figure {text name log} {
    set lines [regexp -all -inline -line "^$name\\s*=.*$" $text]
    if {[llength $lines] != 1} {
        stop "expected one line '$name = N' in $log, found [llength $lines]"
    }
    if {![regexp "^$name = (\[0-9\]+)\\s*$" [lindex $lines 0] -> value]} {
        stop "cannot read '[lindex $lines 0]' in $log"
    }
    return $value
}

proc simulate {root dir} {
    file mkdir $dir
    set vvp [file join $dir sequencer_tb.vvp]
    set log [file join $dir sequencer_tb.log]
    set sources [list [file join $root benches sequencer_tb.sv] [file join $root model tekra.sv] \
        [file join $root rtl sequencer.sv]]
    foreach source $sources {
        if {![file exists $source]} {stop "missing $source"}
    }

    # BUILD
    # Icarus reports constructs it skips with "sorry" and may still exit 0, so those fail too.
    if {[catch {exec iverilog -g2012 -o $vvp -s sequencer_tb {*}$sources 2>@1} message]} {
        puts stderr $message
        stop "iverilog failed"
    }
    if {[regexp -nocase -line {^.*sorry:.*$} $message found]} {
        puts stderr $message
        stop "iverilog skipped a construct: $found"
    }
    if {$message ne ""} {puts stderr $message}

    # SIMULATE
    if {[catch {exec vvp -n $vvp > $log 2>@1} message]} {
        puts stderr $message
        stop "vvp failed (see $log)"
    }
    return $log
}

if {[llength $argv] > 1} {
    stop "usage: tclsh benches/sequencer.tcl ?log?"
} elseif {[llength $argv] == 1} {
    set log [lindex $argv 0]
    if {![file readable $log]} {stop "cannot read $log"}
} else {
    set log [simulate $root $dir]
}

# READ
set text [slurp $log]
foreach pattern {{^.*(FATAL|ERROR|Error|error):.*$} {^.*\$finish called.*$}} expected {0 1} {
    set found [regexp -all -inline -line $pattern $text]
    if {$expected == 0 && [llength $found] > 0} {stop "[lindex $found 0] (see $log)"}
    if {$expected == 1 && [llength $found] != 1} {stop "the bench did not reach its end (see $log)"}
}
set failures [figure $text failures $log]
set unknown_outputs [figure $text unknown_outputs $log]

# Every counted failure has its own line, so a count that disagrees means a garbled log.
set failure_lines [regexp -all -inline -line {^FAIL at .*$} $text]
set unknown_lines [regexp -all -inline -line {^UNKNOWN at .*$} $text]
if {[llength $failure_lines] != $failures} {
    stop "failures = $failures but [llength $failure_lines] failure lines in $log"
}
if {($unknown_outputs > 0) != ([llength $unknown_lines] > 0)} {
    stop "unknown_outputs = $unknown_outputs but [llength $unknown_lines] unknown lines in $log"
}

foreach line [concat $unknown_lines $failure_lines] {puts $line}
puts "unknown_outputs = $unknown_outputs"
puts "failures = $failures"
