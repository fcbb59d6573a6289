# ring oscillator with its band bank, bias and tap buffer; writes vco.gds in the working folder
# sizes follow xschem/vco.sch, lengths in um

drc off
snap internal
file delete -force vco.mag
load vco -silent

# internal grid of 5 nm
proc g {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# vias, centred
proc v1 {x y} { pad metal1 $x $y 0.32 0.32; pad metal2 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26 }
proc v2 {x y} { pad metal2 $x $y 0.38 0.38; pad metal3 $x $y 0.5 0.5; pad via2 $x $y 0.28 0.28 }
proc v3 {x y} { pad metal3 $x $y 0.5 0.5; pad metal4 $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32 }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v123 {x y} { v1 $x $y; v2 $x $y; v3 $x $y }

# wires: horizontal and vertical, width w
proc hw {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# transistor with vertical fingers from (x0, y0); source columns are even, drains odd.
# flip 0: source bar below, gate bar above; flip 1: mirrored
proc mos {type x0 y0 w l nf {flip 0}} {
    switch $type {
        n   { set diff ndiff; set cont ndiffc; set gate nfet }
        nl  { set diff ndiff; set cont ndiffc; set gate nfetlvt }
        p   { set diff pdiff; set cont pdiffc; set gate pfet }
    }
    set p [expr {0.33 + $l}]
    set d [expr {$nf * $p + 0.29}]
    set rects {}
    lappend rects [list $diff 0 0 $d $w]
    set cols {}
    set rcols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cl [expr {0.06 + $k * $p}]
        set cx [expr {$cl + 0.085}]
        lappend cols [expr {$x0 + $cx}]
        lappend rcols $cx
        lappend rects [list $cont $cl 0.04 [expr {$cl + 0.17}] [expr {$w - 0.04}]]
        lappend rects [list locali $cl -0.04 [expr {$cl + 0.17}] [expr {$w + 0.04}]]
        lappend rects [list viali $cl 0.06 [expr {$cl + 0.17}] [expr {$w - 0.06}]]
        if {$k % 2 == 0} {
            lappend rects [list metal1 [expr {$cx - 0.13}] -0.46 [expr {$cx + 0.13}] $w]
        } else {
            lappend rects [list metal1 [expr {$cx - 0.13}] 0 [expr {$cx + 0.13}] $w]
        }
    }
    set gx {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {0.06 + $k * $p + 0.17 + 0.08}]
        lappend gx $x
        lappend rects [list poly $x -0.13 [expr {$x + $l}] [expr {$w + 0.50}]]
        lappend rects [list $gate $x 0 [expr {$x + $l}] $w]
    }
    set bx1 [lindex $gx 0]
    set bx2 [expr {[lindex $gx end] + $l}]
    if {$bx2 - $bx1 < 0.45} {
        set c [expr {($bx1 + $bx2) / 2.0}]
        set bx1 [expr {$c - 0.225}]
        set bx2 [expr {$c + 0.225}]
    }
    set yb [expr {$w + 0.17}]
    lappend rects [list poly $bx1 $yb $bx2 [expr {$yb + 0.33}]]
    lappend rects [list polycont [expr {$bx1 + 0.08}] [expr {$yb + 0.08}] [expr {$bx2 - 0.08}] [expr {$yb + 0.25}]]
    lappend rects [list locali $bx1 [expr {$yb + 0.08}] $bx2 [expr {$yb + 0.25}]]
    lappend rects [list viali [expr {$bx1 + 0.08}] [expr {$yb + 0.08}] [expr {$bx2 - 0.08}] [expr {$yb + 0.25}]]
    lappend rects [list metal1 $bx1 [expr {$yb + 0.02}] $bx2 [expr {$yb + 0.31}]]
    set sx1 [lindex $rcols 0]
    set sx2 [lindex $rcols [expr {2 * ($nf / 2)}]]
    lappend rects [list metal1 [expr {$sx1 - 0.13}] -0.46 [expr {$sx2 + 0.13}] -0.14]

    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$flip} {
            set t [expr {$w - $y2}]
            set y2 [expr {$w - $y1}]
            set y1 $t
        }
        rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    }

    # drains onto one metal2 strap across the middle
    set ym [expr {$y0 + $w / 2.0}]
    set drains {}
    for {set k 1} {$k <= $nf} {incr k 2} {
        set cx [lindex $cols $k]
        lappend drains $cx
        v1 $cx $ym
    }
    hw metal2 [expr {[lindex $drains 0] - 0.16}] [expr {[lindex $drains end] + 0.16}] $ym 0.32

    if {$flip} {
        set gy [expr {$y0 - 0.335}]
        set sy [expr {$y0 + $w + 0.30}]
    } else {
        set gy [expr {$y0 + $w + 0.335}]
        set sy [expr {$y0 - 0.30}]
    }
    return [dict create cols $cols drains $drains ym $ym gy $gy gx1 [expr {$x0 + $bx1}] gx2 [expr {$x0 + $bx2}] \
        sy $sy sx1 [expr {$x0 + $sx1 - 0.13}] sx2 [expr {$x0 + $sx2 + 0.13}] x1 $x0 x2 [expr {$x0 + $d}] \
        dx1 [expr {[lindex $drains 0] - 0.16}] dx2 [expr {[lindex $drains end] + 0.16}]]
}

proc tap {kind x1 y1 x2 y2} {
    if {$kind == "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
}

# a drain strap carried along metal2 at x onto another device's source bar
proc drain_to_source {drain source x} {
    set y1 [dict get $drain ym]
    set y2 [dict get $source sy]
    hw metal2 [dict get $drain dx2] [expr {$x + 0.16}] $y1 0.32
    hw metal1 [dict get $source sx2] [expr {$x + 0.16}] $y2 0.32
    vw metal2 $x [expr {min($y1, $y2) - 0.16}] [expr {max($y1, $y2) + 0.16}] 0.26
    v1 $x $y2
}

proc pin {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}

# ring: five stage slices, interleaved so that every node runs two slices, over a bank column each
set slice 5.0
set units {1.4 1.45 1.52 1.58 1.65 1.72 1.79 1.86 1.93 2.0 2.08 2.15 2.23 2.32 2.4}
set order {0 4 1 3 2}
set xr 0.0
set xend [expr {$xr + 5 * $slice + 0.8}]
set xl [expr {$xr - 3.0}]
set xb -3.7
set node_length 12.71
set s_max [lindex $units end]
set row [expr {$s_max + 1.58}]
for {set s 0} {$s < 5} {incr s} { set slot([lindex $order $s]) $s }

# bank rows: plates below, vss (metal1) and band line (metal2) in the gap above them
for {set k 0} {$k < 15} {incr k} {
    set yr [expr {$k * $row}]
    set s [lindex $units $k]
    set yl [expr {$yr + $s_max + 1.08}]
    hw metal1 $xl [expr {$xr + 5 * $slice}] $yl 0.32
    hw metal2 $xl [expr {$xr + 5 * $slice}] $yl 0.32
    pin band_th\[$k\] metal2 [expr {$xl + 0.2}] $yl
    for {set j 0} {$j < 5} {incr j} {
        set xc [expr {$xr + $j * $slice}]
        set vx [expr {$xc + 0.73 + $s}]
        set vy [expr {$yr + 0.69}]
        rect metal3 [expr {$xc + 0.3}] [expr {$yr + 0.5}] [expr {$xc + 0.92 + $s}] [expr {$yr + 0.78 + $s}]
        rect mimcap [expr {$xc + 0.44}] [expr {$yr + 0.64}] [expr {$xc + 0.44 + $s}] [expr {$yr + 0.64 + $s}]
        rect mimcc [expr {$xc + 0.54}] [expr {$yr + 0.74}] [expr {$xc + 0.34 + $s}] [expr {$yr + 0.54 + $s}]
        rect metal4 [expr {$xc + 0.5}] [expr {$yr + 0.7}] [expr {$xc + 0.38 + $s}] [expr {$yr + 0.58 + $s}]
        v12 $vx $vy
        set sw [mos n [expr {$xc + 3.0}] [expr {$yl - 0.8}] 0.5 0.15 1 1]
        vw metal2 $vx $vy [expr {[dict get $sw ym] + 0.16}] 0.32
        hw metal2 $vx [dict get $sw dx2] [dict get $sw ym] 0.32
        hw metal1 [dict get $sw gx2] [expr {$xc + 4.31}] [dict get $sw gy] 0.29
        v1 [expr {$xc + 4.15}] [dict get $sw gy]
        vw metal2 [expr {$xc + 4.15}] [expr {[dict get $sw gy] - 0.16}] [expr {$yl + 0.16}] 0.26
        tap p [expr {$xc + 4.45}] [expr {$yl - 0.205}] [expr {$xc + 4.95}] [expr {$yl + 0.205}]
    }
}

# heights of the fixed-load rows above the bank
set cl_h 5.43
set mlc_w 2.55
set yc [expr {14 * $row + 0.64 + $s_max + 1.39}]
set y_cs [expr {$yc + $cl_h + 1.75}]
set ybot_mlc [expr {$y_cs + 0.3}]
set y_vprop [expr {$ybot_mlc + $mlc_w + 0.335}]
set y_vss [expr {$y_vprop + 1.265}]

# bank vss down the left edge, onto the load plate and the filter plate
vw metal1 [expr {$xr - 1.6}] -4.4 [expr {$yc + 1.9}] 0.32

# fixed loads: vss plate with one capacitor a stage, switched in by vprop
rect metal3 [expr {$xr - 1.9}] $yc [expr {$xr + 5 * $slice + 0.25}] [expr {$yc + $cl_h + 0.28}]
v12 [expr {$xr - 1.6}] [expr {$yc + 1.74}]
vw metal2 [expr {$xr - 1.6}] [expr {$yc + 1.56}] [expr {$y_vss + 0.16}] 0.32
v1 [expr {$xr - 1.6}] $y_vss
hw metal1 $xl $xend $y_vprop 0.29
pin vprop metal1 [expr {$xl + 0.2}] $y_vprop
for {set j 0} {$j < 5} {incr j} {
    set xc [expr {$xr + $j * $slice}]
    rect mimcap [expr {$xc + 1.85}] [expr {$yc + 0.14}] [expr {$xc + 5.05}] [expr {$yc + 0.14 + $cl_h}]
    rect mimcc [expr {$xc + 1.95}] [expr {$yc + 0.24}] [expr {$xc + 4.95}] [expr {$yc + 0.04 + $cl_h}]
    rect metal4 [expr {$xc + 1.9}] [expr {$yc + 0.19}] [expr {$xc + 5.0}] [expr {$yc + 0.09 + $cl_h}]
    rect metal4 [expr {$xc + 3.0}] [expr {$yc + $cl_h - 0.2}] [expr {$xc + 3.4}] [expr {$y_cs + 0.21}]
    set mlc [mos nl [expr {$xc + 0.125}] $ybot_mlc $mlc_w 0.35 2 0]
    hw metal1 [expr {$xc + 1.5}] [expr {$xc + 3.36}] $y_cs 0.32
    v123 [expr {$xc + 3.2}] $y_cs
    v2 [expr {$xc + 0.95}] [dict get $mlc ym]
    v3 [expr {$xc + 0.95}] [dict get $mlc ym]
}

# heights of the stage rows, from the vss rail up
set msp_w 20
set msn_w 10
set ybot_msn [expr {$y_vss + 0.5}]
set g_msn [expr {$ybot_msn + $msn_w + 0.335}]
set ybot_men [expr {$g_msn + 0.745}]
set g_men [expr {$ybot_men + 4.2 + 0.335}]
set ybot_min [expr {$g_men + 0.745}]
set g_min [expr {$ybot_min + 2.8 + 0.335}]
set tracks [list [expr {$g_min + 2.4}] [expr {$g_min + 1.0}] [expr {$g_min + 1.0}] [expr {$g_min + 2.4}] [expr {$g_min + 3.8}]]
set y_ntap [expr {$g_min + 5.055}]
set ybot_mep [expr {$y_ntap + 0.495}]
set y0_mip [expr {$y_ntap + 0.945}]
set y0_msp [expr {$y0_mip + 5.6 + 1.1}]
set y_vdd [expr {$y0_msp + $msp_w + 0.54}]
set y_well [expr {$y_ntap - 0.405}]

# rails and guard taps, one more row of them above the n side
hw metal1 [expr {$xr - 1.9}] $xend $y_vss 0.6
tap p -43.0 [expr {$y_vss - 0.25}] $xend [expr {$y_vss + 0.16}]
tap p $xb [expr {$g_min + 0.45}] $xend [expr {$g_min + 0.86}]
vw metal2 [expr {$xend - 0.3}] [expr {$y_vss - 0.16}] [expr {$g_min + 0.815}] 0.26
v1 [expr {$xend - 0.3}] $y_vss
v1 [expr {$xend - 0.3}] [expr {$g_min + 0.655}]
hw metal1 -33.8 $xend $y_vdd 0.8
tap n -33.8 [expr {$y_vdd - 0.04}] $xend [expr {$y_vdd + 0.37}]
tap n -33.8 [expr {$y_ntap - 0.205}] $xend [expr {$y_ntap + 0.205}]
rect nwell -34.0 $y_well [expr {$xend + 0.2}] [expr {$y_vdd + 0.61}]
vw metal2 [expr {$xend - 0.3}] [expr {$y_ntap - 0.16}] [expr {$y_vdd + 0.16}] 0.26
v1 [expr {$xend - 0.3}] $y_ntap
v1 [expr {$xend - 0.3}] $y_vdd
pin vss metal1 -67.0 $y_vss
pin vdd metal1 [expr {$xl + 0.2}] $y_vdd

# stage slices: the stage in slot s drives n[j+1] from n[j]
for {set s 0} {$s < 5} {incr s} {
    set xc [expr {$xr + $s * $slice}]
    set j [lindex $order $s]
    set yin [lindex $tracks $j]
    set yout [lindex $tracks [expr {($j + 1) % 5}]]

    # n side
    set msn [mos n [expr {$xc + 0.3}] $ybot_msn $msn_w 0.3 4 0]
    set men [mos n [expr {$xc + 0.3}] $ybot_men 4.2 0.15 2 0]
    set min [mos n [expr {$xc + 0.3}] $ybot_min 2.8 0.15 2 0]
    drain_to_source $msn $men [expr {$xc + 3.5}]
    drain_to_source $men $min [expr {$xc + 2.0}]

    # p side
    set mip [mos p [expr {$xc + 0.3}] $y0_mip 5.6 0.15 2 1]
    set msp [mos p [expr {$xc + 0.3}] $y0_msp $msp_w 0.3 4 1]
    set mep [mos p [expr {$xc + 2.4}] $ybot_mep 1 0.15 1 0]
    drain_to_source $msp $mip [expr {$xc + 3.5}]

    # input n[j]: gates of the inverter, spine of the bank
    hw metal1 [dict get $min gx2] [expr {$xc + 2.06}] [dict get $min gy] 0.29
    hw metal1 [dict get $mip gx2] [expr {$xc + 2.06}] [dict get $mip gy] 0.29
    vw metal2 [expr {$xc + 1.9}] [expr {[dict get $min gy] - 0.16}] [expr {[dict get $mip gy] + 0.16}] 0.26
    v1 [expr {$xc + 1.9}] [dict get $min gy]
    v1 [expr {$xc + 1.9}] [dict get $mip gy]
    v2 [expr {$xc + 1.9}] $yin
    v3 [expr {$xc + 0.95}] $yin
    vw metal4 [expr {$xc + 0.95}] 0.7 [expr {$yin + 0.25}] 0.3

    # output n[j+1]
    hw metal2 [dict get $min dx2] [expr {$xc + 3.76}] [dict get $min ym] 0.32
    hw metal2 [dict get $mip dx2] [expr {$xc + 3.76}] [dict get $mip ym] 0.32
    hw metal2 [dict get $mep dx2] [expr {$xc + 3.76}] [dict get $mep ym] 0.32
    vw metal2 [expr {$xc + 3.6}] [expr {[dict get $min ym] - 0.16}] [expr {[dict get $mip ym] + 0.16}] 0.26
    v2 [expr {$xc + 3.6}] $yout

    # enable: ring_en on the first stage, vdd on the others
    hw metal1 [dict get $men gx2] [expr {$xc + 4.91}] [dict get $men gy] 0.29
    hw metal1 [dict get $mep gx2] [expr {$xc + 4.91}] [dict get $mep gy] 0.29
    v1 [expr {$xc + 4.75}] [dict get $men gy]
    v1 [expr {$xc + 4.75}] [dict get $mep gy]
    if {$j == 0} {
        vw metal2 [expr {$xc + 4.75}] [expr {[dict get $men gy] - 0.16}] [expr {$y_vdd + 1.06}] 0.26
        pin ring_en metal2 [expr {$xc + 4.75}] [expr {$y_vdd + 0.86}]
    } else {
        vw metal2 [expr {$xc + 4.75}] [expr {[dict get $men gy] - 0.16}] [expr {[dict get $mep gy] + 0.16}] 0.26
        v1 [expr {$xc + 4.75}] $y_ntap
    }
}

# node wires, each as long as the longest so that every stage sees the same load
for {set j 0} {$j < 5} {incr j} {
    set driver [expr {$xr + $slot([expr {($j + 4) % 5}]) * $slice + 3.6}]
    set receiver [expr {$xr + $slot($j) * $slice}]
    if {$j == 0} {
        set x1 [expr {$xb + 0.2}]
        set x2 $driver
    } elseif {$receiver > $driver} {
        set x1 $driver
        set x2 [expr {$receiver + 1.9}]
    } else {
        set x1 [expr {$receiver + 0.95}]
        set x2 $driver
    }
    set pad [expr {$node_length - ($x2 - $x1)}]
    if {$j == 1} { set x1 [expr {$x1 - $pad}] } else { set x2 [expr {$x2 + $pad}] }
    hw metal3 [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] [lindex $tracks $j] 0.3
}

# tap buffer on n[0], left of the ring; its first inverter sits at the node tracks like a stage's
set mt1n [mos n [expr {$xb + 0.3}] [expr {$g_min - 0.85}] 1 0.15 1 1]
set mt2n [mos n [expr {$xb + 1.6}] $ybot_msn 2 0.15 2 0]
set mt1p [mos p [expr {$xb + 0.3}] $ybot_mep 2 0.15 1 0]
set mt2p [mos p [expr {$xb + 1.6}] [expr {$y_vdd - 0.54 - 4}] 4 0.15 2 1]
hw metal1 [expr {$xb + 0.04}] [dict get $mt1n gx1] [dict get $mt1n gy] 0.29
hw metal1 [expr {$xb + 0.04}] [dict get $mt1p gx1] [dict get $mt1p gy] 0.29
vw metal2 [expr {$xb + 0.2}] [expr {[dict get $mt1n gy] - 0.16}] [expr {[dict get $mt1p gy] + 0.16}] 0.26
v1 [expr {$xb + 0.2}] [dict get $mt1n gy]
v1 [expr {$xb + 0.2}] [dict get $mt1p gy]
v2 [expr {$xb + 0.2}] [lindex $tracks 0]
hw metal2 [dict get $mt1n dx2] [expr {$xb + 1.46}] [dict get $mt1n ym] 0.32
hw metal2 [dict get $mt1p dx2] [expr {$xb + 1.46}] [dict get $mt1p ym] 0.32
vw metal2 [expr {$xb + 1.3}] [expr {[dict get $mt2n gy] - 0.16}] [expr {[dict get $mt2p gy] + 0.16}] 0.26
hw metal1 [expr {$xb + 1.14}] [dict get $mt2n gx1] [dict get $mt2n gy] 0.29
hw metal1 [expr {$xb + 1.14}] [dict get $mt2p gx1] [dict get $mt2p gy] 0.29
v1 [expr {$xb + 1.3}] [dict get $mt2n gy]
v1 [expr {$xb + 1.3}] [dict get $mt2p gy]
hw metal2 [dict get $mt2n dx2] [expr {$xb + 3.16}] [dict get $mt2n ym] 0.32
hw metal2 [dict get $mt2p dx2] [expr {$xb + 3.16}] [dict get $mt2p ym] 0.32
vw metal2 [expr {$xb + 3.0}] [expr {[dict get $mt2n ym] - 0.16}] [expr {[dict get $mt2p ym] + 0.16}] 0.26
pin out metal2 [expr {$xb + 3.0}] [lindex $tracks 4]

# bias: starving masters and mirrors beside the ring, transconductor, filter and resistors to the left
set g_msp [expr {$y0_msp - 0.335}]
set y_src [expr {$y_vdd - 0.54}]
set mpd [mos p -6.0 [expr {$y_src - 9.88}] 9.88 0.3 3 1]
set mpm [mos p -19.89 [expr {$y_src - 7.98}] 7.98 0.3 20 1]
set mpb [mos p -29.16 [expr {$y_src - 8.1}] 8.1 1 6 1]
set mpr [mos p -33.11 [expr {$y_src - 4}] 4 1 2 1]
set mnd [mos n -19.89 $ybot_msn 4 0.3 20 0]
set mgm [mos nl -33.2 [expr {$y_vss + 5.6}] 6 0.5 30 0]
set mns [mos n -43.0 30.0 24.5 6 4 0]
set mnb [mos n -43.0 3.0 24.5 6 2 0]
hw metal1 -68.2 [expr {$xr - 1.9}] $y_vss 0.6
tap p -43.0 28.4 -4.7 28.81
tap p -43.0 55.3 -4.7 55.71
hw metal1 -4.8 -1.44 55.505 0.29
tap p -43.0 1.6 -30.3 2.01
hw metal1 -68.2 -30.3 28.605 0.29
hw metal1 -68.2 -30.3 1.805 0.29

# vbp: master diode, mirror gates, transconductor and bias sink drains
hw metal1 -20.45 [expr {$xr + 5 * $slice - 1.0}] $g_msp 0.29
hw metal2 [dict get $mpd dx2] -3.44 [dict get $mpd ym] 0.32
vw metal2 -3.6 [expr {$g_msp - 0.16}] [expr {[dict get $mpd ym] + 0.16}] 0.26
v1 -3.6 $g_msp
hw metal1 -6.45 [dict get $mpd gx1] [dict get $mpd gy] 0.29
vw metal1 -6.3 [expr {$g_msp - 0.145}] [expr {[dict get $mpd gy] + 0.145}] 0.3
hw metal1 -20.45 [dict get $mpm gx1] [dict get $mpm gy] 0.29
vw metal1 -20.3 [expr {$g_msp - 0.145}] [expr {[dict get $mpm gy] + 0.145}] 0.3
hw metal2 [dict get $mgm dx2] -7.34 [dict get $mgm ym] 0.32
vw metal2 -7.5 [expr {[dict get $mgm ym] - 0.16}] [expr {$g_msp + 0.16}] 0.26
v1 -7.5 $g_msp
hw metal2 [dict get $mns dx2] -5.04 [dict get $mns ym] 0.32
v2 -5.2 [dict get $mns ym]
vw metal3 -5.2 [expr {[dict get $mns ym] - 0.25}] [expr {$g_msp + 0.25}] 0.4
v12 -5.2 $g_msp

# vbn: mirror drain, sink diode, ring line
hw metal2 [dict get $mpm dx2] -6.34 [dict get $mpm ym] 0.32
hw metal2 [dict get $mnd dx2] -6.34 [dict get $mnd ym] 0.32
vw metal2 -6.5 [expr {[dict get $mnd ym] - 0.16}] [expr {[dict get $mpm ym] + 0.16}] 0.26
hw metal1 [dict get $mnd gx2] -6.34 [dict get $mnd gy] 0.29
hw metal1 -6.66 [expr {$xr + 5 * $slice - 1.0}] $g_msn 0.29
v1 -6.5 [dict get $mnd gy]
v1 -6.5 $g_msn

# ib_vco: reference diode and its mirror
hw metal1 [dict get $mpr gx2] -30.5 [dict get $mpr gy] 0.29
hw metal1 -30.82 [dict get $mpb gx1] [dict get $mpb gy] 0.29
hw metal2 [dict get $mpr dx2] -30.5 [dict get $mpr ym] 0.32
vw metal2 -30.66 [expr {[dict get $mpb gy] - 0.16}] [expr {[dict get $mpr ym] + 0.16}] 0.26
v1 -30.66 [dict get $mpr gy]
v1 -30.66 [dict get $mpb gy]
pin ib_vco metal2 -30.66 [expr {[dict get $mpb gy] + 1.0}]

# nb: mirror drain, sink diode, filter resistor
hw metal2 -29.54 [dict get $mpb dx1] [dict get $mpb ym] 0.32
v2 -29.7 [dict get $mpb ym]
vw metal3 -29.7 27.6 [expr {[dict get $mpb ym] + 0.25}] 0.4
hw metal2 [dict get $mnb dx2] -29.54 [dict get $mnb ym] 0.32
hw metal1 [dict get $mnb gx2] -29.54 [dict get $mnb gy] 0.29
vw metal2 -29.7 [expr {[dict get $mnb ym] - 0.16}] [expr {[dict get $mnb gy] + 0.16}] 0.26
v1 -29.7 [dict get $mnb gy]
v2 -29.7 [dict get $mnb gy]
v2 -29.7 34.0

# vint into the transconductor
hw metal1 -34.6 [dict get $mgm gx1] [dict get $mgm gy] 0.29
pin vint metal1 -34.4 [dict get $mgm gy]

# resistors, one column each
# the generator puts the body's lower left at the box, so the box is offset to centre the device on (x, y)
proc res {kind name x y l} {
    set w [expr {[string match *0p35 $kind] ? 0.35 : 0.69}]
    set x [expr {$x - $w / 2.0}]
    set y [expr {$y - $l / 2.0 - 2.08}]
    box values [g $x] [g $y] [g $x] [g $y]
    magic::gencell sky130::sky130_fd_pr__res_${kind} $name l $l nx 1 guard 0
}
res xhigh_po_0p35 rf -46.0 -4.5 75
foreach i {1 2 3} { res high_po_0p69 rgm$i [expr {-46.0 - 2 * $i}] 40.45 28.5 }
foreach i {4 5 6} { res high_po_0p69 rgp$i [expr {-46.0 - 2 * $i}] 47.575 14.25 }
foreach i {7 8 9} { res high_po_0p69 rs$i [expr {-46.0 - 2 * $i}] 27.0 4.93 }
res high_po_0p69 rb -66.0 0.0 4.93

# gs: transconductor source to its degeneration
hw metal1 -33.86 [dict get $mgm sx1] [dict get $mgm sy] 0.32
vw metal2 -33.7 55.54 [expr {[dict get $mgm sy] + 0.16}] 0.26
v1 -33.7 [dict get $mgm sy]
hw metal2 -58.3 -33.54 55.7 0.32
foreach x {-48 -50 -52 -54 -56 -58} { v1 $x 55.7 }
vw metal2 -68.0 -3.7 $y_vss 0.32
v1 -68.0 $y_vss
hw metal1 -68.16 -47.7 25.2 0.32
hw metal1 -68.16 -53.7 39.45 0.32
hw metal1 -68.16 -59.7 23.5 0.32
hw metal1 -68.16 -65.7 -3.5 0.32
foreach y {25.2 39.45 23.5 -3.5 28.605 1.805} { v1 -68.0 $y }

# nss, nbs
hw metal1 -64.3 [dict get $mns sx1] 29.7 0.32
hw metal1 -66.3 [dict get $mnb sx1] 2.7 0.32

# nb at the filter resistor's top, nbf at its foot, the filter capacitor and the sink gate
v1 -46.0 34.0
hw metal2 -46.16 -29.54 34.0 0.32
v123 -46.0 -43.0
hw metal4 -46.25 -43.5 -43.0 0.5
rect metal3 -44.0 -45.0 -1.2 -3.72
foreach {cx cy} {-43.86 -44.86 -22.86 -44.86 -43.86 -23.86 -22.86 -23.86} {
    rect mimcap $cx $cy [expr {$cx + 20}] [expr {$cy + 20}]
    rect mimcc [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + 19.8}] [expr {$cy + 19.8}]
}
rect metal4 -43.76 -44.76 -2.96 -3.96
vw metal4 -43.5 -44.0 55.0 0.5
hw metal1 -43.66 [dict get $mns gx1] [dict get $mns gy] 0.29
v123 -43.5 [dict get $mns gy]
v12 -1.6 -4.2

select top cell
gds write vco
quit -noprompt
