# Routed timing at one Liberty corner

# check the inputs
if {![info exists ::env(FLOW_CORNER)]} {
    puts stderr "timing.tcl: FLOW_CORNER is not set"
    exit 1
}
foreach name {FLOW_ODB FLOW_LIBERTY FLOW_SPEF FLOW_SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts stderr "timing.tcl: $name is not set or names no file"
        exit 1
    }
}

# load the routed block
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# The SDC budgets the ports against the built tree, so it is read after the
# parasitics.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Set the derate here as well, so that the figures hold it whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# write the report
set_cmd_units -time ns
puts "corner $::env(FLOW_CORNER)"
report_units
check_setup -verbose
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end"
