# ==============================================================================
# constraint.sdc  Virtual clock budgets for seslog_ctrl
# ==============================================================================

current_design seslog_ctrl

# Budget
set clock_period 10.0
set io_fraction  0.2
set io_delay     [expr {$clock_period * $io_fraction}]

# The decoder has no clock, so its paths are timed against a virtual clock
# that stands for the registers driving and sampling it.
create_clock -name vclk -period $clock_period

# Ports
set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
