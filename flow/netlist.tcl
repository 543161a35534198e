#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build sequencer]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cells [file join $kit spice sg13g2_stdcell.spice]
set rtl [file join $root rtl sequencer.sv]

set ports {clk en rst comp_en park ready}
set inputs {clk en}
set outputs {rst comp_en park ready}
set output_buffer sg13g2_buf_2

file mkdir $build

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc net_name {name} {
    set name [string trim $name]
    set name [string trimleft $name \\]
    return [string map {[ _ ] "" . _} $name]
}

# SYNTHESIS
set ::env(TMPDIR) /tmp
set ::env(SEQUENCER_LIBERTY) $liberty
set ::env(SEQUENCER_RTL) $rtl
set ::env(SEQUENCER_VERILOG) [file join $build sequencer.v]
exec yosys -q -l [file join $build yosys.log] -c [file join $root flow synth.tcl] >@ stdout 2>@ stderr

# KIT PORT ORDER
set text [string map {"\n+" " "} [slurp $cells]]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_order($cell) [regexp -all -inline {\S+} $pins]
    }
}

# GATE NETLIST
set verilog [slurp $::env(SEQUENCER_VERILOG)]
if {[regexp {\massign\M} $verilog]} {
    error "sequencer.v has assign statements; the converter expects cells only"
}
set instances {}
set pattern {(sg13g2_\w+)\s+(\\?\S+)\s*\(([^;]*)\);}
foreach {-> cell name body} [regexp -all -inline $pattern $verilog] {
    if {![info exists pin_order($cell)]} {
        error "$cell has no subcircuit in $cells"
    }
    array unset connection
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
        set connection([string toupper $pin]) [net_name $net]
    }
    set connection(VDD) vdd
    set connection(VSS) vss
    set nets {}
    foreach pin $pin_order($cell) {
        set pin [string toupper $pin]
        if {![info exists connection($pin)]} {
            error "$cell [net_name $name] leaves $pin open"
        }
        set net $connection($pin)
        if {$net in $outputs} {
            set net ${net}_core
        }
        lappend nets $net
    }
    lappend instances "X[net_name $name] $nets $cell"
}

set lines [list ".subckt sequencer vdd vss $ports"]
lappend lines {*}$instances
foreach port $outputs {
    lappend lines "Xbuffer_$port $port ${port}_core vdd vss $output_buffer"
}
lappend lines ".ends sequencer"
spit [file join $build sequencer.spice] "[join $lines \n]\n"

# COSIMULATION MODEL
set width_in [llength $inputs]
set width_out [llength $outputs]
# d_cosim hands the first node of a vector to its most significant bit
set in_list [join $inputs ", "]
set out_list [join $outputs ", "]
set wrapper "`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic \[[expr {$width_in - 1}]:0\] inputs,
    output logic \[[expr {$width_out - 1}]:0\] outputs
);
  logic [join $inputs ", "];
  logic [join $outputs ", "];

  // Start with en low for an instant, as a supply ramp would, so that the flops leave X.
  initial begin
    {$in_list} = '0;
    #0.001 {$in_list} = inputs;
  end
  always @(inputs) {$in_list} = inputs;

  assign outputs = {$out_list};
  sequencer core (.*);
endmodule
"
spit [file join $build sequencer_cosim.sv] $wrapper
set vvp [file join $build sequencer_cosim.vvp]
exec iverilog -g2012 -o $vvp -s sequencer_cosim [file join $build sequencer_cosim.sv] $rtl >@ stdout 2>@ stderr

set digital_in [lmap port $inputs {string cat $port _digital}]
set digital_out [lmap port $outputs {string cat $port _digital}]
set analog_out [lmap port $outputs {string cat $port _logic}]
set lines [list ".subckt sequencer vdd vss $ports"]
lappend lines "Asense \[$inputs\] \[$digital_in\] sequencer_sense"
lappend lines "Artl \[$digital_in\] \[$digital_out\] sequencer_rtl"
lappend lines "Adrive \[$digital_out\] \[$analog_out\] sequencer_drive"
foreach port $outputs {
    lappend lines "Xbuffer_$port $port ${port}_logic vdd vss $output_buffer"
}
# One threshold at mid-supply. Between two thresholds the bridge outputs an unknown level, and
# in Verilog both 0 to x and x to 1 are rising edges, so the RTL would count every edge twice.
lappend lines ".model sequencer_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)"
# ngspice lowers the case of sim_args, so the path is given from the project root, where the
# benches start ngspice.
lappend lines ".model sequencer_rtl d_cosim(simulation=\"ivlng\" sim_args=\[\"build/sequencer/sequencer_cosim.vvp\"\])"
lappend lines ".model sequencer_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)"
lappend lines ".ends sequencer"
spit [file join $build sequencer_cosim.spice] "[join $lines \n]\n"

puts "wrote [file join $build sequencer.spice] ([llength $instances] cells) and [file join $build sequencer_cosim.spice]"
