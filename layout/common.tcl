# layout helpers

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {kind name x y params} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    select cell $name
    set bounds [lmap v [box values] {magic::i2u $v}]
    select clear
    return $bounds
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# met1 pad, via1 and met2 pad; with top 3 also via2 and a met3 pad
proc via_stack {x y top} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top > 2} {
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc check_and_write {cell} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "$cell: magic drc [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "$cell: $why ([llength $boxes])" }
    gds write $cell.gds
    quit -noprompt
}
