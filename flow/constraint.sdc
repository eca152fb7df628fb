# ------------------------------------------------------------------------------
# constraint.sdc     timing constraints of sar_control
# ------------------------------------------------------------------------------

current_design sar_control

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 16.667 [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {en decision}]

# en clears every register asynchronously and is synchronised before any
# register leaves its cleared state.
set_false_path -from [get_ports en]

# The decision follows cmp_clk, which rises with the falling clock edge. The
# comparator and its clock buffer are given 7 ns of the 8.3 ns half cycle.
set_input_delay -clock clk -clock_fall -max 7.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports decision]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# An array driver input inverter (0.3 and 0.6 um wide) and its wire, estimated
set_load 0.005 [all_outputs]

# cmp_clk is the clock itself behind an AND gate and has no output delay
set control_outputs [get_ports {track pre[*] polp[*] poln[*] data[*] valid}]
set_output_delay -clock clk -max 3.333 $control_outputs
set_output_delay -clock clk -min 0.0   $control_outputs
