# ldo_core layout

set ::ldo_core_build 1
set here [file dirname [info script]]
source [file join $here common.tcl]

# Draw every cell afresh, not over the .mag of an earlier build
foreach cell {ldo_core ldo_pass ldo_ea} { file delete -force $cell.mag }
source [file join $here ldo_pass.tcl]
source [file join $here ldo_ea.tcl]

# Pins of ldo_pass on its west edge, in its own coordinates
set pass_pins {
    VIN     {metal3 -70.0 -67.5}
    VSS     {metal3 -74.0 -71.5}
    VOUT    {metal3 30.0 40.0}
    gate    {metal4 70.0 74.0}
    run_lv  {metal2 -55.25 -54.75}
    fb      {metal2 -2.7 -2.3}
    pg_rise {metal2 -75.2 -74.8}
    pg_fall {metal2 -76.0 -75.6}
}

# Nets that join the two cells, west to east in the channel
set shared {VSS VIN VOUT gate}

# Ports of the core taken from the amplifier's spine, as named there
set ea_only {VAUX vref fb_ea:fb ib_ea en_hv enb_hv}

lassign [draw_ldo_ea] spine_x spine_top
draw_ldo_pass

load ldo_core -force
drc off

# amplifier at the origin, pass stage east of it, bottoms aligned
set ea_east [expr {[tcl::mathfunc::max {*}[dict values $spine_x]] + 1.0}]
set channel_x [expr {$ea_east + 3.0}]
set pass_x [expr {$channel_x + 2.0 * [llength $shared] + 25.0}]
set pass_y 74.0
box 0um 0um 0um 0um
getcell ldo_ea child 0 0 parent 0um 0um
identify xea
box 0um 0um 0um 0um
getcell ldo_pass child 0 0 parent ${pass_x}um ${pass_y}um
identify xpass

# shared nets: up the spine, east above the amplifier, down the channel
set k 0
foreach net $shared {
    set x_spine [dict get $spine_x $net]
    set y_over [expr {$spine_top + 80.0 + 2.0 * $k}]
    set x_down [expr {$channel_x + 2.0 * $k}]
    lassign [dict get $pass_pins $net] layer y1 y2
    rect metal4 [expr {$x_spine - 0.3}] [expr {$spine_top - 1.0}] [expr {$x_spine + 0.3}] [expr {$y_over + 0.5}]
    via3_at $x_spine $y_over
    rect metal3 [expr {$x_spine - 0.3}] [expr {$y_over - 0.5}] [expr {$x_down + 0.3}] [expr {$y_over + 0.5}]
    via3_at $x_down $y_over
    rect metal4 [expr {$x_down - 0.5}] [expr {$pass_y + $y1}] [expr {$x_down + 0.5}] [expr {$y_over + 0.5}]
    if {$layer eq "metal4"} {
        rect metal4 [expr {$x_down - 0.5}] [expr {$pass_y + $y1}] [expr {$pass_x - 20.0}] [expr {$pass_y + $y2}]
    } else {
        rect via3 [expr {$x_down - 0.3}] [expr {$pass_y + $y1 + 0.2}] [expr {$x_down + 0.3}] [expr {$pass_y + $y2 - 0.2}]
        rect metal3 [expr {$x_down - 0.5}] [expr {$pass_y + $y1}] [expr {$pass_x - 20.0}] [expr {$pass_y + $y2}]
    }
    incr k
}

# core ports: shared ones and the pass stage's own on its pins
dict for {net pin} $pass_pins {
    lassign $pin layer y1 y2
    pin $net $layer [expr {$pass_x - 22.0}] [expr {$pass_y + $y1}] [expr {$pass_x - 20.0}] [expr {$pass_y + $y2}]
}
foreach item $ea_only {
    lassign [split $item :] name net
    if {$net eq ""} { set net $name }
    set x [dict get $spine_x $net]
    pin $name metal4 [expr {$x - 0.3}] [expr {$spine_top - 1.0}] [expr {$x + 0.3}] $spine_top
}

# Label the amplifier's probe nets again in the top cell, on a patch of
# their track, since the flat extraction names a label of a subcell by its
# instance (xea.boost).
dict for {net at} $ea_label_at {
    lassign $at x y
    rect metal3 [expr {$x - 0.05}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
    box ${x}um ${y}um ${x}um ${y}um
    label $net FreeSans 0.3 0 0 0 c metal3
}

save ldo_core
writeall force
check_and_write ldo_core
