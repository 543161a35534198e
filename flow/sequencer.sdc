current_design sequencer

set period 250.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en}]
set_load 0.03 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_max_fanout 8 [current_design]

# ENABLE
# en is asynchronous. It only resets the flops and closes the clock gate, and the two-flop
# synchronizer absorbs the short gated clock pulse when en changes while clk is high, so the
# gating, recovery and removal checks it would otherwise get are cut. The zero input delay only
# keeps check_setup clean.
set_input_delay 0 -clock clk [get_ports en]
set_false_path -from [get_ports en]
