# ldo_pass layout

source [file join [file dirname [info script]] common.tcl]

proc pad {y end {length 4.221}} {
    if {$end eq "top"} {
        return [list [expr {$y + $length + 2.024}] [expr {$y + $length + 4.129}]]
    }
    return [list [expr {$y + 0.03}] [expr {$y + 2.135}]]
}

# Via each finger's strip onto its strap: sources to the lower, drains to the upper
proc strip_vias {x0 yc fingers pitch} {
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        set y_strip [expr {$i % 2 ? $yc + 0.75 : $yc - 4.25}]
        rect metal1 [expr {$x - 0.13}] $y_strip [expr {$x + 0.13}] [expr {$y_strip + 3.5}]
        rect via1 [expr {$x - 0.13}] [expr {$y_strip + 0.05}] [expr {$x + 0.13}] [expr {$y_strip + 3.45}]
    }
}

proc draw_ldo_pass {} {
    set rows 10
    set fingers 60
    set pitch 0.79
    set row_step 13.2

    drc off
    load ldo_pass -force
    box 0 0 0 0

    # pass array, one row of 60 fingers each
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $row_step}]
        set bounds [device nfet_g5v0d10v5 pass$r 0 $y {w 10 l 0.5 nf 60 guard 1}]
        set xc [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
        set yc [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
        set x0 [expr {$xc - $fingers / 2 * $pitch}]
        set x9 [expr {$x0 + $fingers * $pitch}]

        # drains up to the VIN strap, sources down to the VOUT strap
        strip_vias $x0 $yc $fingers $pitch
        rect metal2 [expr {$x0 - 6.0}] [expr {$yc - 4.25}] [expr {$x9 + 0.2}] [expr {$yc - 0.75}]
        rect metal2 [expr {$x0 - 0.2}] [expr {$yc + 0.75}] [expr {$x9 + 6.0}] [expr {$yc + 4.25}]

        # body ring to the VOUT strap
        set xr [expr {[lindex $bounds 0] + 0.325}]
        rect viali [expr {$xr - 0.085}] [expr {$yc - 4.0}] [expr {$xr + 0.085}] [expr {$yc - 1.0}]
        rect metal1 [expr {$xr - 0.2}] [expr {$yc - 4.25}] [expr {$xr + 0.2}] [expr {$yc - 0.75}]
        rect via1 [expr {$xr - 0.13}] [expr {$yc - 4.2}] [expr {$xr + 0.13}] [expr {$yc - 0.8}]

        # gate bars above and below the fingers, out to the gate bus
        set xg [expr {$x0 + $pitch / 2}]
        foreach side {1 -1} {
            set bar [lsort -real [list [expr {$yc + $side * 5.16}] [expr {$yc + $side * 5.39}]]]
            set pad [lsort -real [list [expr {$yc + $side * 5.16}] [expr {$yc + $side * 5.55}]]]
            set cut [lsort -real [list [expr {$yc + $side * 5.22}] [expr {$yc + $side * 5.48}]]]
            set stub [lsort -real [list [expr {$yc + $side * 5.2}] [expr {$yc + $side * 5.5}]]]
            set land [lsort -real [list [expr {$yc + $side * 5.0}] [expr {$yc + $side * 5.7}]]]
            set cut2 [lsort -real [list [expr {$yc + $side * 5.15}] [expr {$yc + $side * 5.55}]]]
            rect metal1 [expr {$xg - 0.23}] [lindex $bar 0] [expr {$x9 - $pitch / 2 + 0.23}] [lindex $bar 1]
            rect metal1 [expr {$xg - 0.22}] [lindex $pad 0] [expr {$xg + 0.22}] [lindex $pad 1]
            rect via1 [expr {$xg - 0.13}] [lindex $cut 0] [expr {$xg + 0.13}] [lindex $cut 1]
            rect metal2 -3.0 [lindex $stub 0] [expr {$xg + 0.2}] [lindex $stub 1]
            rect metal2 -3.0 [lindex $land 0] -1.5 [lindex $land 1]
            rect via2 -2.85 [lindex $cut2 0] -1.65 [lindex $cut2 1]
        }

        # straps into the VOUT and VIN busses
        rect metal2 -14.0 [expr {$yc - 4.25}] [expr {$x0 - 6.0}] [expr {$yc - 0.75}]
        rect via2 -13.8 [expr {$yc - 4.05}] -4.7 [expr {$yc - 0.95}]
        rect metal2 [expr {$x9 + 6.0}] [expr {$yc + 0.75}] [expr {$x9 + 11.0}] [expr {$yc + 4.25}]
        rect via2 [expr {$x9 + 1.7}] [expr {$yc + 0.95}] [expr {$x9 + 10.8}] [expr {$yc + 4.05}]
    }
    set top [expr {($rows - 1) * $row_step + 12.58}]

    # deep n-well under the array, its n-well ring on VIN
    set wx1 -3.4
    set wy1 -3.4
    set wx2 [expr {$x9 + 3.4}]
    set wy2 [expr {$top + 3.0}]
    rect dnwell [expr {$wx1 - 0.315}] [expr {$wy1 - 0.315}] [expr {$wx2 + 0.315}] [expr {$wy2 + 0.315}]
    set ring [dict merge $sky130::ruleset [dict create sub_type space guard_sub_type nwell \
        guard_sub_surround 0.63 plus_diff_type nsd plus_contact_type nsc]]
    set cx [expr {($wx1 + $wx2) / 2.0}]
    set cy [expr {($wy1 + $wy2) / 2.0}]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring [expr {$wx2 - $wx1}] [expr {$wy2 - $wy1}] $ring

    # tie the n-well ring to the VIN straps where they cross its east side
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$r * $row_step + 5.965}]
        rect viali [expr {$wx2 - 0.085}] [expr {$yc + 1.0}] [expr {$wx2 + 0.085}] [expr {$yc + 4.0}]
        rect metal1 [expr {$wx2 - 0.2}] [expr {$yc + 0.75}] [expr {$wx2 + 0.2}] [expr {$yc + 4.25}]
        rect via1 [expr {$wx2 - 0.13}] [expr {$yc + 0.8}] [expr {$wx2 + 0.13}] [expr {$yc + 4.2}]
    }

    # busses: gate and VOUT to the west, VIN to the east
    rect metal3 -3.0 -1.0 -1.5 [expr {$top + 0.5}]
    rect metal3 -14.0 -1.0 -4.5 [expr {$top + 0.5}]
    rect metal3 [expr {$x9 + 1.5}] -1.0 [expr {$x9 + 11.0}] [expr {$top + 0.5}]

    # Cp over the array, one column of four units
    set cap {w 30 l 30}
    set cap_x 8.5
    set cap_step 33.0
    for {set k 0} {$k < 4} {incr k} {
        device cap_mim_m3_1 cp$k $cap_x [expr {1.0 + $k * $cap_step}] $cap
    }

    # rest of Cp north of the array, the feed-forward pair in the top row
    set field_y [expr {$top + 6.0}]
    set ff_y [expr {$field_y + 3 * $cap_step}]
    set col_x {-4.0 29.0 62.0}
    set k 4
    for {set row 0} {$row < 4} {incr row} {
        foreach x $col_x col {0 1 2} {
            set y [expr {$field_y + $row * $cap_step}]
            if {$row == 3 && $col < 2} {
                device cap_mim_m3_1 cf$col $x $y {w 28 l 28}
            } else {
                device cap_mim_m3_1 cp$k $x $y $cap
                incr k
            }
        }
    }

    # Cp tops on met4 straps inside the top plates, bottoms on met3
    # Each unit ties its bottom plate to met4 along its east edge, so met4
    # crosses between units only in the gaps between rows.
    set gap_y [expr {$field_y + 30.9}]
    rect metal4 [expr {$cap_x + 5}] 1.4 [expr {$cap_x + 15}] [expr {$field_y + 30.0}]
    rect metal4 [expr {$cap_x + 15}] 1.4 [expr {$cap_x + 25}] [expr {1.0 + 3 * $cap_step + 30.0}]
    rect metal3 [expr {$cap_x + 2}] 1.0 [expr {$cap_x + 29}] [expr {$field_y + 1.0}]
    rect metal4 -3.0 60.0 [expr {$cap_x + 5}] 64.0
    rect via3 -2.9 60.2 -1.6 63.8
    foreach x $col_x rows {3 3 4} {
        set y2 [expr {$field_y + ($rows - 1) * $cap_step + 30.4}]
        rect metal4 [expr {$x + 5}] [expr {$field_y + 0.4}] [expr {$x + 25}] [expr {$y2 - 0.4}]
        rect metal4 [expr {$x + 5}] $gap_y [expr {$x + 25}] [expr {$gap_y + 1.2}]
        rect metal3 [expr {$x + 2}] $field_y [expr {$x + 29}] $y2
    }
    rect metal4 [expr {-4.0 + 5}] $gap_y [expr {62.0 + 25}] [expr {$gap_y + 1.2}]
    rect metal3 [expr {-4.0 + 2}] [expr {$field_y + 10}] [expr {62.0 + 29}] [expr {$field_y + 20}]

    # feed-forward pair: tops on VOUT through the gap above, bottoms on fb
    set ff_gap [expr {$ff_y + 28.9}]
    foreach x {-4.0 29.0} {
        rect metal4 [expr {$x + 5}] [expr {$ff_y + 0.4}] [expr {$x + 20}] [expr {$ff_gap + 1.2}]
    }
    rect metal4 -14.0 $ff_gap [expr {29.0 + 20}] [expr {$ff_gap + 1.2}]
    rect metal3 [expr {-4.0 + 2}] [expr {$ff_y + 10}] [expr {29.0 + 20}] [expr {$ff_y + 18}]

    # divider: 96 units in two rows with two dummies at each end
    set unit {l 4.221 guard 0}
    set res_pitch 2.0
    set res_x -12.0
    set row_y {-16.0 -27.0}
    for {set j 0} {$j < 52} {incr j} {
        foreach y $row_y side {a b} {
            device res_high_po_1p41 r$side$j [expr {$res_x + $j * $res_pitch}] $y $unit
        }
    }

    # serpentine: each unit joined to the next at alternate ends
    set ya [lindex $row_y 0]
    set yb [lindex $row_y 1]
    proc res_left {j} "expr {$res_x + \$j * $res_pitch + 0.05}"
    proc bridge {j1 j2 y end {left res_left} {width 1.31} {length 4.221}} {
        set span [pad $y $end $length]
        rect metal1 [$left $j1] [lindex $span 0] [expr {[$left $j2] + $width}] [lindex $span 1]
    }
    for {set k 1} {$k < 48} {incr k} {
        bridge [expr {$k + 1}] [expr {$k + 2}] $ya [expr {$k % 2 ? "top" : "bottom"}]
    }
    for {set k 49} {$k < 96} {incr k} {
        bridge [expr {97 - $k}] [expr {98 - $k}] $yb [expr {$k % 2 ? "bottom" : "top"}]
    }
    set fb_x [expr {[res_left 49] + 0.655}]
    rect metal1 [res_left 49] [lindex [pad $yb top] 0] [expr {[res_left 49] + 1.31}] [lindex [pad $ya bottom] 1]

    # dummies at both ends on VSS, with unit 96's free end
    foreach y $row_y {
        foreach {j1 j2} {0 1 50 51} {
            bridge $j1 $j2 $y top
            bridge $j1 $j2 $y bottom
        }
        rect metal1 [expr {[res_left 0] - 1.2}] [lindex [pad $y bottom] 0] [expr {[res_left 0] - 0.6}] [lindex [pad $y top] 1]
        rect metal1 [expr {[res_left 0] - 1.2}] [lindex [pad $y bottom] 0] [res_left 0] [lindex [pad $y bottom] 1]
        rect metal1 [expr {[res_left 0] - 1.2}] [lindex [pad $y top] 0] [res_left 0] [lindex [pad $y top] 1]
        rect metal1 [expr {[res_left 51] + 1.31}] [lindex [pad $y bottom] 0] [expr {[res_left 51] + 1.91}] [lindex [pad $y top] 1]
    }
    bridge 1 2 $yb top

    # taps up to the channel under the array
    set gap [expr {$res_pitch - 1.31}]
    foreach {name x y level} [list \
            fb [expr {[res_left 49] + 0.655}] -17.3 -2.5] {
        via_stack $x $y 2
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
        rect metal2 -20.0 [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
        set tap($name) $level
    }

    # VOUT into unit 1 and up to the feed-forward pair
    via_stack [expr {[res_left 2] + 0.655}] [expr {$ya + 1.08}] 3
    rect metal3 -14.0 [expr {$ya}] -4.5 [expr {$top + 0.5}]
    rect metal3 -14.0 $top -5.5 [expr {$ff_gap + 1.2}]
    rect via3 -13.8 [expr {$ff_gap + 0.1}] -5.7 [expr {$ff_gap + 1.1}]

    # fb up the west side into the pair's bottom plates
    rect metal2 -20.0 [expr {$tap(fb) - 0.2}] -19.4 [expr {$ff_y + 14.4}]
    rect metal2 -20.0 [expr {$ff_y + 13.6}] 28.4 [expr {$ff_y + 14.4}]
    rect metal2 26.0 [expr {$ff_y + 10}] 28.4 [expr {$ff_y + 18}]
    rect via2 26.2 [expr {$ff_y + 10.2}] 28.2 [expr {$ff_y + 17.8}]

    # power-good divider south of the rails: 86 units in two rows of 43, two dummies at each end
    # VOUT enters unit 1 at the top so that unit 43 leaves row c at the bottom, beside row d.
    set pg_unit {l 8.442 guard 0}
    set pg_len 8.442
    set pg_half 43
    set pg_pitch 1.3
    set pg_w 0.59
    set pg_rows {-89.0 -104.6}
    set pg_last [expr {$pg_half + 3}]
    for {set j 0} {$j <= $pg_last} {incr j} {
        foreach y $pg_rows side {c d} {
            device res_high_po_0p69 r$side$j [expr {$res_x + $j * $pg_pitch}] $y $pg_unit
        }
    }
    set yc [lindex $pg_rows 0]
    set yd [lindex $pg_rows 1]
    proc pg_left {j} "expr {$res_x + \$j * $pg_pitch + 0.05}"
    proc pg_bridge {j1 j2 y end} "bridge \$j1 \$j2 \$y \$end pg_left $pg_w $pg_len"
    for {set k 1} {$k < $pg_half} {incr k} {
        pg_bridge [expr {$k + 1}] [expr {$k + 2}] $yc [expr {$k % 2 ? "bottom" : "top"}]
    }
    for {set k [expr {$pg_half + 1}]} {$k < 2 * $pg_half} {incr k} {
        set j [expr {2 * $pg_half + 1 - $k}]
        pg_bridge $j [expr {$j + 1}] $yd [expr {$k % 2 ? "top" : "bottom"}]
    }
    set j [expr {$pg_half + 1}]
    rect metal1 [pg_left $j] [lindex [pad $yd top $pg_len] 0] [expr {[pg_left $j] + $pg_w}] [lindex [pad $yc bottom $pg_len] 1]

    # its dummies on VSS, with unit 86's free end
    set pg_east [expr {[pg_left $pg_last] + $pg_w}]
    foreach y $pg_rows {
        foreach {j1 j2} [list 0 1 [expr {$pg_last - 1}] $pg_last] {
            pg_bridge $j1 $j2 $y top
            pg_bridge $j1 $j2 $y bottom
        }
        rect metal1 [expr {[pg_left 0] - 1.2}] [lindex [pad $y bottom $pg_len] 0] [pg_left 0] [lindex [pad $y bottom $pg_len] 1]
        rect metal1 [expr {[pg_left 0] - 1.2}] [lindex [pad $y top $pg_len] 0] [pg_left 0] [lindex [pad $y top $pg_len] 1]
    }
    pg_bridge 1 2 $yd bottom
    # bars down both ends, across the two rows, and up to the VSS rail
    foreach x [list [expr {[pg_left 0] - 0.9}] [expr {$pg_east + 0.3}]] {
        rect metal1 [expr {$x - 0.3}] [lindex [pad $yd bottom $pg_len] 0] [expr {$x + 0.3}] [lindex [pad $yc top $pg_len] 1]
        via_stack $x [expr {$yd + 6.3}] 3
        rect metal3 [expr {$x - 0.3}] [expr {$yd + 6.0}] [expr {$x + 0.3}] -71.5
    }

    # VOUT into unit 1 on met4, over the rails from the VOUT bus
    set x [expr {[pg_left 2] + $pg_w / 2}]
    set y [expr {$yc + $pg_len + 3.08}]
    via_stack $x $y 3
    via3_at $x $y
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] -15.0
    via3_at $x -15.5

    # taps up to met2 tracks between the divider and the rails
    set pg_gap [expr {$pg_pitch - $pg_w}]
    foreach {name unit level} {pg_rise 41 -75.0 pg_fall 35 -75.8} {
        set x [expr {[pg_left [expr {$unit + 2}]] - $pg_gap / 2}]
        set y [expr {$yc + 1.08}]
        via_stack $x $y 2
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
        rect metal2 -20.0 [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
        set tap($name) $level
    }

    # gate clamp M5 under the divider: drains and gates on gate, sources on VIN
    set bounds [device nfet_g5v0d10v5 clamp 38.0 -50.0 {w 10 l 0.5 nf 20 guard 1}]
    set xc [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set yc [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    set x0 [expr {$xc - 10 * $pitch}]
    strip_vias $x0 $yc 20 $pitch
    rect metal2 [expr {$x0 - 0.2}] [expr {$yc - 4.25}] [expr {$x9 + 11.0}] [expr {$yc - 0.75}]
    rect via2 [expr {$x9 + 1.7}] [expr {$yc - 4.05}] [expr {$x9 + 10.8}] [expr {$yc - 0.95}]
    rect metal2 -3.0 [expr {$yc + 0.75}] [expr {$x0 + 20 * $pitch + 0.2}] [expr {$yc + 4.25}]
    rect via2 -2.85 [expr {$yc + 0.95}] -1.65 [expr {$yc + 4.05}]
    set xg [expr {$x0 + $pitch / 2}]
    rect metal1 [expr {$xg - 0.23}] [expr {$yc + 5.16}] [expr {$x0 + 19.5 * $pitch + 0.23}] [expr {$yc + 5.39}]
    rect metal1 [expr {$xg - 0.22}] [expr {$yc + 5.16}] [expr {$xg + 0.22}] [expr {$yc + 5.55}]
    rect via1 [expr {$xg - 0.13}] [expr {$yc + 5.22}] [expr {$xg + 0.13}] [expr {$yc + 5.48}]
    rect metal2 [expr {$xg - 0.2}] [expr {$yc + 4.0}] [expr {$xg + 0.2}] [expr {$yc + 5.5}]
    set clamp_x $xc
    set clamp_y $yc

    # hold inverter and gate pull-down south of the clamp
    set small {}
    foreach {kind name x w} {nfet_g5v0d10v5 pulldown 4.0 4 nfet_g5v0d10v5 hold_n 9.0 1 pfet_g5v0d10v5 hold_p 14.0 2} {
        set bounds [device $kind $name $x -64.0 [list w $w l 0.5 nf 1 guard 1]]
        set xc [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
        set yc [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
        dict set small $name [list $xc $yc $w [lindex $bounds 0] [lindex $bounds 2]]
    }

    # rails along the south edge, busses down to them
    set rail_vin {-70.0 -67.5}
    set rail_vss {-74.0 -71.5}
    rect metal3 -22.0 [lindex $rail_vin 0] [expr {$x9 + 11.0}] [lindex $rail_vin 1]
    rect metal3 -22.0 [lindex $rail_vss 0] 93.0 [lindex $rail_vss 1]
    rect metal3 [expr {$x9 + 1.5}] [lindex $rail_vin 0] [expr {$x9 + 11.0}] 0.0
    rect metal3 -3.0 -63.0 -1.5 0.0
    rect metal3 86.0 [lindex $rail_vss 0] 93.0 [expr {$field_y + 5.0}]

    # small devices: strips at 0.395 either side, gate via above, ring tie
    proc gate_via {xc yc w top} {
        set yg [expr {$yc + $w / 2.0 + 0.38}]
        rect metal1 [expr {$xc - 0.23}] [expr {$yc + $w / 2.0 + 0.16}] [expr {$xc + 0.23}] [expr {$yc + $w / 2.0 + 0.6}]
        rect via1 [expr {$xc - 0.13}] [expr {$yg - 0.13}] [expr {$xc + 0.13}] [expr {$yg + 0.13}]
        rect metal2 [expr {$xc - 0.25}] [expr {$yg - 0.25}] [expr {$xc + 0.25}] [expr {$yg + 0.25}]
        if {$top > 2} {
            rect via2 [expr {$xc - 0.15}] [expr {$yg - 0.15}] [expr {$xc + 0.15}] [expr {$yg + 0.15}]
            rect metal3 [expr {$xc - 0.3}] [expr {$yg - 0.3}] [expr {$xc + 0.3}] [expr {$yg + 0.3}]
        }
        return $yg
    }
    proc ring_tie {xring xstrip yc} {
        rect viali [expr {$xring - 0.085}] [expr {$yc - 0.13}] [expr {$xring + 0.085}] [expr {$yc + 0.13}]
        rect metal1 [expr {min($xring, $xstrip) - 0.115}] [expr {$yc - 0.2}] [expr {max($xring, $xstrip) + 0.115}] [expr {$yc + 0.2}]
    }
    proc down_to {x y rail} {
        via_stack $x $y 2
        rect metal2 [expr {$x - 0.25}] [expr {[lindex $rail 0] + 0.2}] [expr {$x + 0.25}] $y
        rect via2 [expr {$x - 0.15}] [expr {[lindex $rail 0] + 0.6}] [expr {$x + 0.15}] [expr {[lindex $rail 1] - 0.6}]
    }
    set y_run -55.0
    lassign [dict get $small pulldown] xc yc w left right
    down_to [expr {$xc - 0.395}] $yc $rail_vss
    ring_tie [expr {$left + 0.325}] [expr {$xc - 0.395}] [expr {$yc + 1.0}]
    via_stack [expr {$xc + 0.395}] $yc 3
    rect metal3 -3.0 [expr {$yc - 0.3}] [expr {$xc + 0.695}] [expr {$yc + 0.3}]
    set hold_y [gate_via $xc $yc $w 3]
    set hold_x $xc
    lassign [dict get $small hold_n] xc yc w left right
    down_to [expr {$xc - 0.395}] $yc $rail_vss
    ring_tie [expr {$left + 0.325}] [expr {$xc - 0.395}] [expr {$yc + 0.3}]
    set run_n [list $xc [gate_via $xc $yc $w 2]]
    set jump_x [expr {$xc + 0.395}]
    lassign [dict get $small hold_p] xc yc w left right
    down_to [expr {$xc + 0.395}] $yc $rail_vin
    ring_tie [expr {$right - 0.475}] [expr {$xc + 0.395}] [expr {$yc + 0.6}]
    set run_p [list $xc [gate_via $xc $yc $w 2]]
    set jump_y -62.5
    rect metal1 [expr {$jump_x - 0.115}] [expr {$jump_y - 0.2}] [expr {$xc - 0.395 + 0.115}] [expr {$jump_y + 0.2}]

    # hold from the inverter's drains to the pull-down's gate
    set mid [expr {($jump_x + $xc - 0.395) / 2.0}]
    via_stack $mid $jump_y 3
    rect metal3 [expr {$mid - 0.3}] [expr {$jump_y - 0.3}] [expr {$mid + 0.3}] [expr {$hold_y + 1.5}]
    rect metal3 [expr {$hold_x - 0.3}] [expr {$hold_y + 0.9}] [expr {$mid + 0.3}] [expr {$hold_y + 1.5}]
    rect metal3 [expr {$hold_x - 0.3}] [expr {$hold_y - 0.3}] [expr {$hold_x + 0.3}] [expr {$hold_y + 1.5}]

    # run_lv to both gates
    foreach gate [list $run_n $run_p] {
        lassign $gate x y
        rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y_run + 0.25}]
    }
    rect metal2 -22.0 [expr {$y_run - 0.25}] [expr {[lindex $run_p 0] + 0.25}] [expr {$y_run + 0.25}]

    # dummies onto VSS: west pair down to the rail, east pair into the VSS bus
    set west [expr {[res_left 0] - 0.9}]
    rect metal1 [expr {$west - 0.3}] [lindex [pad $yb bottom] 0] [expr {$west + 0.3}] [lindex [pad $ya top] 1]
    via_stack $west [expr {$yb + 4.2}] 3
    rect metal3 [expr {$west - 0.3}] -66.5 [expr {$west + 0.3}] [expr {$yb + 4.2}]
    rect via2 [expr {$west - 0.15}] -66.3 [expr {$west + 0.15}] -65.7
    rect metal2 [expr {$west - 0.25}] [expr {[lindex $rail_vss 0] + 0.2}] [expr {$west + 0.25}] -65.5
    rect via2 [expr {$west - 0.15}] [expr {[lindex $rail_vss 0] + 0.6}] [expr {$west + 0.15}] [expr {[lindex $rail_vss 1] - 0.6}]
    foreach y $row_y {
        via_stack [expr {[res_left 51] + 1.61}] [expr {$y + 4.2}] 3
    }

    # clamp body ring onto VSS from its south side
    set yring [expr {$clamp_y - 5.965}]
    rect viali [expr {$clamp_x - 0.13}] [expr {$yring - 0.085}] [expr {$clamp_x + 0.13}] [expr {$yring + 0.085}]
    down_to $clamp_x $yring $rail_vss

    # ports on the west edge
    pin VIN metal3 -22.0 [lindex $rail_vin 0] -20.0 [lindex $rail_vin 1]
    pin VSS metal3 -22.0 [lindex $rail_vss 0] -20.0 [lindex $rail_vss 1]
    pin run_lv metal2 -22.0 [expr {$y_run - 0.25}] -20.0 [expr {$y_run + 0.25}]
    foreach name {fb pg_rise pg_fall} {
        pin $name metal2 -22.0 [expr {$tap($name) - 0.2}] -20.0 [expr {$tap($name) + 0.2}]
    }
    rect metal3 -22.0 30.0 -14.0 40.0
    pin VOUT metal3 -22.0 30.0 -20.0 40.0
    rect metal4 -22.0 70.0 -1.5 74.0
    rect via3 -2.9 70.2 -1.6 73.8
    pin gate metal4 -22.0 70.0 -20.0 74.0

    save ldo_pass
    writeall force
}

if {![info exists ::ldo_core_build]} {
    draw_ldo_pass
    check_and_write ldo_pass
}
