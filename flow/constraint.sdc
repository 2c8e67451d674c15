# ------------------------------------------------------------------------------
# constraint.sdc  controller timing at 10 MHz with a 5% derate
# ------------------------------------------------------------------------------

current_design burrid_ctrl

# Clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# Drivers and loads
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets, a fifth of the period
# RST_N and SLEEP assert asynchronously. Their release is timed from the same budget,
# as recovery and removal at the synchronisers' clears.
set budget [expr {0.2 * $period}]
set_input_delay  -clock clk -max $budget $inputs
set_input_delay  -clock clk -min 0.0     $inputs
set_output_delay -clock clk -max $budget $outputs
set_output_delay -clock clk -min 0.0     $outputs
