# Block runs at this corner, reduced to the parameters of the real-number model (after simulate.tcl and fit.tcl).

set blocks_python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

proc blocks_fail {message} {
    puts stderr $message
    exit 1
}

# The "name = value" lines of a text, as a dict
proc blocks_figures {text} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            blocks_fail "unreadable figure $name = $value"
        }
        dict set found $name $value
    }
    return $found
}

proc blocks_tekra {args} {
    global blocks_python
    if {[catch {exec $blocks_python -m tekra {*}$args 2>@stderr} result]} {
        blocks_fail "tekra $args: $result"
    }
    return [blocks_figures $result]
}

# Figures that a run's log must hold, each echoed as "name = value"
proc blocks_read {name keys} {
    global dir
    set log [file join $dir $name.log]
    set found [blocks_figures [read_log $log]]
    foreach key $keys {
        if {![dict exists $found $key]} {
            blocks_fail "$name printed no $key (see $log)"
        }
    }
    return $found
}

# The sign-off header with every statistical library swapped for its mismatch section and a
# fixed seed. Diodes have no mismatch section, so their line is kept. ngspice keeps the first
# seed option it reads and only warns about later ones, so a seed already in the header is
# replaced rather than followed by a second option line.
proc blocks_mismatch_header {seed} {
    global env dir
    set text [read_log $env(SIGNOFF_HEADER)]
    set count [regsub -all -line {^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$} $text {\1\2_mismatch} text]
    if {$count < 3} {
        blocks_fail "the header $env(SIGNOFF_HEADER) holds $count model libraries with mismatch sections, expected at least 3"
    }
    if {![regsub -all {\mseed=\d+\M} $text "seed=$seed" text]} {
        append text "\n.option seed=$seed\n"
    }
    set path [file join $dir header_seed_$seed.spi]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc blocks_simulate_with {header name body} {
    global env
    set saved $env(SIGNOFF_HEADER)
    set env(SIGNOFF_HEADER) $header
    simulate $name $body
    set env(SIGNOFF_HEADER) $saved
}

# INT1 FIXTURE
# int1 with its next stages as in conversion: the monitor's source impedance at the input, the
# parked dacr behind series excitation sources, and x2 held at vcm1 by sources that also drive
# the followers. The monitor resistors are made noiseless so that .noise reads int1 alone. For
# the Gm2 curve x2 is instead shorted across and its common mode left to the gmc CMFB, because
# the folded gmc needs its CMFB to balance the loads against the tails.
set blocks_int1 {
* OPTIONS
.param u_trim=@TRIM@ ac_in=1 ac_dac=0 ac_x2=0

* FORCE
vsup vdd 0 {vdd}
vrefsup vdd_ref 0 {vdd}
vlow low 0 0
xref vdd_ref iref monitor_reference
vtrim utrim 0 dc {u_trim} ac {ac_in}
eup up_src 0 vol='v(vcm) + 0.5 * v(utrim)'
eun un_src 0 vol='v(vcm) - 0.5 * v(utrim)'
rsp up_src inp {rs_mon} noisy=0
rsn un_src inn {rs_mon} noisy=0
vdacp dp_rc dp dc 0 ac {ac_dac}
vdacn dn_rc dn dc 0 ac {ac_dac} 180
vx2 x2d 0 dc 0 ac {ac_x2}
ecopy vcm1_copy 0 vcm1 0 1
@X2@

* DUT
xbias vdd 0 iref vdd vcm vcm1 ib_ota ib_gm ib_sf ib_dac bias
xint1 vdd 0 inp inn x1p x1n dp_rc dn_rc tp tn low vcm1 ib_ota vdd int1
xcmp1 vdd 0 low low x1p x1n s1 s1b comparator
xdacr vdd 0 vcm s1 s1b vdd vdd dp dn dacr
xgm vdd 0 x1p x1n x2p x2n x2p x2n vcm1 ib_gm low vdd gmc
xdi vdd 0 s2 s2b vdd x2p x2n ib_dac daci
xcmp2 vdd 0 low low x2p x2n s2 s2b comparator
xsf vdd 0 x2p x2n tp tn ib_sf vdd sfbuf
cwx1p x1p 0 40f
cwx1n x1n 0 40f
cwx2p x2p 0 30f
cwx2n x2n 0 30f
cwdp dp 0 20f
cwdn dn 0 20f
cwtp tp 0 20f
cwtn tn 0 20f
cws1 s1 0 15f
cws1b s1b 0 15f
cws2 s2 0 15f
cws2b s2b 0 15f
cwvcm vcm 0 30f
cwvcm1 vcm1 0 30f

* MEASURE
.control
set wr_singlescale
@MEASURE@
.endc
}

proc blocks_int1_deck {name trim measure {x2 "ex2p x2p vcm1_copy x2d 0 0.5\nex2n x2n vcm1_copy x2d 0 -0.5"}} {
    global blocks_int1
    simulate $name [string map [list @TRIM@ $trim @X2@ $x2 @MEASURE@ $measure] $blocks_int1]
}

# INT2 FIXTURE
# gmc driven from sources at vcm1 plus and minus half of x1, into x2 with daci, comparator 2
# and the followers. The followers feed the T-network of an int1_rc whose virtual grounds are
# held at the common mode that the int1 fixture found. x2 is either shorted across by a source
# that reads the output current, its common mode left to the gmc CMFB, or free with a current
# excitation across it.
set blocks_int2 {
* OPTIONS
.param x1_trim=@TRIM@ ac_x1=0 ac_x2=0 vg_cm=@VG@

* FORCE
vsup vdd 0 {vdd}
vrefsup vdd_ref 0 {vdd}
vlow low 0 0
xref vdd_ref iref monitor_reference
vx1 x1d 0 dc {x1_trim} ac {ac_x1}
ecopy vcm1_copy 0 vcm1 0 1
ex1p x1p vcm1_copy x1d 0 0.5
ex1n x1n vcm1_copy x1d 0 -0.5
vgp vgp 0 {vg_cm}
vgn vgn 0 {vg_cm}
vends ends 0 {vdd/2}
ix2 x2n x2p dc 0 ac {ac_x2}
@X2@

* DUT
xbias vdd 0 iref vdd vcm vcm1 ib_ota ib_gm ib_sf ib_dac bias
xgm vdd 0 x1p x1n x2p x2n x2p x2n vcm1 ib_gm low vdd gmc
xdi vdd 0 s2 s2b vdd x2p x2n ib_dac daci
xcmp2 vdd 0 low low x2p x2n s2 s2b comparator
xsf vdd 0 x2p x2n tp tn ib_sf vdd sfbuf
xrc vdd 0 ends ends vgp vgn x1p x1n ends ends tp tn low int1_rc
cwx2p x2p 0 30f
cwx2n x2n 0 30f
cwtp tp 0 20f
cwtn tn 0 20f
cws2 s2 0 15f
cws2b s2b 0 15f
cwvcm vcm 0 30f
cwvcm1 vcm1 0 30f

* MEASURE
.control
set wr_singlescale
@MEASURE@
.endc
}

proc blocks_int2_deck {vg held name trim measure} {
    global blocks_int2
    set x2 ""
    if {$held} {
        set x2 "vhold x2p x2n 0"
    }
    simulate $name [string map [list @TRIM@ $trim @VG@ $vg @X2@ $x2 @MEASURE@ $measure] $blocks_int2]
}


# Drive at which a swept state crosses zero, from a coarse and then a fine sweep about it
proc blocks_trim {name deck source state coarse_step fine_step} {
    global dir blocks_python
    set trim 0
    foreach {stage step} [list coarse $coarse_step fine $fine_step] {
        set from [expr {$trim - 30 * $step}]
        set to [expr {$trim + 30 * $step}]
        {*}$deck ${name}_$stage 0 [join [list "dc $source $from $to $step" "let state = $state" \
            "wrdata @DIR@/${name}_$stage.txt state"] \n]
        if {[catch {exec $blocks_python -m tekra trim [file join $dir ${name}_$stage.txt] 2>@stderr} trim]} {
            blocks_fail "the $name trim failed: $trim"
        }
    }
    return $trim
}

# A source on a node of its own whose PWL corners are breakpoints every 0.1 ns from 0.9 ns to
# 2.5 ns after each rising clock edge. The step is then held near 10 ps while the latch decides.
# Without it a mismatch sample at slow stopped with "Timestep too small" 0.25 ns after the end
# of a clock edge (doc/failures/blocks-offset-search-timestep.md).
proc blocks_ticks {path periods} {
    set points [list "0 0"]
    for {set cycle 0} {$cycle < $periods} {incr cycle} {
        for {set tenth 9} {$tenth <= 25} {incr tenth} {
            lappend points [format "%.1fn 0" [expr {100 + 250 * $cycle + 0.1 * $tenth}]]
        }
    }
    set handle [open $path w]
    puts $handle "vtick tick 0 pwl([join $points])"
    close $handle
}

# COMPARATOR FIXTURE
# The clock reaches every comparator through 100 Ohm and 50 fF, and each input through the
# 10 kOhm and 50 fF that stand for an integrator output. Comparator 1 drives a converting
# dacr into its Rdac loads, comparator 2 a daci into x2 held at vcm1, each with its wire loads.
set blocks_comparators {
* OPTIONS
.param vcm1='0.625*vdd' overdrive=10m

* FORCE
vsup vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0
.include @DIR@/clock.spi
.include @DIR@/ticks.spi
rclk clk_src clk 100
cclk clk 0 50f
vcm cm 0 {vcm1}
vhalf vcm 0 {vdd/2}
vdiff diff 0 pulse({-overdrive} {overdrive} 225n 1n 1n 249n 500n)
eplus in_plus cm diff 0 0.5
eminus in_minus cm diff 0 -0.5
rsp1 in_plus inp1 10k
rsn1 in_minus inn1 10k
csp1 inp1 0 50f
csn1 inn1 0 50f
rsp2 in_plus inp2 10k
rsn2 in_minus inn2 10k
csp2 inp2 0 50f
csn2 inn2 0 50f
idac vdd ib_dac 2u
vx2p x2p 0 {vcm1}
vx2n x2n 0 {vcm1}

* DUT
xcmp1 vdd 0 clk en inp1 inn1 s1 s1b comparator
xdacr vdd 0 vcm s1 s1b low vdd dp dn dacr
rlp dp vcm 630k
rln dn vcm 630k
cwdp dp 0 20f
cwdn dn 0 20f
cws1 s1 0 15f
cws1b s1b 0 15f
xcmp2 vdd 0 clk en inp2 inn2 s2 s2b comparator
xdi vdd 0 s2 s2b low x2p x2n ib_dac daci
cws2 s2 0 15f
cws2b s2b 0 15f

* MEASURE
* The input alternates between -10 mV and +10 mV at each edge, so q rises after the edge at
* 350 ns and falls after the one at 600 ns. The first edge settles the latch from its
* operating point. A 1 ns step reads the delays about 10 ps (1.3 %) short of a 10 ps step, at
* a fortieth of the CPU time.
.control
save clk s1 s2 vdd
tran 1n 0.8u
let half = v(vdd)[0] / 2
meas tran rise1 trig v(clk) val=$&half rise=1 td=300n targ v(s1) val=$&half rise=1 td=300n
meas tran fall1 trig v(clk) val=$&half rise=1 td=550n targ v(s1) val=$&half fall=1 td=550n
meas tran rise2 trig v(clk) val=$&half rise=1 td=300n targ v(s2) val=$&half rise=1 td=300n
meas tran fall2 trig v(clk) val=$&half rise=1 td=550n targ v(s2) val=$&half fall=1 td=550n
echo "delay_rise1 = $&rise1"
echo "delay_fall1 = $&fall1"
echo "delay_rise2 = $&rise2"
echo "delay_fall2 = $&fall2"
.endc
}

# OFFSET SEARCH
# A halving search in place of a ramp: in a window between decisions the input moves by a
# step that halves every period, down after a high decision and up after a low one. The step
# is a current into a 1 F capacitor, gated by a window that stays clear of the clock edges.
# It stops halving at 20 uV, because a latch left to resolve a few microvolts can stall the
# transient, and the offset is the mean input over the last two periods.
set blocks_offset {
* OPTIONS
.param vcm1='0.625*vdd' first_step=20m last_step=20u

* FORCE
vsup vdd 0 {vdd}
ven en 0 {vdd}
.include @DIR@/clock.spi
.include @DIR@/ticks.spi
rclk clk_src clk 100
cclk clk 0 50f
vcm cm 0 {vcm1}
vwindow window 0 pulse(0 1 140n 5n 5n 50n 250n)
bstep 0 search i = v(window) / 55n * max({first_step} * exp(-0.693147 * (time - 167.5n) / 250n), {last_step}) * (v(q) > v(vdd) / 2 ? -1 : 1)
csearch search 0 1
eplus in_plus cm search 0 0.5
eminus in_minus cm search 0 -0.5
rsp in_plus inp 10k
rsn in_minus inn 10k
csp inp 0 50f
csn inn 0 50f

* DUT
xdut vdd 0 clk en inp inn q qb comparator
cq q 0 10f
cqb qb 0 10f

* MEASURE
.control
save search q
tran 1n 4.2u
meas tran offset avg v(search) from=3.65u to=4.15u
meas tran dither pp v(search) from=3.65u to=4.15u
echo "offset = $&offset"
echo "dither = $&dither"
.endc
}

# samples is the number of mismatch runs for the comparator's offset sigma, with seeds 1 to
# samples; with none the model gets no sigma.
proc model_parameters {samples} {
    global dir root blocks_comparators blocks_offset dac1 dac2
    set start [clock milliseconds]
    set model [dict create]

    # CLOCK
    # The bench clock's own edges, 20 periods long for the comparator runs
    if {[catch {exec tclsh [file join $root benches clock.tcl] [file join $dir clock.spi] 20} message]} {
        blocks_fail "the clock for the comparator runs was not written: $message"
    }
    blocks_ticks [file join $dir ticks.spi] 20

    # INT1
    # With x2 held, int1 integrates its own offset, so the input is trimmed until x1 sits near
    # zero before the AC runs linearise it. The noise is taken at the same operating point and
    # averaged over the band as a power. ngspice has no periodic noise, so it is an estimate.
    set trim [blocks_trim int1_trim blocks_int1_deck vtrim {v(x1p) - v(x1n)} 1e-3 40e-6]
    set step 10e-6
    set measure [string map [list @LOW@ [expr {$trim - $step}] @HIGH@ [expr {$trim + $step}] @STEP@ $step] {
op
let x1 = v(x1p) - v(x1n)
let vg = (v(xint1.vgp) + v(xint1.vgn)) / 2
echo "x1 = $&x1"
echo "vg = $&vg"
dc vtrim @LOW@ @HIGH@ @STEP@
let x1 = v(x1p) - v(x1n)
let gain = (x1[2] - x1[0]) / (2 * @STEP@)
echo "dc_gain = $&gain"
noise v(x1p, x1n) vtrim dec 20 20 20k
setplot noise2
let density = inoise_total / sqrt(20k - 20)
echo "noise_density = $&density"
}]
    foreach {excitation name} {ac_in input ac_dac dac1 ac_x2 x2} {
        append measure [string map [list @EXCITATION@ $excitation @NAME@ $name] {
alterparam ac_in=0
alterparam ac_dac=0
alterparam ac_x2=0
alterparam @EXCITATION@=1
reset
ac dec 20 500 50k
let x1 = v(x1p) - v(x1n)
let ends = (v(dp_rc) - v(dn_rc)) / 2
wrdata @DIR@/int1_@NAME@.txt x1
wrdata @DIR@/int1_@NAME@_ends.txt ends
}]
    }
    blocks_int1_deck int1 $trim $measure
    set int1 [blocks_read int1 {x1 vg dc_gain noise_density}]
    set fit [blocks_tekra first-order input=$dir/int1_input.txt dac1=$dir/int1_dac1.txt:$dir/int1_dac1_ends.txt \
        x2=$dir/int1_x2.txt]
    puts "int1_trim_mv = [expr {$trim * 1e3}]"
    puts "int1_x1_mv = [expr {[dict get $int1 x1] * 1e3}]"
    puts "int1_ota_input_cm_v = [dict get $int1 vg]"
    puts "int1_dc_gain = [dict get $int1 dc_gain]"
    puts "int1_misfit_pct = [dict get $fit misfit_pct]"
    dict set model beta1 [dict get $fit gain_input]
    dict set model a11 [dict get $fit pole]
    dict set model a12 [dict get $fit gain_x2]
    dict set model noise_density [dict get $int1 noise_density]

    # DAC LEVELS
    # The DAC levels are the fit's, from the same block run at this corner.
    if {![info exists dac1] || ![info exists dac2]} {
        blocks_fail "the DAC levels of the fit are missing"
    }
    dict set model gamma1 [expr {[dict get $fit gain_dac1] * $dac1}]

    # INT2
    # The Gm curve is read with x2 held, and x1 made by int1 from a sweep of its input trim, so
    # that gmc sees the common mode that the OTA gives with the swing. The trim sweep reaches
    # about 0.45 V of x1 through the int1 DC gain, and the fit takes plus and minus 0.3 V. The
    # curve from ideal sources at vcm1 plus and minus half of x1 is printed beside it.
    set reach [expr {0.45 / abs([dict get $int1 dc_gain])}]
    set measure [string map [list @LOW@ [expr {$trim - $reach}] @HIGH@ [expr {$trim + $reach}] \
        @STEP@ [expr {$reach / 150}]] {
dc vtrim @LOW@ @HIGH@ @STEP@
let x1 = v(x1p) - v(x1n)
let current = i(vhold)
wrdata @DIR@/int2_gm.txt x1 current
}]
    blocks_int1_deck int2_gm $trim $measure "vhold x2p x2n 0"
    set gm [blocks_tekra driven-gm-curve $dir/int2_gm.txt --span 0.3]
    set vg [dict get $int1 vg]
    blocks_int2_deck $vg 1 int2_gm_ideal 0 {
dc vx1 -0.3 0.3 0.01
let current = i(vhold)
wrdata @DIR@/int2_gm_ideal.txt current
}
    set ideal [blocks_tekra gm-curve $dir/int2_gm_ideal.txt]
    set trim [blocks_trim int2_trim [list blocks_int2_deck $vg 0] vx1 {v(x2p) - v(x2n)} 0.5e-3 10e-6]
    blocks_int2_deck $vg 0 int2 $trim {
op
let x2 = v(x2p) - v(x2n)
echo "x2 = $&x2"
alterparam ac_x2=1
reset
ac dec 20 500 50k
let x2 = v(x2p) - v(x2n)
wrdata @DIR@/int2_x2.txt x2
alterparam ac_x2=0
alterparam ac_x1=1
reset
ac dec 20 500 50k
let x2 = v(x2p) - v(x2n)
wrdata @DIR@/int2_x1.txt x2
}
    set int2 [blocks_read int2 {x2}]
    set leak [blocks_tekra first-order current=$dir/int2_x2.txt]
    set small [blocks_tekra first-order x1=$dir/int2_x1.txt]
    set c2 [expr {1.0 / [dict get $leak gain_current]}]
    puts "int2_trim_mv = [expr {$trim * 1e3}]"
    puts "int2_x2_mv = [expr {[dict get $int2 x2] * 1e3}]"
    puts "int2_c2_f = $c2"
    puts "int2_gm_misfit_pct = [dict get $gm misfit_pct]"
    puts "int2_gm_offset_a = [dict get $gm offset_current]"
    puts "int2_gm_g1_s = [dict get $gm g1]"
    puts "int2_gm_ideal_g1_s = [dict get $ideal g1]"
    puts "int2_gm_ideal_c3 = [dict get $ideal c3]"
    puts "int2_misfit_pct = [dict get $leak misfit_pct]"
    puts "int2_beta2_ac = [dict get $small gain_x1]"
    dict set model beta2 [expr {[dict get $gm g1] / $c2}]
    dict set model c3 [dict get $gm c3]
    dict set model a22 [dict get $leak pole]
    dict set model gamma2 [expr {$dac2 / $c2}]

    # COMPARATORS
    simulate comparators $blocks_comparators
    set delays [blocks_read comparators {delay_rise1 delay_fall1 delay_rise2 delay_fall2}]
    dict for {name value} $delays {
        puts "comparator_${name}_s = $value"
    }
    dict set model comparator_delay_s [expr {([dict get $delays delay_rise1] + [dict get $delays delay_fall1]) / 2}]

    simulate offset $blocks_offset
    dict set model comparator_offset_v [dict get [blocks_read offset {offset}] offset]
    if {$samples > 0} {
        set offsets {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            blocks_simulate_with [blocks_mismatch_header $seed] offset_seed_$seed $blocks_offset
            set offset [dict get [blocks_read offset_seed_$seed {offset}] offset]
            puts "comparator_offset_seed_${seed}_v = $offset"
            lappend offsets $offset
        }
        set spread [blocks_tekra spread -- {*}$offsets]
        puts "comparator_offset_mean_v = [dict get $spread mean]"
        dict set model comparator_sigma_v [dict get $spread sigma]
    }

    # PARAMETERS
    dict for {name value} $model {
        puts "model_$name = $value"
    }
    puts "blocks_wall_s = [expr {([clock milliseconds] - $start) / 1000.0}]"
    return $model
}
