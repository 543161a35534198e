proc numpy {args} {
    global python
    if {[catch {exec $python -m tekra {*}$args 2>@stderr} result]} {
        puts stderr "tekra $args: $result"
        exit 1
    }
    return $result
}

# TRIM
# Open loop the DC gain from the input to x2 is about 500, so the input is trimmed until x2
# sits near zero before the AC runs linearise the blocks.
set sweep {
.include @ROOT@/benches/fitcore.spi
.control
set wr_singlescale
dc vtrim @FROM@ @TO@ @STEP@
let x2 = v(x2p) - v(x2n)
wrdata @DIR@/@NAME@.txt x2
.endc
}
simulate trim_coarse [string map {@FROM@ -30m @TO@ 30m @STEP@ 0.5m @NAME@ trim_coarse} $sweep]
set trim [numpy trim [file join $dir trim_coarse.txt]]
simulate trim_fine [string map [list @FROM@ [expr {$trim - 1e-3}] @TO@ [expr {$trim + 1e-3}] @STEP@ 10u @NAME@ trim_fine] $sweep]
set trim [numpy trim [file join $dir trim_fine.txt]]

# AC RUNS
# The fit stops at 50 kHz: above it the OTA and follower poles add phase that a two-state
# model can only absorb by bending its damping terms.
# The parked Rdac ends sit behind the 3 kOhm of the park gates, which take about 0.5 % of the
# dac1 excitation, while in conversion they sit behind a few hundred Ohm of driver. The dac1
# response is therefore referred to the drive left at the Rdac ends, the node at which the
# level run measures the driver swing.
set ac {
.include @ROOT@/benches/fitcore.spi
.param u_trim=@TRIM@ @DRIVE@=1
.control
set wr_singlescale
op
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let vg = (v(xint1.vgp) + v(xint1.vgn)) / 2
let source = @rsp[resistance]
echo "operating_point x1 = $&x1 x2 = $&x2 ota_input_cm = $&vg source = $&source"
ac dec 20 500 50k
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let ends = (v(dp_rc) - v(dn_rc)) / 2
wrdata @DIR@/ac_@NAME@.txt x1 x2
wrdata @DIR@/ac_@NAME@_ends.txt ends
.endc
}
foreach {name drive} {input ac_in dac1 ac_dac dac2 ac_x2} {
    simulate ac_$name [string map [list @TRIM@ $trim @DRIVE@ $drive @NAME@ $name] $ac]
}
set handle [open [file join $dir ac_input.log]]
if {![regexp {operating_point x1 = (\S+) x2 = (\S+) ota_input_cm = (\S+) source = (\S+)} [read $handle] -> x1 x2 ota_cm source]} {
    puts stderr "the fit's input run printed no operating point"
    exit 1
}
close $handle
puts "fit_trim_mv = [expr {$trim * 1e3}]"
puts "fit_x1_mv = [expr {$x1 * 1e3}]"
puts "fit_x2_mv = [expr {$x2 * 1e3}]"
puts "fit_ota_input_cm_v = $ota_cm"
puts "fit_source_ohm = $source"

# DAC LEVELS
# Block runs at this corner: the dacr drivers into their Rdac loads, and the daci sink fed by
# the bias block with x2 held at vcm1. Each level is half the change between the two decisions.
simulate levels {
.param decision=1
vsup vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vs s 0 {decision*vdd}
vsb sb 0 {(1-decision)*vdd}
vlow low 0 0
xdacr vdd 0 vcm s sb low vdd dp dn dacr
rlp dp vcm 630k
rln dn vcm 630k
vrefsup vdd_ref 0 {vdd}
xref vdd_ref iref monitor_reference
xbias vdd 0 iref vdd vcmb vcm1 ib_ota ib_gm ib_sf ib_dac bias
xdi vdd 0 s sb low x2p x2n ib_dac daci
vxp x2p 0 {0.625*vdd}
vxn x2n 0 {0.625*vdd}
.control
op
let swing_plus = v(dp) - v(dn)
let sink_plus = i(vxp) - i(vxn)
alterparam decision=0
reset
op
let swing_minus = v(dp) - v(dn)
let sink_minus = i(vxp) - i(vxn)
let dac1_level = (op1.swing_plus - swing_minus) / 4
let dac2_level = (op1.sink_plus - sink_minus) / 4
echo "levels dac1 = $&dac1_level dac2 = $&dac2_level"
.endc
}
set handle [open [file join $dir levels.log]]
if {![regexp {levels dac1 = (\S+) dac2 = (\S+)} [read $handle] -> dac1 dac2]} {
    puts stderr "the level run printed no levels"
    exit 1
}
close $handle
puts "dac1_level_v = $dac1"
puts "dac2_level_ua = [expr {$dac2 * 1e6}]"

set system [file join $dir system.json]
puts [numpy fit --out $system --dac1-level=$dac1 --dac2-level=$dac2 --dac1-ends [file join $dir ac_dac1_ends.txt] \
    [file join $dir ac_input.txt] [file join $dir ac_dac1.txt] [file join $dir ac_dac2.txt]]
