# ricochet_seq constraints
current_design ricochet_seq

# define the 20.48 MHz clock
set period 48.828
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# model the neighbours' drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {arst_n cmp}]
set_load 0.01 [all_outputs]

# derate by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# count budgets from the mean clock arrival at the registers
source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]

# The comparator output is stable from the start of slot s3 until the
# rising edge that registers it, a whole period later.
set_input_delay {*}$outside -max 0.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# The always-on synchroniser releases arst_n on the falling edge of the
# clock ahead of this block's tree, so its budget counts from the port.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports arst_n]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports arst_n]

# budget the outputs, which go to switch drivers that no register samples
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
