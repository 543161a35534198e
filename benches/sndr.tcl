# Model SNDR at this corner, read through the estimator of the transistors' AC fit.

set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set periods 65536
set amplitude [expr {0.3 * pow(10, -3 / 20.0)}]

source [file join [pwd] benches simulate.tcl]
source [file join [pwd] benches fit.tcl]
source [file join [pwd] benches blocks.tcl]
source [file join [pwd] benches model.tcl]

# The comparator's sigma comes from as many fixed-seed samples as the offset row uses.
set parameters [model_parameters 16]

# OFFSETS
# Both comparators get 3 sigma of the mismatch run, in both sign orders, on top of the
# nominal offset. The noise from .noise enters as a seeded white input, an estimate because
# ngspice has no periodic noise analysis.
set sigma [dict get $parameters comparator_sigma_v]
set nominal [dict get $parameters comparator_offset_v]
set records {}
foreach {name sign} {rising 1 falling -1} {
    set settings [list U_AMPLITUDE $amplitude U_FREQUENCY 3e3 PERIODS $periods SEED 7 \
        OFFSET1 [expr {$nominal + 3 * $sign * $sigma}] OFFSET2 [expr {$nominal - 3 * $sign * $sigma}]]
    lappend records [model_run $name $parameters $settings]
}
puts [numpy sndr --system $system --names rising falling --records {*}$records --periods $periods]
