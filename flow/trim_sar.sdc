# trim_sar at the 500 MHz trim clock
create_clock -name clk -period 2.0 [get_ports clk]

# The flow reads this file again once the clock tree is built (post_cts.tcl).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports dec]
set_load 0.01 [get_ports {code[*] strobe done}]

# Comparator loop
# The strobe rises on one clock edge and the search takes dec two edges later, so the loop through
# the strobe buffer, the comparator and the dec buffer has two periods. The comparator decides
# 1.22 ns after its strobe at ss_cold and 0.45 ns at ff_cold (comparator testbench, 8 mV), and the
# kit buffers on strobe and dec add about 0.2 ns. We give the strobe half a period to reach its
# port and count dec from there. Between the two edges the code registers hold, so dec is free to
# move, and hold is checked against the edge that raised the strobe.
set strobe_budget 1.0
set decision_max 1.4
set decision_min 0.5
set_output_delay -clock clk -max [expr {2.0 - $strobe_budget}] [get_ports strobe]
set_output_delay -clock clk -min 0.0 [get_ports strobe]
set_input_delay -clock clk -max [expr {$strobe_budget + $decision_max}] [get_ports dec]
set_input_delay -clock clk -min $decision_min [get_ports dec]
set_multicycle_path -setup 2 -from [get_ports dec]
set_multicycle_path -hold 1 -from [get_ports dec]

# code into the DAC's buffer cells, done to the IP's port
set_output_delay -clock clk -max 1.0 [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done}]

# rst_n is asynchronous: it clears the reset synchroniser, whose second stage releases the search.
set_false_path -from [get_ports rst_n]
