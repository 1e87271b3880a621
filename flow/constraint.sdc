# ------------------------------------------------------------------------------
# constraint.sdc  kc_control clocks, ports, crossings and derates
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set reference_period 20.0
set divider_period   6.667
set io_fraction      0.2

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name reference -period $reference_period [get_ports reference]

# The ring's fastest band at vmid + 0.15 V, 1.8 GHz at fast, reaches 150 MHz after N = 12
create_clock -name divider -period $divider_period [get_ports div_vdd]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set register_inputs [get_ports {reg_address[*] reg_write reg_write_data[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {reference div_vdd reset_n reg_address[*] reg_write reg_write_data[*]}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets on the reference clock
# ------------------------------------------------------------------------------

set outside [at_mean_arrival reference]
set io_delay [expr {$reference_period * $io_fraction}]

set_input_delay  {*}$outside -max $io_delay $register_inputs
set_input_delay  {*}$outside -min 0.0       $register_inputs
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0.0       [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Gray count, divided reference, lost toggle and its echo cross through two
# flip-flops; each path keeps a bound of one divider period and has no hold check
set_max_delay -ignore_clock_latency $divider_period -from [get_clocks divider] -to [get_clocks reference]
set_max_delay -ignore_clock_latency $divider_period -from [get_clocks reference] -to [get_clocks divider]
set_false_path -hold -from [get_clocks divider] -to [get_clocks reference]
set_false_path -hold -from [get_clocks reference] -to [get_clocks divider]

# reference_missing reaches locked and reg_read_data as a live status bit that
# the reader samples on the reference, so its bound is one reference period
set_max_delay -ignore_clock_latency $reference_period -from [get_clocks divider] -to [all_outputs]

# reset_n asserts asynchronously and is released through two flip-flops in each domain
set_max_delay $divider_period -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
