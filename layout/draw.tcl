# Drawing procedures shared by the block layouts in layout/ (sourced by each BLOCK.tcl).
# Units are um; metal names are Magic's (m1..m5, metal6 for TopMetal1).

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts from metal lo up to metal hi at (x, y), each metal with a 0.4 um pad; a cut landing on a
# narrow device strip or gate bar is drawn without the metal1 pad
proc stack {x y lo hi {landing pad}} {
    for {set n $lo} {$n <= $hi} {incr n} {
        if {$n > $lo || $landing eq "pad"} {square m$n $x $y 0.2}
        if {$n < $hi} {square via$n $x $y 0.1}
    }
}

# an instance of a generated cell, centred on (x, y)
proc place {def name x y {orient 0}} {
    box 0 0 0 0
    getcell $def $orient
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc hline {layer x1 x2 y {w 0.3}} {rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]}
proc vline {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]}

# tap ring: diffusion 0.6 wide, a row of contacts, metal1 over it
proc ring {x1 y1 x2 y2 diff cont} {
    foreach {layer half} [list $diff 0.3 $cont 0.1 m1 0.3] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# a terminal to its metal3 track: via1 on the device, a minimum metal2 stub, via2 on the track
proc up {x y track} {
    square via1 $x $y 0.1
    vline m2 $x [expr {min($y, $track) - 0.15}] [expr {max($y, $track) + 0.15}] 0.2
    square via2 $x $track 0.1
}
proc track {x1 x2 y} {hline m3 [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] $y}

# a metal1 pad on a gate contact (whose metal alone is too small for a via), beyond the contact
# row at y edge; returns where its via goes
proc gate {x edge dir} {
    rect m1 [expr {$x - 0.25}] $edge [expr {$x + 0.25}] [expr {$edge + 0.3 * $dir}]
    return [expr {$edge + 0.15 * $dir}]
}

# a terminal down (or up) to a tap ring: via1 on the device, a metal2 stub, via1 on the ring
proc drop {x y ring} {
    square via1 $x $y 0.1
    vline m2 $x [expr {min($y, $ring) - 0.15}] [expr {max($y, $ring) + 0.15}] 0.2
    square via1 $x $ring 0.1
}


# a kit device from its generator, without the generator's own vias, centred on (x, y)
proc mos {type name x y args} {
    place [magic::gencell_makecell sg13g2::$type {*}$args viasrc 0 viadrn 0 viagate 0] $name $x $y
}

# a terminal strip of a small device, carried out sideways to a pad that takes a via
proc jog {x y dir} {
    rect m1 [expr {$x - 0.1 * $dir}] [expr {$y - 0.1}] [expr {$x + 0.7 * $dir}] [expr {$y + 0.1}]
    square m1 [expr {$x + 0.7 * $dir}] $y 0.2
    return [expr {$x + 0.7 * $dir}]
}

# a block drawn before, as a child at (x, y)
proc put {cell name x y} {
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

# a pin label on metal at a point
proc pin {text layer x y} {
    box $x $y $x $y
    label $text FreeSans 0.3 0 0 0 c $layer
}
