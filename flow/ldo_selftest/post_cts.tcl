# Timing repair after the tree

# budget the ports against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# repair setup and hold at both corners
repair_timing_helper

# legalise the repaired cells
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
