#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "sequencer_flow: $name is not set"
        exit 1
    }
}

# The work folder is emptied first, so every figure comes from this run.
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} elseif {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 sequencer base]
set reports [file join $work reports ihp-sg13g2 sequencer base]

proc run {log args} {
    set start [clock milliseconds]
    if {[catch {exec {*}$args >& $log} message]} {
        puts stderr "sequencer_flow: [lindex $args 0] failed, see $log"
        puts stderr $message
        exit 1
    }
    puts stderr "sequencer_flow: [file tail $log] took [expr {([clock milliseconds] - $start) / 1000}] s"
}

# FLOW
# One core throughout. The stock Makefile runs synthesis, floorplan, placement, the tree,
# routing and the final report, then streams the GDS and runs the platform's KLayout deck.
set ::env(SEQUENCER_ROOT) $root
set make [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow sequencer.mk] \
    WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=1]
run [file join $work make_finish.log] {*}$make finish
run [file join $work make_drc.log] {*}$make drc

# TIMING
# Each corner in a session of its own, on the routed design with freshly extracted parasitics.
# The flow's RC rules have one corner, so the slow corner scales them up by 10 % and the fast
# corner down by 10 %.
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib 1.1
    fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.9
}
set timing_reports {}
foreach {corner liberty factor} $corners {
    set ::env(TIMING_CORNER) $corner
    set ::env(TIMING_LIBERTY) [file join $platform lib $liberty]
    set ::env(TIMING_RC_FACTOR) $factor
    set ::env(TIMING_ODB) [file join $results 6_final.odb]
    set ::env(TIMING_SDC) [file join $root flow sequencer.sdc]
    set ::env(TIMING_RULES) [file join $platform rcx_patterns.rules]
    set ::env(TIMING_REPORT) [file join $work timing_$corner.rpt]
    run [file join $work timing_$corner.log] \
        openroad -no_init -no_splash -exit -threads 1 [file join $root flow sequencer_timing.tcl]
    lappend timing_reports --timing $corner=$::env(TIMING_REPORT)
}

# FIGURES
# violations counts what detailed routing left (5_route_drc.rpt) and what the platform's
# KLayout deck finds in the final GDS (6_drc.lyrdb), except its global density and coverage
# rules. Those hold for the whole chip after its own fill, so they are printed apart as
# density_violations and gate nothing here. Antenna checks are not counted.
if {[catch {
    exec python3 -m tekra flow \
        --route-drc [file join $reports 5_route_drc.rpt] \
        --klayout-drc [file join $reports 6_drc.lyrdb] \
        {*}$timing_reports >@ stdout 2>@ stderr
}]} {
    puts stderr "sequencer_flow: the flow's reports could not be read"
    exit 1
}
