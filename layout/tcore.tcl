# tcore: the transconductor core, drawn. Run by `make layout`; writes build/layout/tcore.gds.
# Devices come from the kit's Magic generators; every wire is drawn here. Units are um.

drc off
set build [file normalize build/layout]
file mkdir $build
source [file join [file dirname [info script]] draw.tcl]

# ---- ota_gm (A3, A4), drawn once ----
# Rows from the top: PMOS on vdd (bias, tail source, output source, power-down switches), the
# input pair in its own well on tail, the NMOS mirror, the second stage and power-down NMOS,
# Rz. Cc stands on the left beside the output trunk. Local origin: the first pair unit.
load ota

# input pair: 16 units of 35/6, M1 (A) and M2 (B), interdigitated ABBAABBA then its mirror with
# the devices swapped, BAABBAAB: each centroid at the centre (units 7.5 on average), and the row
# ends on M1 at the left and on M2 at the right, so an edge shift falls on both devices alike
# (design review W3). A dummy unit D stands outside each end, gate, source and drain on tail (its
# own well's node), so it carries nothing and LVS drops it.
set pattern DABBAABBABAABBAABD
for {set i -1} {$i < 17} {incr i} {
    set x [expr {7.0 * $i}]
    set kind [string index $pattern [expr {$i + 1}]]
    mos sg13_hv_pmos U$i $x 0 w 35 l 6 nf 1
    stack [expr {$x + 3.19}] 8 1 2 bare
    if {$kind eq "A"} {
        stack [expr {$x - 3.19}] 0 1 2 bare
        stack $x [gate $x 17.64 1] 1 2 bare
    } elseif {$kind eq "B"} {
        stack [expr {$x - 3.19}] -8 1 2 bare
        stack $x [gate $x -17.64 -1] 1 2 bare
    } else {
        # dummy: drain up to the tail line too, the gate pad strapped to the source strip in metal1
        stack [expr {$x - 3.19}] 8 1 2 bare
        gate $x 17.64 1
        rect m1 [expr {$x - 0.25}] 17.64 [expr {$x + 3.29}] 17.94
        rect m1 [expr {$x + 3.09}] 16.5 [expr {$x + 3.29}] 17.94
    }
}
hline m2 -12 117 8 0.8
hline m2 -3.5 102.2 0 0.8
hline m2 -3.5 102.2 -8 0.8
hline m2 -2 118 17.79 0.4
hline m2 -2 118 -17.79 0.4
ring -12 -20 117 20 hvnsd hvnsc
rect nwell -12.92 -20.92 117.92 20.92
stack -12 8 1 2
stack 117 8 1 2

# PMOS on vdd: sources up to the ring, the rest up to the channel above the well
mos sg13_hv_pmos MB 8 34 w 4 l 4 nf 1
mos sg13_hv_pmos MT 20 34 w 4 l 4 nf 1
mos sg13_hv_pmos M7 36 34 w 14 l 4 nf 2
mos sg13_hv_pmos MPU 52 34 w 0.5 l 0.5 nf 1
mos sg13_hv_pmos MIP 58 34 w 0.5 l 0.5 nf 1
ring 2 24.5 63 43.5 hvnsd hvnsc
rect nwell 1.08 23.58 63.92 44.42
set track {ib 45.5 tail 46.4 out 47.3 enb 48.2 en_h 49.1}
foreach {x y net} {5.81 34 ib 17.81 34 tail 31.62 34 out 40.38 34 out 51.56 34 ib 57.56 34 enb} {
    up $x $y [dict get $track $net]
}
foreach {x edge net} {8 36.14 ib 20 36.14 ib 33.81 41.14 ib 38.19 41.14 ib 52 34.39 en_h 58 34.39 en_h} {
    up $x [gate $x $edge 1] [dict get $track $net]
}
foreach x {10.19 22.19 36 52.44 58.44} {drop $x 34 43.5}
# the unused lower contacts of the small switches, too small alone
foreach x {52 58} {gate $x 33.61 -1}
track 5.81 118 45.5
track 17.81 112.5 46.4
track -8 40.38 47.3
track 57.56 114 48.2
track 52 115.5 49.1

# NMOS mirror: two 1/100 devices, gates joined between them, M3's drain on its gate
mos sg13_hv_nmos M3 52.5 -28 w 1 l 100 nf 1
mos sg13_hv_nmos M4 52.5 -31.5 w 1 l 100 nf 1
rect m1 10 -30.885 95 -28.615
rect m1 2.16 -28.1 2.7 -27.175
rect m1 0.45 -31.65 2.46 -31.35
hline m1 102.54 110 -28
hline m1 102.54 110 -31.5

# second stage and power-down NMOS; sources down to the ring, the rest up to their tracks
mos sg13_hv_nmos M6 20 -40 w 4 l 10 nf 1
mos sg13_hv_nmos MD1 40 -40 w 0.5 l 0.5 nf 1
mos sg13_hv_nmos MD2 48 -40 w 0.5 l 0.5 nf 1
mos sg13_hv_nmos MIN 56 -40 w 0.5 l 0.5 nf 1
ring -5 -23.5 110 -44.5 hvpsd hvpsc
set track {out -33.2 o1 -34.0 d1 -34.8 enb -35.6 en_h -36.4}
foreach {x y net} {14.81 -40 out 39.56 -40 d1 47.56 -40 o1 55.56 -40 enb} {
    up $x $y [dict get $track $net]
}
foreach {x edge net} {20 -37.86 o1 40 -39.61 enb 48 -39.61 enb 56 -39.61 en_h} {
    up $x [gate $x $edge 1] [dict get $track $net]
}
foreach x {25.19 40.44 48.44 56.44} {drop $x -40 -44.5}
foreach x {40 48 56} {gate $x -40.39 -1}
track -8 14.81 -33.2
track 0.6 47.56 -34.0
track 2.31 39.56 -34.8
track 40 114 -35.6
track 56 115.5 -36.4

# Rz: four 100 um units in series, o1 at the first, cz at the last
set rz [magic::gencell_makecell sg13g2::rppd w 0.5 l 100 m 1 nx 1 bar 0 guard 0 vias 0]
foreach k {0 1 2 3} {place $rz RZ$k 52.5 [expr {-48 - 0.9 * $k}] 90}
foreach {k x} {0 102.74 1 2.26 2 102.74} {
    rect m1 [expr {$x - 0.145}] [expr {-48 - 0.9 * $k + 0.23}] [expr {$x + 0.145}] [expr {-48 - 0.9 * ($k + 1) - 0.23}]
}

# trunks: d1 and o1 from the mirror to the pair, tail to its source, enb and en_h between rows,
# out from both stages to Cc
stack 2.31 -28.1 1 4 bare
stack 2.31 0 2 4
stack 2.31 -34.8 3 4
vline m4 2.31 -34.8 0 0.4
rect m1 0.45 -48.145 2.26 -47.855
stack 0.6 -48 1 4
stack 0.6 -31.5 1 4
stack 0.6 -8 2 4
stack 0.6 -34.0 3 4
vline m4 0.6 -48 -8 0.4
stack 112.5 8 2 4
stack 112.5 46.4 3 4
vline m4 112.5 8 46.4 0.4
foreach {x y1 y2} {114 -35.6 48.2 115.5 -36.4 49.1} {
    stack $x $y1 3 4
    stack $x $y2 3 4
    vline m4 $x $y1 $y2 0.4
}
stack -8 -33.2 3 4
stack -8 47.3 3 4
vline m4 -8 -33.2 47.3 0.4

# Cc: bottom plate (metal5) to out, top plate (TopMetal1) down to Rz's far end
place [magic::gencell_makecell sg13g2::cap_cmim w 60 l 60] CC -42.6 0
rect m5 -12.2 -1 -7.6 1
stack -8 0 4 5
rect metal6 -45.1 -37.5 -40.1 -29
rect m5 -43.4 -36.8 -41.8 -35.2
square via5 -42.6 -36 0.5
stack -42.6 -36 4 5
vline m4 -42.6 -51.5 -36 0.4
stack -42.6 -51.5 3 4
track -42.6 2.26 -51.5
vline m1 2.26 -50.7 -51.5
stack 2.26 -51.5 1 3

# ---- trim_sw: four switches, one a row ----
# Each row: the tz inverter (MI_N, MI_P) and the transmission gate (MN, MP) across segment i.
# Gates go up to the row's tz and tb tracks, sources and drains down to its t tracks; the t
# tracks reach the tap trunks on the left (t0 rightmost).
load trim
for {set i 0} {$i < 4} {incr i} {
    set y [expr {14.0 * $i}]
    set lo [expr {$y - 3.6}]
    set hi [expr {$y - 4.4}]
    set tz [expr {$y + 3.6}]
    set tb [expr {$y + 4.4}]
    mos sg13_hv_nmos MI${i}N 1.5 $y w 0.3 l 0.45 nf 1
    mos sg13_hv_nmos MN$i 7 $y w 2.5 l 0.45 nf 4
    mos sg13_hv_pmos MP$i 16 $y w 5 l 0.4 nf 4
    mos sg13_hv_pmos MI${i}P 22 $y w 0.6 l 0.4 nf 1

    # inverter tz -> tb
    up [jog 1.085 $y -1] $y $tb
    up [jog 22.39 $y 1] $y [expr {$y - 6.0}]
    up [jog 21.61 $y -1] $y $tb
    up [jog 1.915 $y 1] $y [expr {$y - 5.2}]
    up 1.5 [gate 1.5 [expr {$y + 0.29}] 1] $tz
    gate 1.5 [expr {$y - 0.29}] -1
    up 22 [gate 22 [expr {$y + 0.44}] 1] $tz
    gate 22 [expr {$y - 0.44}] -1

    # transmission gate: the four gate contacts of each device joined above and below
    foreach {x half edge net} {7 1.45 1.39 tz 16 1.35 2.64 tb} {
        rect m1 [expr {$x - $half}] [expr {$y + $edge}] [expr {$x + $half}] [expr {$y + $edge + 0.3}]
        rect m1 [expr {$x - $half}] [expr {$y - $edge}] [expr {$x + $half}] [expr {$y - $edge - 0.3}]
        up $x [expr {$y + $edge + 0.15}] [set $net]
    }
    foreach {x net} {5.34 hi 6.17 lo 7 hi 7.83 lo 8.66 hi 14.44 hi 15.22 lo 16 hi 16.78 lo 17.56 hi} {
        up $x $y [set $net]
    }
    track [expr {-4.0 - $i}] 17.56 $lo
    track [expr {-5.0 - $i}] 17.56 $hi
    track 0.385 20.91 $tb
    track 1.5 28 $tz
    track -1.5 2.615 [expr {$y - 5.2}]
    stack -1.5 [expr {$y - 5.2}] 1 3
    track 23.09 25.5 [expr {$y - 6.0}]
    stack 25.5 [expr {$y - 6.0}] 1 3
}
ring -1.5 -8 10 47.5 hvpsd hvpsc
ring 12.5 -8 25.5 47.5 hvnsd hvnsc
rect nwell 11.58 -8.92 26.42 48.42

load tcore_build

# ---- rppd array ----
# One letter a column. D dummy, A attenuator 3R, a attenuator R, M MRb1, B Rb1, N MRb2, C Rb2,
# X Ra. T and U stack the Ra trim chain (T: the 48 kOhm piece and six s units, U: nine s
# units), V is a dummy stack. Rb1 sits in MRb1 and Rb2 in MRb2 about the same centre.
set columns D[string repeat A 12][string repeat a 8][string repeat A 12]
foreach half {1 2} {append columns [string repeat M 10]B[string repeat M 20]B[string repeat M 10]}
append columns [string repeat N 10]C[string repeat N 10]XXXXDTUV

# each chain: first net, last net, the end it enters at
set chains {A {vout va top} a {va vref top} M {v4 iin top} B {n4 v4 top} N {v3 n4 top}
            C {n3 v3 bottom} X {vx a0 bottom} T {a0 tu bottom} U {tu n3 top}}
set pitch 0.9
set head 123.19
set row0 125.0
set unit [magic::gencell_makecell sg13g2::rppd w 0.5 l 245.9 m 1 nx 1 bar 0 guard 0 vias 0]
set piece [magic::gencell_makecell sg13g2::rppd w 0.5 l 94.25 m 1 nx 1 bar 0 guard 0 vias 0]
set short [magic::gencell_makecell sg13g2::rppd w 0.5 l 21.39 m 1 nx 1 bar 0 guard 0 vias 0]

proc x_of {col} {return [expr {$col * $::pitch}]}
proc other {end} {return [dict get {top bottom bottom top} $end]}

# terminals of every net: {column end}
set terms [dict create]
dict for {letter chain} $chains {
    lassign $chain first last end
    set net $first
    set n 0
    for {set col 0} {$col < [string length $columns]} {incr col} {
        if {[string index $columns $col] ne $letter} continue
        dict lappend terms $net [list $col $end]
        set end [other $end]
        set net $letter[incr n]
        dict lappend terms $net [list $col $end]
    }
    dict lappend terms $last {*}[dict get $terms $net]
    dict unset terms $net
}

# nets that leave the array on the right: to A3, A4, the trim switches, or a pin label
set leaving {v3 v4 vref n3 iin vx vout va n4}

# a net of two ends side by side is strapped at the heads; any other takes its own channel row
set rows {top {} bottom {}}
set straps {}
dict for {net list} $terms {
    lassign $list one two
    if {[llength $list] == 2 && [lindex $one 1] eq [lindex $two 1]
        && abs([lindex $one 0] - [lindex $two 0]) == 1 && $net ni $leaving} {
        lappend straps $one $two
        continue
    }
    foreach end {top bottom} {
        set cols {}
        foreach term $list {if {[lindex $term 1] eq $end} {lappend cols [lindex $term 0]}}
        if {$cols ne {}} {dict lappend rows $end [list $net $cols]}
    }
}

# units; a stacked column keeps {centre, head offset} of each unit from the bottom up
set last [expr {[string length $columns] - 1}]
set stacks {}
for {set col 0} {$col <= $last} {incr col} {
    set x [x_of $col]
    set letter [string index $columns $col]
    if {$letter ni {T U V}} {
        place $unit R$col $x 0
        continue
    }
    if {$letter eq "T"} {
        place $piece P$col $x -75.825
        set stack {{-75.825 47.365}}
        set count 6
        set step 25.25
    } else {
        set stack {}
        set count 9
        set step 28.06
    }
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set y [expr {112.255 - $k * $step}]
        place $short S${col}_$k $x $y
        lappend stack [list $y 10.935]
    }
    dict set stacks $col $stack
}

proc head_y {col end} {
    if {![dict exists $::stacks $col]} {return [expr {$end eq "top" ? $::head : -$::head}]}
    set stack [dict get $::stacks $col]
    if {$end eq "top"} {
        lassign [lindex $stack end] y h
        return [expr {$y + $h}]
    }
    lassign [lindex $stack 0] y h
    return [expr {$y - $h}]
}

proc row_y {end index} {
    set y [expr {$::row0 + $index * $::pitch}]
    return [expr {$end eq "top" ? $y : -$y}]
}

# heads joined side by side
foreach {one two} $straps {
    lassign $one a end
    lassign $two b
    set y [head_y $a $end]
    rect m1 [expr {[x_of [expr {min($a, $b)}]] - 0.23}] [expr {$y - 0.145}] \
            [expr {[x_of [expr {max($a, $b)}]] + 0.23}] [expr {$y + 0.145}]
}

# channel rows: a metal2 track, and a metal1 stub from each head down or up to it
set ring_x1 -2.0
set ring_x2 [expr {[x_of $last] + 2.0}]
set exit_x [expr {$ring_x2 + 2.0}]
set ends {}
foreach end {top bottom} {
    set index 0
    foreach row [dict get $rows $end] {
        lassign $row net cols
        set y [row_y $end $index]
        set xs {}
        foreach col $cols {
            set x [x_of $col]
            lappend xs $x
            set h [head_y $col $end]
            rect m1 [expr {$x - 0.23}] [expr {min($h, $y) - 0.2}] [expr {$x + 0.23}] [expr {max($h, $y) + 0.2}]
            stack $x $y 1 2
        }
        set x2 [expr {$net in $leaving ? $exit_x : [tcl::mathfunc::max {*}$xs]}]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        if {$net in $leaving} {dict lappend ends $net [list $x2 $y]}
        incr index
    }
    set ring_y($end) [row_y $end [expr {$index + 1}]]
}

# MRb1 and Rb1 stand on an n-well on vref (design review W2): with the resistor bodies on the
# substrate, MRb1's 1.85 pF to it acted on iin. The well spans every M and B column, from below the
# bottom heads to an n-tap strip above the top channel, where the substrate ring stood (the ring
# moves out by the well's tap enclosure and spacing); metal3 takes the tap to vref's channel row
# beyond the array's right edge. Every M and B unit sits alike on the well, so MRb1/Rb1 still match.
set wcols [lsearch -all -regexp [split $columns {}] {^[MB]$}]
set well_x1 [expr {[x_of [lindex $wcols 0]] - $pitch / 2}]
set well_x2 [expr {[x_of [lindex $wcols end]] + $pitch / 2}]
set tap_y $ring_y(top)
set ring_y(top) [expr {$tap_y + 2.0}]

# stacked columns: facing heads joined in metal1; the taps leave on metal3.
# T: t4 above the piece. U from the top: 2s, t3, 4s, t2, 2s, t1, s.
set tapnames {T,1 t4 U,7 t3 U,3 t2 U,1 t1}
set taps {}
dict for {col stack} $stacks {
    set x [x_of $col]
    set letter [string index $columns $col]
    if {$letter eq "V"} continue
    for {set k 1} {$k < [llength $stack]} {incr k} {
        lassign [lindex $stack [expr {$k - 1}]] y1 h1
        lassign [lindex $stack $k] y2 h2
        set lo [expr {$y1 + $h1}]
        set hi [expr {$y2 - $h2}]
        rect m1 [expr {$x - 0.23}] [expr {$lo - 0.145}] [expr {$x + 0.23}] [expr {$hi + 0.145}]
        if {[dict exists $tapnames $letter,$k]} {
            set y [expr {round(($lo + $hi) * 100) / 200.0}]
            stack $x $y 1 3
            dict set taps [dict get $tapnames $letter,$k] [list $x $y]
        }
    }
}

# dummies: every head on one metal1 strip, tied to the ring
for {set col 0} {$col <= $last} {incr col} {
    if {[string index $columns $col] ni {D V}} continue
    set x [x_of $col]
    rect m1 [expr {$x - 0.23}] $ring_y(bottom) [expr {$x + 0.23}] $ring_y(top)
}

# substrate ring around the array, on vss
ring $ring_x1 $ring_y(bottom) $ring_x2 $ring_y(top) psd psc

# the well under MRb1 and Rb1, its tap, and the tap to vref's row
rect nwell $well_x1 [expr {-$head - 1.4}] $well_x2 [expr {$tap_y + 0.92}]
foreach {layer half} {nsd 0.3 nsc 0.1 m1 0.3} {
    rect $layer [expr {$well_x1 + 0.92 - $half}] [expr {$tap_y - $half}] [expr {$well_x2 - 0.92 + $half}] [expr {$tap_y + $half}]
}
set x [expr {$exit_x + 1.5}]
lassign [lindex [dict get $ends vref] 0] - vref_y
stack [expr {$well_x2 - 1.0}] $tap_y 1 3
track [expr {$well_x2 - 1.0}] $x $tap_y
vline m3 $x $vref_y $tap_y
stack $x $vref_y 2 3

# ---- the core: the array, the trim switches at its n3 end, A3 above A4 ----
proc end_y {net} {return [lindex [dict get $::ends $net] 0 1]}
set trim_x 150.0
set trim_y -12.0
set ota_x 256.0
put trim xtrim $trim_x $trim_y
put ota xa3 $ota_x 70.0
put ota xa4 $ota_x -60.0

# Ra taps and n3 to their trunks beside the switches (t0 nearest)
foreach {name k} {t1 1 t2 2 t3 3 t4 4} {
    lassign [dict get $taps $name] x y
    set trunk [expr {$trim_x - 4.0 - $k}]
    track $x $trunk $y
    stack $trunk $y 3 4
    set far [expr {$trim_y + 14.0 * ($k - 1) - 4.4}]
    set near [expr {$k < 4 ? $trim_y + 14.0 * $k - 3.6 : $far}]
    foreach end [list $far $near] {stack $trunk $end 3 4}
    vline m4 $trunk [tcl::mathfunc::min $y $far $near] [tcl::mathfunc::max $y $far $near] 0.4
}
set trunk [expr {$trim_x - 4.0}]
lassign [lindex [dict get $ends n3] 0] x y
hline m2 $x $trunk $y 0.4
stack $trunk $y 2 4
stack $trunk [expr {$trim_y - 3.6}] 3 4
vline m4 $trunk $y [expr {$trim_y - 3.6}] 0.4

# A3 drives v3 through its output trunk; v4 comes down beside it to A4's
set y [end_y v3]
hline m2 $exit_x [expr {$ota_x - 8}] $y 0.4
stack [expr {$ota_x - 8}] $y 2 4
vline m4 [expr {$ota_x - 8}] [expr {70.0 + 47.3}] $y 0.4
set y [end_y v4]
hline m2 $exit_x [expr {$ota_x - 10}] $y 0.4
stack [expr {$ota_x - 10}] $y 2 4
vline m4 [expr {$ota_x - 10}] -8 $y 0.4
stack [expr {$ota_x - 10}] -8 3 4
track [expr {$ota_x - 10}] [expr {$ota_x - 8}] -8
stack [expr {$ota_x - 8}] -8 3 4
vline m4 [expr {$ota_x - 8}] [expr {-60.0 + 47.3}] -8 0.4

# vref to both non-inverting inputs, en_h to both, on the far side
set x [expr {$ota_x + 121}]
set y [end_y vref]
hline m2 $exit_x $x $y 0.4
stack $x $y 2 4
foreach y0 {70.0 -60.0} {
    hline m2 [expr {$ota_x + 118}] $x [expr {$y0 - 17.79}] 0.4
    stack $x [expr {$y0 - 17.79}] 2 4
}
vline m4 $x [expr {min($y, -60.0 - 17.79)}] [expr {max($y, 70.0 - 17.79)}] 0.4
vline m4 [expr {$ota_x + 115.5}] [expr {-60.0 - 36.4}] [expr {70.0 + 49.1}] 0.4

# supplies: vss and vdd buses along the bottom, fed from every ring
set vss_y [expr {$ring_y(bottom) - 4.0}]
set vdd_y [expr {$vss_y - 2.0}]
hline m3 60 [expr {$ota_x + 110}] $vss_y 1.0
hline m3 [expr {$trim_x + 19}] [expr {$ota_x + 63}] $vdd_y 1.0
stack 60 $ring_y(bottom) 1 3
vline m3 60 $ring_y(bottom) $vss_y 1.0
stack [expr {$trim_x + 4}] [expr {$trim_y - 8}] 1 3
vline m3 [expr {$trim_x + 4}] [expr {$trim_y - 8}] $vss_y 1.0
stack [expr {$trim_x + 19}] [expr {$trim_y - 8}] 1 4
stack [expr {$trim_x + 19}] $vdd_y 3 4
vline m4 [expr {$trim_x + 19}] [expr {$trim_y - 8}] $vdd_y 0.4
foreach y0 {70.0 -60.0} {
    stack [expr {$ota_x + 110}] [expr {$y0 - 40}] 1 4
    stack [expr {$ota_x + 63}] [expr {$y0 + 34}] 1 4
}
stack [expr {$ota_x + 110}] $vss_y 3 4
stack [expr {$ota_x + 63}] $vdd_y 3 4
vline m4 [expr {$ota_x + 110}] $vss_y [expr {70.0 - 40}] 0.4
vline m4 [expr {$ota_x + 63}] $vdd_y [expr {70.0 + 34}] 0.4

# one flat cell, so that implants, wells and thick oxide are drawn over the whole; the
# generators' terminal labels go, and the pins come back with the schematic's names
select top cell
flatten tcore
load tcore
select top cell
erase labels
foreach net {iin vx vout va n4 n3} {
    lassign [lindex [dict get $ends $net] 0] x y
    pin $net metal2 $x $y
}
pin vref metal2 [expr {$ota_x + 121}] [end_y vref]
pin n3_inn metal2 [expr {$ota_x + 117.9}] [expr {70.0 + 17.79}]
pin n4_inn metal2 [expr {$ota_x + 117.9}] [expr {-60.0 + 17.79}]
pin ib_a3 metal3 [expr {$ota_x + 118}] [expr {70.0 + 45.5}]
pin ib_a4 metal3 [expr {$ota_x + 118}] [expr {-60.0 + 45.5}]
pin en_h metal4 [expr {$ota_x + 115.5}] 0
for {set i 0} {$i < 4} {incr i} {pin tz${i}_h metal3 [expr {$trim_x + 28}] [expr {$trim_y + 14.0 * $i + 3.6}]}
pin vss metal3 60 $vss_y
pin vdd metal3 [expr {$ota_x + 63}] $vdd_y

gds write $build/tcore_magic.gds
quit -noprompt
