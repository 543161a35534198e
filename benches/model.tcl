# Builds the model in Verilator with the parameters of this corner and runs it once.

set model_names {beta1 BETA1 a11 A11 a12 A12 gamma1 GAMMA1 beta2 BETA2 c3 C3 a22 A22 gamma2 GAMMA2
    comparator_delay_s DELAY noise_density NOISE}

# One build a run, because Verilator fixes the parameters at elaboration. The record holds
# one line a period after ready.
proc model_run {name parameters settings} {
    global dir model_names root
    set values {}
    foreach {key parameter} $model_names {
        dict set values $parameter [dict get $parameters $key]
    }
    set values [dict merge $values $settings]
    set overrides [lmap {parameter value} $values {string cat -G $parameter = $value}]
    set build [file join $dir model_$name]
    set log [file join $dir model_$name.log]
    set sources [lmap file {model/tekra_run.sv model/tekra.sv rtl/sequencer.sv} {file join $root $file}]
    if {[catch {exec verilator --binary -j 1 --timing --top-module tekra_run -Mdir $build -o run \
            {*}$overrides {*}$sources > $log 2>@1} message]} {
        puts stderr "verilator on $name failed (see $log)"
        exit 1
    }
    set record [file join $dir model_$name.txt]
    if {[catch {exec [file join $build run] +record=$record >> $log 2>@1} message]} {
        puts stderr "model run $name failed (see $log)"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^model_state_peak_v = (\S+)$} $text -> peak]} {
        puts stderr "model run $name printed no state peak (see $log)"
        exit 1
    }
    puts "model_${name}_state_peak_v = $peak"
    return $record
}
