# ota_in: A1, the input amplifier, with Cf, drawn. Run by `make layout`; writes
# build/layout/ota_in.gds. Devices come from the kit's Magic generators; every wire is drawn here.
# Units are um. The input pair sits in the middle in its own well on tail, the PMOS sources on vdd
# above it, the NMOS mirror, second stage and power-down devices below; the inputs (inn, cf, inp)
# leave on the left beside Cf, the output stage and Cc are on the right.

drc off
set build [file normalize build/layout]
file mkdir $build
source [file join [file dirname [info script]] draw.tcl]
load ota_in_build

# ---- input pair: M1 (A, gate inn, drain d1) and M2 (B, gate inp, drain o1) ----
# Eight units of 100/5 each (4 fingers of 25 um), in two rows about a common centre, ABBAABBA over
# BAABBAAB, with a dummy on tail at each end of each row. Row 1 is above row 2; each row carries
# three Metal2 lines, tail outermost, then o1, then d1 nearest the middle. The A gates contact on
# the middle side, where the two inn lines run beside a vref line; the B gates on the outer side,
# where the vref lines close the guard round inn.
set pitch 22.5
set rows {1 16.0 DABBAABBAD -1 -16.0 DBAABBAABD}
set pair [magic::gencell_makecell sg13g2::sg13_hv_pmos w 25 l 5 nf 4 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
foreach {s y pattern} $rows {
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$pitch * ($k - 4.5)}]
        set kind [string index $pattern $k]
        place $pair P[expr {$s > 0 ? "t" : "b"}]$k $x $y
        # sources (outer and middle strips) up to the tail line
        foreach dx {-10.76 0 10.76} {stack [expr {$x + $dx}] [expr {$y + 6 * $s}] 1 2 bare}
        switch $kind {
            A {
                foreach dx {-5.38 5.38} {stack [expr {$x + $dx}] [expr {$y - 6 * $s}] 1 2 bare}
                stack $x [gate $x [expr {$y - 12.64 * $s}] [expr {-$s}]] 1 2 bare
            }
            B {
                foreach dx {-5.38 5.38} {stack [expr {$x + $dx}] $y 1 2 bare}
                stack $x [gate $x [expr {$y + 12.64 * $s}] $s] 1 2 bare
            }
            D {
                # a dummy: drains to tail too, gate joined to its strips at the outer side
                foreach dx {-5.38 5.38} {stack [expr {$x + $dx}] [expr {$y + 6 * $s}] 1 2 bare}
                set y1 [expr {$y + 12.3 * $s}]
                set y2 [expr {$y + 12.8 * $s}]
                rect m1 [expr {$x - 10.89}] [expr {min($y1, $y2)}] [expr {$x + 10.89}] [expr {max($y1, $y2)}]
            }
        }
    }
    hline m2 -114.7 114.7 [expr {$y + 6 * $s}] 0.8
    hline m2 -112.2 112.2 $y 0.8
    hline m2 -112.2 112.2 [expr {$y - 6 * $s}] 0.8
}
# inn: the A gates of both rows, joined on the left and out to the pin
hline m2 -117.2 79 3.21 0.4
hline m2 -117.2 56.5 -3.21 0.4
vline m2 -117 -3.41 3.41 0.4
hline m2 -126 -117 0 0.4
# vref: a line between the inn lines, the outer B gate lines, the right side, the left side broken
# for the inn stub, and the two flanks of that stub out to the pins
hline m2 -116 117.2 0 0.8
hline m2 -119.7 117.2 28.79 0.4
hline m2 -119.7 117.2 -28.79 0.4
vline m2 117 -28.99 28.99 0.4
vline m2 -119.5 1.4 28.99 0.4
vline m2 -119.5 -28.99 -1.4 0.4
hline m2 -126 -119.3 1.6 0.4
hline m2 -126 -119.3 -1.6 0.4
# the pair's well and its n-tap ring on tail, joined to the tail lines at both ends, with a tap
# strip along the middle so that no p+ diffusion is more than 20 um from a well tie (LU.a)
ring -114.5 -31.5 114.5 31.5 hvnsd hvnsc
foreach {layer half} {hvnsd 0.3 hvnsc 0.1 m1 0.3} {rect $layer -114.5 [expr {-$half}] 114.5 $half}
rect nwell -115.42 -32.42 115.42 32.42
foreach x {-114.5 114.5} {foreach y {22 -22} {stack $x $y 1 2}}
# d1 and o1 down the middle to the mirror
foreach y {10 -10} {stack -1.2 $y 2 3}
foreach y {16 -16} {stack 1.2 $y 2 3}
vline m3 -1.2 -66 10.2 0.4
vline m3 1.2 -58.8 16.2 0.4

# ---- PMOS on vdd: MB (bias diode), MT (tail), MPU, MIP (power-down), M7 (output load) ----
set yp 50.0
mos sg13_hv_pmos MB -60 $yp w 5 l 4 nf 1
mos sg13_hv_pmos MT -30 $yp w 20 l 4 nf 4 conn_gates 1
mos sg13_hv_pmos MPU -10 $yp w 0.5 l 0.5 nf 1
mos sg13_hv_pmos MIP -4 $yp w 0.5 l 0.5 nf 1
mos sg13_hv_pmos M7 70 $yp w 20 l 4 nf 7 conn_gates 1
ring -68 37 92 63 hvnsd hvnsc
rect nwell -68.92 36.08 92.92 63.92
set track {ib 66 en_h 68 enb 70}
# sources down to the ring
foreach x {-38.76 -30 -21.24 54.67 63.43 72.19 80.95} {drop $x 44 37}
foreach x {-62.19 -9.56 -3.56} {drop $x $yp 37}
# MB: drain and gate to ib
up -57.81 $yp 66
up -60 [gate -60 52.64 1] 66
# MT: gate to ib, drains to the tail ring below the well
up -30 [gate -30 60.14 1] 66
foreach x {-34.38 -25.62} {
    stack $x 46 1 2 bare
    vline m2 $x 31.3 46 0.4
    square via1 $x 31.5 0.1
}
hline m2 -34.38 -25.62 46 0.4
# MPU: ib to vdd; MIP: the local inverter's PMOS, enb; gates on en_h
up -10.44 $yp 66
up -4.44 $yp 70
foreach x {-10 -4} {
    up $x [gate $x 50.39 1] 68
    gate $x 49.61 -1
}
# M7: gate to ib, drains to the out line
up 70 [gate 70 60.14 1] 66
foreach x {59.05 67.81 76.57 85.33} {stack $x 46 1 2 bare}
hline m2 59.05 125 46 0.4
track -60 70 66
track -10 131 68
track -4.44 129 70

# ---- NMOS on vss: the mirror M3 (A, the diode) and M4 (B), M6, MD1, MD2, MIN ----
# The mirror: four units of 2.5/40 for each device in two columns, DABBAD beside DBAABD, the
# drains on the inner ends, the sources on the outer ends, gates on d1.
set mirror [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2.5 l 40 nf 1 viasrc 0 viadrn 0 viagate 0]
foreach {c xc pattern} {-1 -22 DABBAD 1 22 DBAABD} {
    set xi [expr {$xc - 20.19 * $c}]
    set xo [expr {$xc + 20.19 * $c}]
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {-42.0 - 4.0 * $k}]
        set kind [string index $pattern $k]
        place $mirror N[expr {$c > 0 ? "r" : "l"}]$k $xc $y
        # source to the vss bar beyond the outer end
        hline m1 $xo [expr {$xo + 2.8 * $c}] $y 0.3
        if {$kind eq "D"} {
            # a dummy: gate tied to both strips
            foreach {a b} [list [expr {$xo + 0.13 * $c}] [expr {$xo - 0.4 * $c}] [expr {$xi - 0.13 * $c}] [expr {$xi + 0.4 * $c}]] {
                rect m1 [expr {min($a, $b)}] [expr {$y + 1.0}] [expr {max($a, $b)}] [expr {$y + 1.55}]
            }
            continue
        }
        # drain to its trunk: d1 at x = -1.2, o1 at x = 1.2, each column's stub on its own side
        set ys [expr {$y - 0.6 * $c}]
        set trunk [expr {$kind eq "A" ? -1.2 : 1.2}]
        square via1 $xi $ys 0.1
        hline m2 [expr {min($xi, $trunk) - 0.2}] [expr {max($xi, $trunk) + 0.2}] $ys 0.4
        square via2 $trunk $ys 0.1
        square m3 $trunk $ys 0.2
        # gate up to the column's gate line
        stack [expr {$xc + 10 * $c}] [gate [expr {$xc + 10 * $c}] [expr {$y + 1.39}] 1] 1 2 bare
    }
    vline m2 [expr {$xc + 10 * $c}] -56.66 -40 0.4
}
hline m2 -32.2 32.2 -40 0.4
stack -1.2 -40 2 3

# M6 (o1 to out) and the small power-down devices
mos sg13_hv_nmos M6 70 -50 w 10 l 3 nf 2 conn_gates 1
mos sg13_hv_nmos MD1 55 -70 w 0.5 l 0.5 nf 1
mos sg13_hv_nmos MD2 62 -70 w 0.5 l 0.5 nf 1
mos sg13_hv_nmos MIN 69 -70 w 0.5 l 0.5 nf 1
ring -45 -36 95 -78 hvpsd hvpsc
vline m1 44.8 -36 -78 0.6
vline m1 -44.8 -36 -78 0.6
# a substrate-tap strip on vss under the mirror, from the ring's left side to the vss line at
# x = 44.8: the top edge of the fifth row is over 20 um from both the ring's top and bottom sides,
# and every part of n+ diffusion must be within 20 um of a substrate tie (LU.b)
foreach {layer half} {hvpsd 0.3 hvpsc 0.1 m1 0.3} {rect $layer -45 [expr {-65 - $half}] 44.8 [expr {-65 + $half}]}
foreach x {66.62 73.38} {drop $x -54 -78}
foreach x {55.44 62.44 69.44} {drop $x -70 -78}
# o1 along the top of the NMOS row to M6's gate, MD2 and Rz
track 1.05 100 -38.5
up 70 [gate 70 -44.86 1] -38.5
up 61.56 -70 -38.5
# d1 to MD1; enb and en_h to the power-down gates and the inverter's NMOS
track -1.2 54.56 -66
up 54.56 -70 -66
foreach x {55 62} {
    up $x [gate $x -70.39 -1] -74
    gate $x -69.61 1
}
up 68.56 -70 -74
up 69 [gate 69 -69.61 1] -67
gate 69 -70.39 -1
track 55 129 -74
track 69 131 -67
# M6's drain to out
stack 70 -50 1 3
track 70 125 -50

# Rz: o1 at the top, cz at the bottom
place [magic::gencell_makecell sg13g2::rppd w 0.5 l 45 m 1 nx 1 bar 0 guard 0 vias 0] RZ 100 -62
stack 100 -39.22 1 3
vline m3 100 -39.22 -38.5 0.3
stack 100 -84.78 1 4

# ---- the right side: out, enb and en_h trunks, Cc ----
vline m4 125 -50 80 0.4
foreach y {-50 0} {stack 125 $y 3 4}
stack 125 46 2 4
vline m4 129 -74 70 0.4
foreach y {-74 70} {stack 129 $y 3 4}
vline m4 131 -67 68 0.4
foreach y {-67 68} {stack 131 $y 3 4}
# Cc: bottom plate (Metal5) to out, top plate (TopMetal1) to cz at Rz's far end
place [magic::gencell_makecell sg13g2::cap_cmim w 19.2 l 19.2] CC 150 0
track 125 134 0
stack 134 0 3 5
rect m5 133.6 -1 140.2 1
rect metal6 147.5 -18.5 152.5 -9
rect m5 149.2 -17.8 150.8 -16.2
square via5 150 -17 0.5
stack 150 -17 4 5
vline m4 150 -84.78 -17 0.4
hline m4 100 150 -84.78 0.4

# ---- the left side: Cf beside the inn pin, the cf and inp pins, out from the top ----
# Cf's top plate (TopMetal1) is cf, which the macro joins to iin; its bottom plate (Metal5) is out,
# which comes over the top of the block
place [magic::gencell_makecell sg13g2::cap_cmim w 8.65 l 8.65] CF -134 -7.5
rect metal6 -130.3 -8.5 -124.6 -6.5
rect m5 -126.4 -8.3 -124.8 -6.7
square via5 -125.6 -7.5 0.5
stack -125.6 -7.5 2 5
rect m5 -142.4 -8.5 -138.6 -6.5
stack -142 -7.5 4 5
vline m4 -142 -7.5 80 0.4
hline m4 -142 125 80 0.4

# one flat cell, so that implants, wells and thick oxide are drawn over the whole; the
# generators' terminal labels go, and the pins come back with the schematic's names
select top cell
flatten ota_in
load ota_in
select top cell
erase labels
pin inn metal2 -125.8 0
pin inp metal2 -125.8 1.6
pin cf metal2 -125.6 -7.5
pin out metal4 125 20
pin ib metal3 -60 66
pin en_h metal4 131 0
pin vdd metal1 0 63
pin vss metal1 0 -78
gds write $build/ota_in_magic.gds
quit -noprompt
