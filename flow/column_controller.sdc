# Phase clock, 5.2 MHz
set clk_period 192.3
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

# Derates for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers once the tree is built.
# The comparator decisions come from a latch strobed at the falling edge, so inputs get 60 %
# of the period. The reset is released by a synchroniser on the phase clock, and it clears the
# falling-edge strobe register too, so it must arrive within the first half of the phase.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_inputs [lsearch -all -inline -not -exact $inputs [get_ports rst_n]]
set_input_delay {*}$outside -max [expr {0.6 * $clk_period}] $data_inputs
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0 $outputs
