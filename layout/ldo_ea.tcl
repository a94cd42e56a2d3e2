# ldo_ea layout

source [file join [file dirname [info script]] common.tcl]

# Rows from the bottom. Each entry: instance, kind, finger width, length,
# fingers, the nets of source, drain, gate and body, and optionally up or
# down. Kinds are n and p (5 V devices) and l (1.8 V pfet_01v8_lvt, whose well
# sits on VIN). Sources sit on the even strips, drains on the odd ones. By
# default source, drain and body leave downward and the gate upward, into the
# channels between rows. With up or down, terminals on the boost detector's
# nodes leave that way and all others the other way, so that those nodes
# share one short channel: their capacitance sets the boost's delay.
set ea_rows {
    {
        {m27 n 1 0.5 1 VSS ib_ea enb_hv VSS}
        {m28 n 1 0.5 1 VSS ncas enb_hv VSS}
        {m46 n 1 0.5 1 VSS clamp_ref enb_hv VSS}
        {m53 n 1 0.5 1 VSS dis_n enb_hv VSS}
        {m43 n 1 0.5 1 VSS clamp_mid clamp_mid VSS}
        {m42 n 8 0.5 2 clamp_mid clamp_ref clamp_ref VSS}
        {m50 n 4 0.5 1 VSS dis_n dis_n VSS}
        {m51 n 10 0.5 20 VSS VOUT dis_n VSS}
        {m13 n 4 1 1 fold_ref mirror ncas VSS}
        {m14 n 4 1 1 fold_fb gate ncas VSS}
        {m5 n 4 1 1 ncas_drop ncas ncas VSS}
    }
    {
        {m11a n 2 4 2 VSS fold_ref ib_ea VSS}
        {m12a n 2 4 2 VSS fold_fb ib_ea VSS}
        {m11b n 2 4 2 VSS fold_ref ib_ea VSS}
        {m12b n 2 4 2 VSS fold_fb ib_ea VSS}
        {m11c n 2 4 2 VSS fold_ref ib_ea VSS}
        {m12c n 2 4 2 VSS fold_fb ib_ea VSS}
        {m11d n 2 4 2 VSS fold_ref ib_ea VSS}
        {m12d n 2 4 2 VSS fold_fb ib_ea VSS}
        {m11e n 2 4 2 VSS fold_ref ib_ea VSS}
        {m12e n 2 4 2 VSS fold_fb ib_ea VSS}
        {m1 n 2 4 2 VSS ib_ea ib_ea VSS}
        {m2 n 2 4 2 VSS pbias ib_ea VSS}
        {m6 n 2 4 2 VSS pcas ib_ea VSS}
        {m60 n 4 16 4 VSS pvin ib_ea VSS}
    }
    {
        {dummy_l p 11.25 1 2 tail tail tail tail}
        {m9a p 11.25 1 2 tail fold_ref vref tail}
        {m10a p 11.25 1 2 tail fold_fb fb tail}
        {m10b p 11.25 1 2 tail fold_fb fb tail}
        {m9b p 11.25 1 2 tail fold_ref vref tail}
        {m9c p 11.25 1 2 tail fold_ref vref tail}
        {m10c p 11.25 1 2 tail fold_fb fb tail}
        {m10d p 11.25 1 2 tail fold_fb fb tail}
        {m9d p 11.25 1 2 tail fold_ref vref tail}
        {dummy_r p 11.25 1 2 tail tail tail tail}
    }
    {
        {m47 n 6 0.5 4 VSS dis_p boost_dn VSS up}
        {m39 n 6 0.5 4 VSS gate boost_dn VSS up}
        {m45 n 4 2 1 boost_dn VIN clamp_ref VSS up}
        {m40 n 1 0.5 1 VSS boost_dn enb_hv VSS up}
        {m38 n 1 0.5 1 VSS boost_dn boost_dn VSS up}
        {m29 n 1 0.5 1 VSS boost enb_hv VSS up}
        {m44 n 4 0.5 1 boost VIN clamp_ref VSS up}
        {m23 n 1 0.5 1 VSS boost boost VSS up}
        {m24 n 1 0.5 16 VSS boost_p boost VSS up}
    }
    {
        {m59 n 4 1 2 VSS boost_dn pair_fb VSS down}
        {m63 l 3.75 4 4 VIN boost_dn pvin VIN down}
        {m61 l 4 4 1 VIN pvin pvin VIN down}
        {m62 l 4.3 4 12 VIN boost pvin VIN down}
        {m58 n 2 0.5 8 boost_n boost ncas VSS down}
        {m33 p 1 0.5 1 VAUX boost_p en_hv VAUX down}
        {m25 p 2 0.5 1 VAUX boost_p boost_p VAUX down}
        {m26 p 2 0.5 20 boost_source gate boost_p VAUX down}
        {m36 p 2 0.5 20 VAUX boost_source pbias VAUX down}
        {m35 p 2 16 12 VAUX boost_p pbias VAUX down}
        {m55 n 4 1 1 VSS pair_fb pair_fb VSS down}
        {m56 n 4 1 1 VSS pair_ref_s pair_ref VSS down}
        {m65 n 2 0.5 8 pair_ref_s pair_ref ncas VSS down}
        {m57 n 4 1 6 VSS boost_n pair_ref VSS down}
        {m21a p 10 1 2 tail_boost pair_fb fb tail_boost down}
        {m20a p 10 1 2 tail_boost pair_ref vref tail_boost down}
        {m20b p 10 1 2 tail_boost pair_ref vref tail_boost down}
        {m21b p 10 1 2 tail_boost pair_fb fb tail_boost down}
        {m21c p 10 1 2 tail_boost pair_fb fb tail_boost down}
        {m20c p 10 1 2 tail_boost pair_ref vref tail_boost down}
        {m20d p 10 1 2 tail_boost pair_ref vref tail_boost down}
        {m21d p 10 1 2 tail_boost pair_fb fb tail_boost down}
    }
    {
        {m8 p 2 4 16 VAUX tail pbias VAUX}
        {m19 p 2 4 12 VAUX tail_boost pbias VAUX}
        {m17a p 2 4 2 VAUX load_ref mirror VAUX}
        {m18a p 2 4 2 VAUX load_fb mirror VAUX}
        {m18b p 2 4 2 VAUX load_fb mirror VAUX}
        {m17b p 2 4 2 VAUX load_ref mirror VAUX}
        {m3 p 2 4 2 VAUX pbias pbias VAUX}
        {m4 p 2 4 2 VAUX ncas pbias VAUX}
    }
    {
        {m15 p 8 1 1 load_ref mirror pcas VAUX}
        {m16 p 8 1 1 load_fb gate pcas VAUX}
        {m7 p 8 1 1 pcas_drop pcas pcas VAUX}
        {m54 p 2 16 2 VAUX dis_p pbias VAUX}
        {m41 p 1 20 1 VAUX clamp_ref pbias VAUX}
        {m48 p 4 0.5 2 VAUX dis_p dis_p VAUX}
        {m49 p 4 0.5 2 VAUX dis_n dis_p VAUX}
        {m30 p 1 0.5 1 VAUX pbias en_hv VAUX}
        {m31 p 1 0.5 1 VAUX pcas en_hv VAUX}
        {m32 p 1 0.5 1 VAUX mirror en_hv VAUX}
        {m52 p 1 0.5 1 VAUX dis_p en_hv VAUX}
        {m64 p 1 0.5 1 VIN pvin en_hv VIN}
    }
}

# Detector nodes, in their order from the channel's edges inward
set ea_local {boost boost_dn boost_p boost_source}

# Nets labelled for probes after extraction
set ea_labels {boost boost_dn boost_p boost_source boost_n pair_fb pair_ref pvin}

# Device kinds: generator, ring tap inset, gate bar offset, row margin, gap
# to the next well, shift of the ring tie, and how far the diffusion sits
# below the cell's centre without bottom gate contacts
set ea_kinds {
    n {nfet_g5v0d10v5 0.325 0.16 2.58 1.0 0.0 0.155}
    p {pfet_g5v0d10v5 0.475 0.205 3.08 2.6 0.0 0.175}
    l {pfet_01v8_lvt 0.265 0.205 2.58 2.6 0.03 0.175}
}

# The detector's devices have no bottom gate contacts and contacts on half
# of each strip, which take 2.5 to 4 fF off each detector node.
set ea_detector_params {botc 0 viadrn 50 viasrc 50}

# Ports on the spine, east edge; mirror last, next to Cmirror
set ea_ports {VSS VAUX VIN VOUT gate vref fb ib_ea en_hv enb_hv}

proc terminal_way {way term net} {
    global ea_local
    if {$way eq ""} {
        return [expr {$term eq "g" ? "up" : "down"}]
    }
    if {$net in $ea_local} { return $way }
    return [expr {$way eq "up" ? "down" : "up"}]
}

# Strips, vias and stubs of one generated device. Returns the stubs as
# {net x y direction}.
proc mos_wiring {entry bounds} {
    lassign $entry name kind w l nf net_s net_d net_g net_b way
    foreach term {s d g b} {
        set dir($term) [terminal_way $way $term [set net_$term]]
    }
    lassign [dict get $::ea_kinds $kind] model inset pad_lo - - shift drop
    set pitch [expr {$l + 0.29}]
    set xc [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set yc [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    if {$way ne ""} { set yc [expr {$yc - $drop}] }
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set yo [expr {$w >= 4 ? 1.0 : ($w >= 2 ? 0.5 : 0.25)}]
    set stubs {}

    # sources up to a met3 strap, drains each on its own stub
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$i % 2 == 0} {
            via_stack $x [expr {$yc + $yo}] [expr {$nf > 1 ? 3 : 2}]
        } else {
            via_stack $x [expr {$yc - $yo}] 2
            lappend stubs [list $net_d $x [expr {$yc - $yo}] $dir(d)]
        }
    }
    if {$nf > 1} {
        set last [expr {$x0 + 2 * ($nf / 2) * $pitch}]
        rect metal3 [expr {$x0 - 0.3}] [expr {$yc + $yo - 0.3}] [expr {$last + 0.3}] [expr {$yc + $yo + 0.3}]
    }
    lappend stubs [list $net_s $x0 [expr {$yc + $yo}] $dir(s)]

    # gate bar over the top pads, via to the west of the first strip
    set y1 [expr {$yc + $w / 2.0 + $pad_lo}]
    set xg [expr {$x0 - 0.8}]
    set xf [expr {$x0 + ($nf - 0.5) * $pitch}]
    rect metal1 [expr {$xg - 0.23}] $y1 [expr {$xf + 0.23}] [expr {$y1 + 0.23}]
    rect metal1 [expr {$xg - 0.23}] $y1 [expr {$xg + 0.23}] [expr {$y1 + 0.44}]
    set yg [expr {$y1 + 0.22}]
    rect via1 [expr {$xg - 0.13}] [expr {$yg - 0.13}] [expr {$xg + 0.13}] [expr {$yg + 0.13}]
    rect metal2 [expr {$xg - 0.25}] [expr {$yg - 0.25}] [expr {$xg + 0.25}] [expr {$yg + 0.25}]
    lappend stubs [list $net_g $xg $yg $dir(g)]

    # body ring tie on its east column
    # The 1.8 V ring sits closer to the last strip, so its via and stub move
    # east off the ring's centre to clear that strip's pad.
    set xr [expr {[lindex $bounds 2] - $inset}]
    rect viali [expr {$xr - 0.085}] [expr {$yc - 0.13}] [expr {$xr + 0.085}] [expr {$yc + 0.13}]
    rect metal1 [expr {$xr - 0.2}] [expr {$yc - 0.2}] [expr {$xr + 0.2 + $shift}] [expr {$yc + 0.2}]
    set xr [expr {$xr + $shift}]
    rect via1 [expr {$xr - 0.13}] [expr {$yc - 0.13}] [expr {$xr + 0.13}] [expr {$yc + 0.13}]
    rect metal2 [expr {$xr - 0.2}] [expr {$yc - 0.2}] [expr {$xr + 0.2}] [expr {$yc + 0.2}]
    lappend stubs [list $net_b $xr $yc $dir(b)]
    return $stubs
}

# Detector nodes ahead of other nets, in their own order
proc local_first {nets} {
    global ea_local
    set first {}
    foreach net $ea_local { if {$net in $nets} { lappend first $net } }
    foreach net $nets { if {$net ni $ea_local} { lappend first $net } }
    return $first
}

# Tracks of each channel: nets reached from the row above at the top (/a),
# then nets reached from the row below (/b), so that no stub from above
# passes one from below. A net with both gets two tracks, joined at the east,
# or for a detector node at a free place between its own stubs.
proc channel_tracks {rows} {
    global ea_local
    set count [expr {[llength $rows] + 1}]
    set above [lrepeat $count {}]
    set below [lrepeat $count {}]
    for {set c 0} {$c < [llength $rows]} {incr c} {
        foreach entry [lindex $rows $c] {
            lassign $entry name kind w l nf net_s net_d net_g net_b way
            foreach term {s d g b} {
                set net [set net_$term]
                if {[terminal_way $way $term $net] eq "down"} {
                    lset above $c [lsort -unique [concat [lindex $above $c] $net]]
                } else {
                    set up [expr {$c + 1}]
                    lset below $up [lsort -unique [concat [lindex $below $up] $net]]
                }
            }
        }
    }
    lset above 0 [lsort -unique [concat [lindex $above 0] {ncas_drop VSS VAUX pcas_drop}]]
    set tracks {}
    for {set c 0} {$c < $count} {incr c} {
        set up [lindex $above $c]
        set down [lindex $below $c]
        set order {}
        foreach net [local_first $up] { lappend order $net/a }
        foreach net $down { if {$net ni $ea_local} { lappend order $net/b } }
        foreach net [lreverse $ea_local] { if {$net in $down} { lappend order $net/b } }
        lappend tracks $order
    }
    return $tracks
}

proc draw_ldo_ea {} {
    global ea_rows ea_ports ea_local ea_labels
    drc off

    # Start from an empty cell: load reads a stale ldo_ea.mag of an earlier
    # build, and new devices would be drawn over its old ones.
    file delete -force ldo_ea.mag
    load ldo_ea -force
    box 0 0 0 0
    set tracks [channel_tracks $ea_rows]

    # channel 0, then rows and channels upward; track y of each net per channel
    set y 0.0
    set track_y {}
    set rows_y {}
    set rows_h {}
    for {set c 0} {$c < [llength $tracks]} {incr c} {
        set order [lindex $tracks $c]
        set n [llength $order]
        set pitch 2.0
        foreach key $order {
            if {[file dirname $key] ni $ea_local} { set pitch 1.0 }
        }
        set yt [expr {$y + 1.0 + $n * $pitch}]
        foreach net $order {
            dict set track_y $c $net $yt
            set yt [expr {$yt - $pitch}]
        }
        set y [expr {$y + 2.0 + $n * $pitch + 1.0}]
        if {$c < [llength $ea_rows]} {
            lappend rows_y $y
            set height 0.0
            foreach entry [lindex $ea_rows $c] {
                lassign $entry name kind w
                set margin [lindex [dict get $::ea_kinds $kind] 3]
                set height [expr {max($height, $w + $margin)}]
            }
            lappend rows_h $height
            set y [expr {$y + $height + 1.0}]
        }
    }
    set y_top $y

    # bias resistors west of the rows, both chain ends at the bottom
    set stubs {}
    set res_y [lindex $rows_y 0]
    set res_x 0.0
    set chains {{ncas_drop VSS} {VAUX pcas_drop}}
    foreach ends $chains tag {a b} {
        for {set k 0} {$k < 6} {incr k} {
            set x [expr {$res_x + $k * 2.0}]
            device res_high_po_0p69 r$tag$k $x $res_y {l 51.9 guard 0}
            if {$k > 0} {
                set y1 [expr {$res_y + ($k % 2 ? 53.925 : 0.03)}]
                rect metal1 [expr {$x - 1.95}] $y1 [expr {$x + 0.64}] [expr {$y1 + 2.105}]
            }
        }
        foreach k {0 5} net $ends {
            set x [expr {$res_x + $k * 2.0 + 0.345}]
            via_stack $x [expr {$res_y + 1.08}] 2
            lappend stubs [list 0 $net/a $x [expr {$res_y + 1.08}] r$tag]
        }
        set res_x [expr {$res_x + 14.0}]
    }

    # device rows
    set x_east 0.0
    for {set c 0} {$c < [llength $ea_rows]} {incr c} {
        set row [lindex $ea_rows $c]
        set x [expr {$res_x + 2.0}]
        set gap 99.0
        foreach entry $row {
            lassign $entry name kind w l nf
            lassign [dict get $::ea_kinds $kind] model - - margin kind_gap
            set way [lindex $entry 9]

            # devices that face the channel above sit at the row's top
            set y_dev [lindex $rows_y $c]
            if {$way eq "up"} {
                set y_dev [expr {$y_dev + [lindex $rows_h $c] - $w - $margin}]
            }

            # wells of unlike kinds apart by the larger gap
            set x [expr {$x + max(0.0, $kind_gap - $gap)}]
            set gap $kind_gap
            set params [list w $w l $l nf $nf guard 1]
            if {$way ne ""} { lappend params {*}$::ea_detector_params }
            set bounds [device $model $name $x $y_dev $params]
            foreach stub [mos_wiring $entry $bounds] {
                lassign $stub net xs ys dir
                if {$dir eq "down"} {
                    lappend stubs [list $c $net/a $xs $ys $name]
                } else {
                    lappend stubs [list [expr {$c + 1}] $net/b $xs $ys $name]
                }
            }
            set x [expr {[lindex $bounds 2] + $gap}]
        }
        set x_east [expr {max($x_east, $x)}]
    }

    # spine: nets met in more than one channel, and the ports
    set seen {}
    set both {}
    foreach stub $stubs {
        lassign $stub c key
        set net [file dirname $key]
        dict lappend seen $net $c
        dict lappend both "$c $net" $key
    }
    set spine {}
    dict for {net channels} $seen {
        if {[llength [lsort -unique $channels]] > 1 || $net in $ea_ports} { lappend spine $net }
    }
    foreach net $ea_ports { if {$net ni $spine} { lappend spine $net } }
    set joins {}
    dict for {cn keys} $both {
        if {[llength [lsort -unique $keys]] > 1} { lappend joins $cn }
    }
    set join_x {}
    set per_channel {}
    foreach cn $joins {
        lassign $cn c net
        if {$net in $ea_local} continue
        dict incr per_channel $c
        dict set join_x $cn [expr {$x_east + [dict get $per_channel $c] * 0.8}]
    }
    set spine_x {}
    set k 0
    foreach net $spine {
        dict set spine_x $net [expr {$x_east + 16.0 + $k * 1.5}]
        incr k
    }

    # report stubs of different nets that would touch
    set spans {}
    foreach stub $stubs {
        lassign $stub c key xs ys name
        set yt [dict get $track_y $c $key]
        lappend spans [list [file dirname $key] $xs [expr {min($ys, $yt) - 0.25}] [expr {max($ys, $yt) + 0.25}] $name]
    }
    set spans [lsort -real -index 1 $spans]
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] n1 x1 a1 b1 d1
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            lassign [lindex $spans $j] n2 x2 a2 b2 d2
            if {$x2 - $x1 >= 0.54} break
            if {$n1 ne $n2 && $a1 < $b2 && $a2 < $b1} {
                puts "ldo_ea: stub clash $n1 ($d1) and $n2 ($d2) at x $x1"
            }
        }
    }

    # detector nodes: each join at a free place between its two tracks' stubs
    foreach cn $joins {
        lassign $cn c net
        if {$net ni $ea_local} continue
        set ya [dict get $track_y $c $net/a]
        set yb [dict get $track_y $c $net/b]
        set y1 [expr {min($ya, $yb) - 0.25}]
        set y2 [expr {max($ya, $yb) + 0.25}]
        set ranges {}
        foreach half {a b} {
            set xs [lmap stub $stubs {
                lassign $stub sc key x
                expr {$sc == $c && $key eq "$net/$half" ? $x : [continue]}
            }]
            lappend ranges [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
        lassign $ranges a1 a2 b1 b2
        set lo [expr {min(max($a1, $b1), min($a2, $b2))}]
        set hi [expr {max(max($a1, $b1), min($a2, $b2))}]
        set others [lmap span $spans {
            lassign $span n xs s1 s2
            expr {$s1 < $y2 && $y1 < $s2 ? $xs : [continue]}
        }]
        set found ""
        for {set k 0} {$k < 8000 && $found eq ""} {incr k} {
            set x [expr {($lo + $hi) / 2.0 + ($k + 1) / 2 * 0.05 * ($k % 2 ? 1 : -1)}]
            set free 1
            foreach xs $others {
                if {abs($xs - $x) < 0.55} { set free 0; break }
            }
            if {$free} { set found $x }
        }
        if {$found eq ""} { error "ldo_ea: no place to join $net in channel $c" }
        set found [expr {round($found * 200) / 200.0}]
        dict set join_x $cn $found
        lappend spans [list $net $found $y1 $y2 join]
    }

    # stubs down or up to their tracks
    set extent {}
    foreach stub $stubs {
        lassign $stub c key xs ys
        set yt [dict get $track_y $c $key]
        rect metal2 [expr {$xs - 0.2}] [expr {min($ys, $yt) - 0.25}] [expr {$xs + 0.2}] [expr {max($ys, $yt) + 0.25}]
        rect via2 [expr {$xs - 0.15}] [expr {$yt - 0.15}] [expr {$xs + 0.15}] [expr {$yt + 0.15}]
        if {[dict exists $extent "$c $key"]} {
            lassign [dict get $extent "$c $key"] a b
            dict set extent "$c $key" [list [expr {min($a, $xs)}] [expr {max($b, $xs)}]]
        } else {
            dict set extent "$c $key" [list $xs $xs]
        }
    }

    # tracks, their joins and their reach to the spine
    set spans {}
    set label_at {}
    dict for {ck span} $extent {
        lassign $ck c key
        set net [file dirname $key]
        lassign $span a b
        set yt [dict get $track_y $c $key]
        if {[dict exists $join_x "$c $net"]} {
            set xj [dict get $join_x "$c $net"]
            rect via2 [expr {$xj - 0.15}] [expr {$yt - 0.15}] [expr {$xj + 0.15}] [expr {$yt + 0.15}]
            set a [expr {min($a, $xj)}]
            set b [expr {max($b, $xj)}]
        }
        if {[dict exists $spine_x $net] && [string match */a $key] || [dict exists $spine_x $net] && ![dict exists $join_x "$c $net"]} {
            set b [dict get $spine_x $net]
            via3_at $b $yt
            dict lappend spans $net $yt
        }
        rect metal3 [expr {$a - 0.3}] [expr {$yt - 0.25}] [expr {$b + 0.3}] [expr {$yt + 0.25}]
        if {$net in $ea_labels && ![dict exists $label_at $net]} {
            dict set label_at $net [list [expr {$a - 0.25}] $yt]
        }
    }

    # names for probes, on one track of each net
    dict for {net at} $label_at {
        lassign $at x y
        box ${x}um ${y}um ${x}um ${y}um
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    set ::ea_label_at $label_at
    dict for {cn x} $join_x {
        lassign $cn c net
        set ya [dict get $track_y $c $net/a]
        set yb [dict get $track_y $c $net/b]
        rect metal2 [expr {$x - 0.2}] [expr {min($ya, $yb) - 0.25}] [expr {$x + 0.2}] [expr {max($ya, $yb) + 0.25}]
    }

    # mirror capacitor above the rows: top plates on mirror, bottoms on VIN
    set cap_x [expr {$res_x + 2.0}]
    set cap_y [expr {$y_top + 4.0}]
    device cap_mim_m3_1 cmirror0 $cap_x $cap_y {w 30 l 30}
    device cap_mim_m3_1 cmirror1 $cap_x [expr {$cap_y + 33.0}] {w 30 l 30}
    rect metal4 [expr {$cap_x + 5}] [expr {$cap_y + 0.4}] [expr {$cap_x + 25}] [expr {$cap_y + 63.0}]
    rect metal3 [expr {$cap_x + 2}] $cap_y [expr {$cap_x + 29}] [expr {$cap_y + 63.4}]
    set c [expr {[llength $ea_rows] - 1}]
    set ym [dict get $track_y $c mirror/a]
    set xm [lindex [dict get $extent "$c mirror/a"] 0]
    via3_at $xm $ym
    rect metal4 [expr {$xm - 0.3}] [expr {$ym - 0.3}] [expr {$xm + 0.3}] [expr {$cap_y - 1.6}]
    rect metal4 [expr {$cap_x + 5}] [expr {$cap_y - 2.6}] [expr {$xm + 0.3}] [expr {$cap_y - 1.6}]
    rect metal4 [expr {$cap_x + 5}] [expr {$cap_y - 2.6}] [expr {$cap_x + 7}] [expr {$cap_y + 1.0}]
    set xv [dict get $spine_x VIN]
    rect metal3 [expr {$cap_x + 29}] [expr {$cap_y + 45.0}] [expr {$xv + 0.3}] [expr {$cap_y + 49.0}]
    via3_at $xv [expr {$cap_y + 47.0}]
    rect metal4 [expr {$xv - 0.3}] $y_top [expr {$xv + 0.3}] [expr {$cap_y + 49.0}]

    # spine verticals on met4, ports at the top edge
    dict for {net x} $spine_x {
        set ys [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        set y1 [expr {[llength $ys] ? [tcl::mathfunc::min {*}$ys] : $y_top}]
        rect metal4 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y_top + 2.0}]
        if {$net in $ea_ports} {
            pin $net metal4 [expr {$x - 0.3}] [expr {$y_top + 1.0}] [expr {$x + 0.3}] [expr {$y_top + 2.0}]
        }
    }

    save ldo_ea
    writeall force
    return [list $spine_x [expr {$y_top + 2.0}]]
}

if {![info exists ::ldo_core_build]} {
    draw_ldo_ea
    check_and_write ldo_ea
}
