# cal_sar constraints
current_design cal_sar

# 32 MHz clock
set clock_period 31.25
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# enable and reset
# Both are asynchronous to clk. The 2 ns budget keeps the release of the clear bounded, and
# their hold and removal checks are cut because the synchroniser absorbs the release.
set_input_delay -clock clk -max 2.0 [get_ports {en rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# loaded code
# LOAD and CODE_IN come from the receiver's controller, set before EN rises and asynchronous to clk.
# LOAD passes a flop before the mode is taken, and CODE_IN is read once, at the edge where AEN rises,
# which comes at least two periods after EN, so both get the budget of EN.
set_input_delay -clock clk -max 2.0 [get_ports {load code_in[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {load code_in[*]}]
set_false_path -hold -from [get_ports {load code_in[*]}]

# comparator decision
# The comparator is strobed by cmp_clk at the falling edge and holds its decision until the next
# strobe, so cmp arrives half a period plus a 5 ns decision budget after the rising edge.
set_input_delay -clock clk -max [expr { $clock_period / 2 + 5.0 }] [get_ports cmp]
set_input_delay -clock clk -min [expr { $clock_period / 2 }] [get_ports cmp]

# switch drivers
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
