# Fit the converter at this corner, convert a DC input and read it back through the estimator.

set mode [lindex $argv 0]
switch -- $mode {
    dc { set udc $env(SIGNOFF_UDC) }
    halfscale { set udc 0.5 }
    default { puts stderr "usage: estimate.tcl dc|halfscale"; exit 2 }
}
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set period 250e-9
set first_edge 100e-9
set records 600

source [file join [pwd] benches simulate.tcl]
source [file join [pwd] benches fit.tcl]

# CONVERSION
set stop [expr {6e-6 + ($records + 4) * $period}]
set run [simulate_transient convert $stop [string map [list @UDC@ $udc @STOP@ $stop] {
.include @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param udc=@UDC@ fin=0
.include @ROOT@/benches/fixture.spi
.include @ROOT@/build/sequencer/sequencer_cosim.spice
.control
set wr_singlescale
save s1 s2 ready
tran 5n @STOP@ 0 20n
let reached = time[length(time)-1]
echo "reached = $&reached"
wrdata @DIR@/convert.txt v(s1) v(s2) v(ready)
.endc
}]]
set reading [numpy estimate --system $system --record [file join $dir convert.txt] --udc=$udc --vdd $env(SIGNOFF_VDD) \
    --period $period --first-edge $first_edge --periods $records]
puts $reading

# MODEL
# The model runs the same input and record length from block runs at this corner, without
# noise or mismatch, and is read through the same estimator.
if {$mode eq "halfscale"} {
    source [file join [pwd] benches blocks.tcl]
    source [file join [pwd] benches model.tcl]
    if {![regexp {(?n)^estimate_v = (\S+)$} $reading -> transistors]} {
        puts stderr "the estimate printed no reading"
        exit 1
    }
    set parameters [model_parameters 0]
    set offset [dict get $parameters comparator_offset_v]
    set record [model_run halfscale $parameters [list U_DC [expr {$udc * 0.3}] PERIODS $records NOISE 0 \
        OFFSET1 $offset OFFSET2 $offset]]
    puts [numpy model-gap --system $system --record $record --transistors $transistors --periods $records]
}
