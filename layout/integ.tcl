# integ: R2 (the pseudo-resistor), C2, the clamps, C2's reset, the keeper and Ck, drawn. Run by
# `make layout`; writes build/layout/integ.gds. Devices come from the kit's Magic generators; every
# wire is drawn here. Units are um.
#
# Rows from the top: the I_ctl mirror in a well on vdd (with the enable inverter's PMOS, the ictl
# pull-up and vx's clamp), each stage's followers F/G in a well on its own u, R2's stages in one
# well on vref (replica D in two halves above and below the stage's pair, the power-down switch Mz
# and the clamps beside the pair), the NMOS mirrors and keepers in a substrate ring, then C2 and Ck.
# The four stages stand side by side at 60 um, stage i's chain link a_i on a track to stage i+1.
# Every net of a stage runs on its own metal3 track and metal4 trunk; the global nets come down a
# column of trunks on the left.

drc off
set build [file normalize build/layout]
file mkdir $build
source [file join [file dirname [info script]] draw.tcl]

load integ_build

set P 60.0
proc sx {i} {return [expr {($i - 1) * $::P}]}

# a trunk on metal4 from y1 to y2, with a via3 at each listed track
proc trunk {x y1 y2 args} {
    vline m4 $x $y1 $y2 0.4
    foreach y [concat $y1 $y2 $args] {stack $x $y 3 4}
}

# gate contacts of a multi-finger device joined by a metal1 strip beyond the contact row at y edge
proc strip {x1 x2 edge dir} {
    rect m1 $x1 $edge $x2 [expr {$edge + 0.3 * $dir}]
    return [expr {$edge + 0.15 * $dir}]
}

# a diffusion strip of a device (contact row ends at y end) carried into the gate strip beyond it
proc tie {x end dir} {
    rect m1 [expr {$x - 0.13}] [expr {$end - 0.05 * $dir}] [expr {$x + 0.13}] [expr {$end + 0.25 * $dir}]
}

# ---- global trunks (left column) ----
set T(en_h) -33.0
set T(enb) -34.5
set T(vx) -36.0
set T(y) -37.5
set T(nref) -39.0
set T(ictl) -40.5
set T(vref) -42.0

# ---- row A: I_ctl mirror, 6/12 units in a well on vdd ----
# Ms1 Mr0a Ms2 Mrc Ms3 Mr0b Ms4 at 30 um, the diode's halves about the row's centre, a dummy at
# each end. Every gate on one ictl strip; the sources up to the ring; the Ms drains down to u_i.
set yA 42.0
set ringA {-62.0 37.0 225.0 47.5}
set unit {w 6 l 12 nf 2}
foreach {x name} {-30 DA1 0 MS1 30 MR0A 60 MS2 120 MS3 150 MR0B 180 MS4 210 DA2} {
    mos sg13_hv_pmos $name $x $yA {*}$unit
}
mos sg13_hv_pmos MRC 90 $yA w 6 l 12 nf 1
set gA [expr {$yA + 3.14}]
set ictl_y [strip -12.51 192.51 $gA 1]
foreach x {30 150} {foreach d {-12.38 12.38} {tie [expr {$x + $d}] [expr {$yA + 2.93}] 1}}
foreach x {0 30 60 120 150 180} {drop $x $yA 47.5}
drop 96.19 $yA 47.5
foreach i {1 2 3 4} {
    set x [sx $i]
    foreach d {-12.38 12.38} {up [expr {$x + $d}] $yA 34}
    track [expr {$x - 12.38}] [expr {$x + 12.38}] 34
}
# Mrc's drain to nref, which runs left to its trunk
up 83.81 $yA 35
track $T(nref) 83.81 35
# dummies: gates, sources and drains all on vdd
foreach x {-30 210} {
    strip [expr {$x - 12.51}] [expr {$x + 12.51}] $gA 1
    tie $x [expr {$yA + 2.93}] 1
    foreach d {-12.38 0 12.38} {drop [expr {$x + $d}] $yA 47.5}
}
# ictl: the gate strip over to its trunk
stack -12.0 $ictl_y 1 3 bare
track $T(ictl) -12.0 $ictl_y

# the small PMOS on vdd: Mi1 (enb), Mpu (ictl pull-up), Mcxp (vx clamp, vx to vref)
mos sg13_hv_pmos MI1 -50 $yA w 1 l 1 nf 1
mos sg13_hv_pmos MPU -54 $yA w 1 l 1 nf 1
mos sg13_hv_pmos MCXP -58 $yA w 2 l 1 nf 1
up -50.69 $yA 49
drop -49.31 $yA 47.5
up -54.69 $yA 51
drop -53.31 $yA 47.5
up -58.69 $yA 52
up -57.31 $yA 53
foreach {x edge} {-50 42.80 -54 42.80 -58 43.30} {up $x [gate $x $edge 1] 50}
foreach x {-50 -54} {gate $x 41.20 -1}
gate -58 40.70 -1
track -50.69 $T(enb) 49
track -58 $T(en_h) 50
track -54.69 $T(ictl) 51
track -58.69 $T(vx) 52
track -57.31 $T(vref) 53
ring {*}$ringA hvnsd hvnsc
rect nwell -62.92 36.08 225.92 48.42

# ---- row B: F and G of each stage, abutted on their common source u_i, in a well on u_i ----
# F (left finger): gate m_i, drain h_i; G (right finger): gate and drain w_i.
set yB 28.0
foreach i {1 2 3 4} {
    set x [sx $i]
    mos sg13_hv_pmos FG$i $x $yB w 2 l 4 nf 2
    up $x $yB 34
    square via1 $x 31.5 0.1
    up [expr {$x + 4.38}] $yB 23
    up [expr {$x + 2.2}] [gate [expr {$x + 2.2}] 26.70 -1] 23
    up [expr {$x - 4.38}] $yB 22
    up [expr {$x - 2.2}] [gate [expr {$x - 2.2}] 29.30 1] 33
    gate [expr {$x - 2.2}] 26.70 -1
    gate [expr {$x + 2.2}] 29.30 1
    track [expr {$x - 26}] [expr {$x + 4.38}] 23
    track [expr {$x - 4.38}] [expr {$x + 27.5}] 22
    track [expr {$x - 2.2}] [expr {$x + 29}] 33
    ring [expr {$x - 7}] 24.5 [expr {$x + 7}] 31.5 hvnsd hvnsc
    rect nwell [expr {$x - 7.92}] 23.58 [expr {$x + 7.92}] 32.42
}

# ---- row C: R2's stages in one well on vref ----
# Each stage: D (22 fingers of 4/4) in two halves, above and below the pair Ma|Mb (one
# two-finger device: y or a_i-1 | m_i | a_i or vref); Mcm, Mz left of the pair, Mca right.
# D's drain fingers and gates are g_i, its sources w_i.
set fingers {}
for {set k 0} {$k < 12} {incr k} {lappend fingers [expr {-24.09 + 4.38 * $k}]}
foreach i {1 2 3 4} {
    set x [sx $i]
    foreach {name y dir} {DT 12.0 1 DB -12.0 -1} {
        mos sg13_hv_pmos $name$i $x $y w 4 l 4 nf 11
        set edge [expr {$y + 2.14 * $dir}]
        set gy [strip [expr {$x - 24.22}] [expr {$x + 26.2}] $edge $dir]
        set k 0
        foreach d $fingers {
            if {$k % 2 == 0} {
                tie [expr {$x + $d}] [expr {$y + 1.93 * $dir}] $dir
            } else {
                up [expr {$x + $d}] $y [expr {$y + 4.0 * $dir}]
            }
            incr k
        }
        track [expr {$x - 26}] [expr {$x + 24.09}] [expr {$y + 4.0 * $dir}]
        stack [expr {$x + 26}] $gy 1 4
    }

    # the pair, its gates up to D's lower gate row through the g track
    mos sg13_hv_pmos PAIR$i $x 0 w 4 l 4 nf 2
    strip [expr {$x - 4.17}] [expr {$x + 4.17}] 2.14 1
    square via1 $x 2.29 0.1
    vline m2 $x 2.14 9.70 0.2
    square via1 $x [gate $x 9.70 -1] 0.1
    square via2 $x 5.0 0.1
    up [expr {$x - 4.38}] 0 -5
    up $x 0 -4
    if {$i < 4} {up [expr {$x + 4.38}] 0 -5} else {up [expr {$x + 4.38}] 0 6}

    # Mcm (m_i to vref), Mz (g_i to m_i), Mca (a_i to vref); gates on en_h
    mos sg13_hv_pmos MCM$i [expr {$x - 13}] 0 w 1 l 1 nf 1
    mos sg13_hv_pmos MZ$i [expr {$x - 9}] 0 w 1 l 1 nf 1
    up [expr {$x - 13.69}] 0 6
    up [expr {$x - 12.31}] 0 -4
    up [expr {$x - 9.69}] 0 -4
    up [expr {$x - 8.31}] 0 5
    set small [list [expr {$x - 13}] [expr {$x - 9}]]
    if {$i < 4} {
        mos sg13_hv_pmos MCA$i [expr {$x + 9}] 0 w 1 l 1 nf 1
        up [expr {$x + 8.31}] 0 -5
        up [expr {$x + 9.69}] 0 6
        lappend small [expr {$x + 9}]
    }
    foreach xs $small {
        up $xs [gate $xs 0.80 1] 4
        gate $xs -0.80 -1
    }
    track [expr {$x - 8.31}] [expr {$x + 26}] 5
    track [expr {$x - 12.31}] [expr {$x + 29}] -4
    if {$i < 4} {track [expr {$x + 4.38}] [expr {[sx [expr {$i + 1}]] - 4.38}] -5}

    # the stage's trunks: g_i, h_i, m_i on the right, w_i on the left
    trunk [expr {$x + 26}] 14.29 -35 5 -14.29
    trunk [expr {$x + 27.5}] 22 -26.71
    trunk [expr {$x + 29}] -4 33
    trunk [expr {$x - 26}] -16 23 16
}

# Mcy (y to vref, en_h) and Mrst (C2's reset, y to vx, pre_hb), left of stage 1
mos sg13_hv_pmos MCY -44 0 w 2 l 1 nf 1
mos sg13_hv_pmos MRST -48 0 w 1 l 1 nf 1
up -43.31 0 -5
up -44.69 0 6
up -44 [gate -44 1.30 1] 4
gate -44 -1.30 -1
up -47.31 0 -5
up -48.69 0 -6
up -48 [gate -48 0.80 1] 7
gate -48 -0.80 -1
track -47.31 -4.38 -5
track -48.69 $T(vx) -6
track -48.3 -47.7 7
track -44 [expr {[sx 4] - 9}] 4
track -52 210 6
stack -52 6 1 3
stack 210 6 1 3
ring -52 -18.5 210 18.5 hvnsd hvnsc
rect nwell -52.92 -19.42 210.92 19.42

# ---- row D: each stage's NMOS mirror H|K (one two-finger device: h_i | vss | g_i, gates h_i)
# and keeper Mkk (g_i to vss, gate nref), in a substrate ring on vss ----
set yD -30.0
foreach i {1 2 3 4} {
    set x [sx $i]
    set xm [expr {$x - 12}]
    mos sg13_hv_nmos HK$i $xm $yD w 6 l 12 nf 2
    set hy [strip [expr {$xm - 12.51}] [expr {$xm + 12.17}] [expr {$yD + 3.14}] 1]
    tie [expr {$xm - 12.38}] [expr {$yD + 2.93}] 1
    stack [expr {$x - 6}] $hy 1 3 bare
    track [expr {$x - 6}] [expr {$x + 27.5}] $hy
    up [expr {$xm + 12.38}] $yD -35
    drop $xm $yD -40
    mos sg13_hv_nmos MKK$i [expr {$x + 14}] $yD w 1 l 16 nf 1
    up [expr {$x + 5.81}] $yD -35
    drop [expr {$x + 22.19}] $yD -40
    up [expr {$x + 14}] [gate [expr {$x + 14}] -29.20 1] -25
    gate [expr {$x + 14}] -30.80 -1
    track [expr {$x + 0.38}] [expr {$x + 26}] -35
}
# the global NMOS: Mi2 (enb), Mcxn (vx clamp), Mpn (nref off), Mrn (keeper reference diode)
mos sg13_hv_nmos MI2 -30 $yD w 1 l 1 nf 1
mos sg13_hv_nmos MCXN -34 $yD w 1 l 1 nf 1
mos sg13_hv_nmos MPN -38 $yD w 1 l 1 nf 1
mos sg13_hv_nmos MRN -50 $yD w 6 l 12 nf 1
up -30.69 $yD -36
drop -29.31 $yD -40
up -30 [gate -30 -29.20 1] -24
up -34.69 $yD -37
up -33.31 $yD -38
up -34 [gate -34 -29.20 1] -23
up -38.69 $yD -25
drop -37.31 $yD -40
up -38 [gate -38 -29.20 1] -23
foreach x {-30 -34 -38} {gate $x -30.80 -1}
set ny [strip -56.32 -44.02 [expr {$yD + 3.14}] 1]
tie -56.19 [expr {$yD + 2.93}] 1
up -50 $ny -25
drop -43.81 $yD -40
track $T(en_h) -30 -24
track -38 -34 -23
track -30.69 $T(enb) -36
track -34.69 $T(vx) -37
track -33.31 $T(vref) -38
track -50 [expr {[sx 4] + 14}] -25
ring -62 -40 225 -22.5 hvpsd hvpsc

# ---- C2 (two 5 pF cmim, y on the top plates, vx on the bottom plates) and Ck (y to nref) ----
set c2 [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7]
place $c2 C2A 0 -80
place $c2 C2B 65 -80
set cks 5.0
set ck [magic::gencell_makecell sg13g2::cap_cmim w $cks l $cks]
place $ck CK -50 -62
set ckb [expr {-62 - $cks / 2 - 0.6}]
# bottom plates joined, and to vx's trunk
rect m5 29.0 -81 36.0 -79
rect m5 -36.2 -101 -29.0 -99
stack $T(vx) -100 4 5
# top plates joined on TopMetal1, over to y's trunk; Ck's top plate on the same strip
rect metal6 -51 -63 70 -61
rect m5 -38.3 -62.8 -36.7 -61.2
square via5 $T(y) -62 0.5
stack $T(y) -62 4 5
# Ck's bottom plate to ictl
rect m5 -49.5 $ckb -40.1 [expr {$ckb + 0.8}]
stack $T(ictl) [expr {$ckb + 0.4}] 4 5

# ---- the global trunks ----
trunk $T(en_h) 50 -24 4
trunk $T(enb) 49 -36 -23
trunk $T(vx) 52 -100 -6 -37
trunk $T(y) -5 -62
trunk $T(nref) 35 -25
trunk $T(ictl) 51 [expr {$ckb + 0.4}] $ictl_y
trunk $T(vref) 53 -38 6

# one flat cell, so that implants, wells and thick oxide are drawn over the whole; the
# generators' terminal labels go, and the pins come back with the schematic's names
select top cell
flatten integ
load integ
select top cell
erase labels
pin y metal4 $T(y) -30
pin vx metal4 $T(vx) -50
pin vref metal3 -45 6
pin ictl metal4 $T(ictl) 48
pin en_h metal4 $T(en_h) 0
pin pre_hb metal3 -47.85 7
pin vdd metal2 0 45
pin vss metal2 -12 -36

gds write $build/integ_magic.gds
quit -noprompt
