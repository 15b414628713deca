# ==============================================================================
# constraint.sdc : cmd_logic timing at the 32.768 kHz clock
# ==============================================================================

current_design cmd_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# clk is din[1] of the cosimulation pin map
set clock_period  30517.578
set io_fraction   0.2

create_clock -name clk -period $clock_period [get_ports {din[1]}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports {din[1]}]]

set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_load         0.005 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

# 5 % on every delay, late paths slower and early paths faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95
