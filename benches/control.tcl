# State bound of the whole converter over 600 periods at 0.9 full scale, DC or a sine at fin.

source [file join [pwd] benches simulate.tcl]

set run [simulate_transient control 156e-6 {
.include @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param udc=0.9
.include @ROOT@/benches/fixture.spi
.include @ROOT@/build/sequencer/sequencer_cosim.spice
.control
save vdd ready xdut.x1p xdut.x1n xdut.x2p xdut.x2n
tran 5n 156u 0 20n
let reached = time[length(time)-1]
echo "reached = $&reached"
meas tran vsupply avg v(vdd) from=0 to=100n
let half = vsupply / 2
meas tran tready when v(ready)=$&half rise=1
let from = tready
let to = tready + 150u
let x1 = abs(v(xdut.x1p) - v(xdut.x1n))
let x2 = abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x1_peak max x1 from=$&from to=$&to
meas tran x2_peak max x2 from=$&from to=$&to
echo "peaks $&x1_peak $&x2_peak ready $&tready"
.endc
}]

# One figure for each integrator
if {![regexp {peaks (\S+) (\S+) ready (\S+)} [read_log [file join $dir $run.log]] -> x1 x2 ready]} {
    puts stderr "the control run printed no state peaks (see $dir/$run.log)"
    exit 1
}
# The cosimulated sequencer must raise ready when the gate-level one does (wakeup bench).
puts "ready_us = [expr {($ready - 0.5e-6) * 1e6}]"
puts "state_peak_v = $x1"
puts "state_peak_v = $x2"
