# Busro calibration constraints

# Core clock
# The period sits well above the fastest trial clock (about 1.6 MHz at code 0).
set period 400.0
create_clock -name clk_core -period $period [get_ports clk_core]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Derates, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_core]
set_input_delay {*}$outside [expr {0.2 * $period}] [get_ports trim_in*]
set_output_delay {*}$outside [expr {0.2 * $period}] [all_outputs]

# Asynchronous inputs into their first synchroniser stage
# A bound of one tenth of the period keeps the wires to the synchronisers short, and the
# hold check is dropped because these inputs have no relation to clk_core.
set async_inputs [get_ports {clk_ref rst_n en start load}]
set_input_delay -clock clk_core 0 $async_inputs
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $async_inputs
set_false_path -hold -from $async_inputs
