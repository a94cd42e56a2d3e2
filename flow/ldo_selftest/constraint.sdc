# ldo_selftest constraints

# define the tester clock, 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pg is asynchronous to clk and has no period. It is made a clock only so
# that the timer sees drop_event, the flop clocked by the fall of pg that
# catches a glitch of any width, and so that the crossings below are bounded.
create_clock -name pg -period 100 [get_ports pg]

# set the tester's drive and load
set inputs [get_ports start]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pg rst_n start}]
set_load 0.01 $outputs

# derate cells and nets by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# propagate the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# budget the ports against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 $outputs
set_output_delay {*}$outside -min 0 $outputs

# pg into clk: pg_meta and drop_meta are the first stages of two-flop
# synchronisers, so the wire is bounded to a tenth of the period and hold is
# not checked.
set_max_delay 10 -ignore_clock_latency -from [get_clocks pg] -to [get_clocks clk]
set_false_path -hold -from [get_clocks pg] -to [get_clocks clk]

# clk into pg: armed is the data and drop_hold the asynchronous clear of
# drop_event. A fall of pg right at a change of either may or may not be
# caught, and a fall that lasts is seen through pg_sync as well, so these
# paths are only bounded, and hold and removal are not checked.
set_max_delay 10 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks pg]
set_false_path -hold -from [get_clocks clk] -to [get_clocks pg]

# rst_n is an asynchronous reset with no synchroniser and no input delay,
# since no clock edge launches it. Its release is bounded across the reset
# tree instead of timed to an edge, and removal is not checked.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
