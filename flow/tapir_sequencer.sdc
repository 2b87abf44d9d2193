# tapir_sequencer at 16 MHz
current_design tapir_sequencer

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Boundary
set inputs [get_ports {start n[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_max_fanout 8 [current_design]

# Port budgets
# start and n come from, and the outputs go to, registers on clk outside the block, so their
# delays count from the mean clock arrival at our registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Asynchronous inputs
# osc_ref and osc_sense are free-running oscillators, each taken in by its own two-stage
# synchroniser on both clock edges. rst_n clears the reset synchroniser at once and is released
# through it, so no path from these ports has a timing relation with clk.
set_false_path -from [get_ports {osc_ref osc_sense rst_n}]
