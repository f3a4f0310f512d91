# ============================================================================
#  draw.tcl              drawing procedures of the layout scripts
# ============================================================================

# ---------------------------------------------------------------- drawing
proc q {v} { format %.3f [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}

proc hbus {layer x1 x2 y {h 0.4}} { rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }

# Cuts from one metal up to another, each metal grown for its enclosure
proc via {from to x1 y1 x2 y2 {grow 1}} {
    set layers {li m1 m2 m3 m4 m5}
    set cuts   {mcon via1 via2 via3 via4}
    set e      [lmap g {0.0 0.06 0.06 0.07 0.07 0.13} {expr {$g * $grow}}]
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        foreach j [list $i [expr {$i + 1}]] {
            set g [lindex $e $j]
            rect [lindex $layers $j] [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
        }
        rect [lindex $cuts $i] $x1 $y1 $x2 $y2
    }
}

# Vertical run from a device exit to a bus, with the cuts onto the bus.
# A run given a width for its current gets cuts as wide.
proc drop {layer x y ybus bus {width {}}} {
    if {$width eq ""} {
        set h [expr {$layer eq "m1" ? 0.15 : 0.25}]
        set v 0.16
    } else {
        set h [expr {$width/2.0}]
        set v [expr {$h - 0.09}]
    }
    rect $layer [expr {$x - $h}] $y [expr {$x + $h}] [expr {$ybus + ($ybus > $y ? 0.3 : -0.3)}]
    if {$bus ne $layer} {
        via {*}[lsort [list $layer $bus]] [expr {$x - $v}] [expr {$ybus - 0.3}] [expr {$x + $v}] [expr {$ybus + 0.3}]
    }
}

# Supply rails, drawn out to the edge verticals at the end
set rails {}
proc rail {net layer y {h 0.4}} { global rails; lappend rails [list $net $layer $y $h] }

proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    set index [lsearch $ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# ---------------------------------------------------------------- devices
array set made {}
proc cell {dev args} {
    global made
    set key "$dev $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$dev {*}$args]
    }
    return $made($key)
}

proc place {inst cell x y {flip 0}} {
    box 0 0 0 0
    getcell $cell {*}[expr {$flip ? "h" : ""}] child 0 0 parent [q $x]um [q $y]um
    identify $inst
}

# Bounding box, in um, of one layer inside a generated cell
proc probe {cell layer x1 y1 x2 y2} {
    global top
    load $cell
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    select area $layer
    set bb [select bbox]
    select clear
    load $top
    lmap v $bb {expr {$v * 0.005}}
}

# Guard ring centre lines
proc ring {cell} { lmap v [cellname list property $cell FIXED_BBOX] {expr {$v * 0.005}} }

proc span {args} { lassign [ring [cell {*}$args]] rl - rr -; expr {$rr - $rl} }

# Device-local coordinates, mirrored for a flipped device
proc lrect {layer x1 y1 x2 y2} {
    global ox oy os
    rect $layer [expr {$ox+$os*$x1}] [expr {$oy+$y1}] [expr {$ox+$os*$x2}] [expr {$oy+$y2}]
}
proc lvia {from to x1 y1 x2 y2 {grow 1}} {
    global ox oy os
    via $from $to [expr {$ox + min($os*$x1, $os*$x2)}] [expr {$oy+$y1}] \
                  [expr {$ox + max($os*$x1, $os*$x2)}] [expr {$oy+$y2}] $grow
}

# MOS wired to three exits: the gate column left of the ring (gx), the
# drain strap leaving left in the upper half (dx) and the source strap
# leaving right in the lower half (sx); flip mirrors them.  ring S ties the
# guard ring to the source, bottom or top puts ring metal there for a rail.
# Style one (one finger): source to the ring in li, drain out right in m1.
proc mos {inst dev x y w l nf {flip 0} {ring S} {style strap}} {
    global ox oy os
    upvar 1 t t
    set opts [list w $w l $l nf $nf]
    if {$ring in {bottom top}} { lappend opts viag[string index $ring 0] 100 }
    set c [cell $dev {*}$opts]
    lassign [ring $c] rl rb rr rt
    lassign [probe $c [string index $dev 0]diffc -200 -200 200 200] x0 - xn -
    set pitch [expr {($xn - $x0 - 0.17) / $nf}]
    set x0    [expr {$x0 + 0.085}]
    lassign [probe $c m1 -200 [expr {$w/2.0 + 0.05}] 200 [expr {$rt - 0.2}]] - ty1 tx2 ty2
    lassign [probe $c m1 -200 [expr {$rb + 0.2}] 200 [expr {-$w/2.0 - 0.05}]] - by1 bx2 by2
    place $inst $c $x $y $flip
    set ox $x; set oy $y; set os [expr {$flip ? -1 : 1}]

    set cl [expr {$rl - 0.65}]
    lrect m1 $cl $ty1 $tx2 $ty2
    lrect m1 $cl $by1 $bx2 $by2
    lrect m1 $cl $by1 [expr {$cl + 0.3}] $ty2
    array set t [list gx [expr {$x + $os*($cl + 0.15)}] gy1 [expr {$y + $by1}] gy2 [expr {$y + $ty2}] \
        rl [expr {$x + min($os*$rl, $os*$rr)}] rr [expr {$x + max($os*$rl, $os*$rr)}] \
        rb [expr {$y + $rb}] rt [expr {$y + $rt}]]

    if {$style eq "one"} {
        lrect li $rl -0.085 $x0 0.085
        lrect m1 [expr {$x0 + $pitch - 0.115}] -0.115 [expr {$rr + 1.0}] 0.115
        set t(dx) [expr {$x + $os*($rr + 1.0)}]
        return
    }
    set lo 0.2
    set hi [expr {$w/2.0 - 0.06}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs   [expr {$x0 + $i*$pitch}]
        set side [expr {$i % 2 ? 1 : -1}]
        lrect m1 [expr {$xs - 0.13}] [expr {$side*($lo - 0.06)}] [expr {$xs + 0.13}] [expr {$side*($hi + 0.06)}]
        lvia m1 m2 [expr {$xs - 0.13}] [expr {$side*$lo}] [expr {$xs + 0.13}] [expr {$side*$hi}] 0
        if {$i % 2} { set dlast $xs }
    }
    lrect m2 [expr {$rl - 1.3}] $lo [expr {$dlast + 0.19}] $hi
    lrect m2 [expr {$x0 - 0.19}] -$hi [expr {$rr + 1.3}] -$lo
    if {$ring eq "S"} {
        lvia li m1 [expr {$rr - 0.085}] -$hi [expr {$rr + 0.085}] -$lo
        lvia m1 m2 [expr {$rr - 0.13}] -$hi [expr {$rr + 0.13}] -$lo 0
    }
    array set t [list dx [expr {$x + $os*($rl - 1.05)}] dy1 [expr {$y + $lo}] dy2 [expr {$y + $hi}] \
                      sx [expr {$x + $os*($rr + 1.05)}] sy1 [expr {$y - $hi}] sy2 [expr {$y - $lo}]]
}

# Row of fingers on one kit device, each stripe and gate left for the
# caller to wire: stripe i lies at x0 + i*pitch and finger k between
# stripes k and k+1.  Finger k has its gate pad above the diffusion (ty1 to
# ty2) if it is in the list up, and below it (by1 to by2) if in down; below
# l 0.26 the kit alternates them.  The ring has cuts to m1 on its left and
# right sides only, so that gate stubs can cross its top and bottom.
proc fingers {inst dev x y w l nf} {
    upvar 1 t t
    set c [cell $dev w $w l $l nf $nf viagl 100 viagr 100]
    lassign [ring $c] rl rb rr rt
    lassign [probe $c [string index $dev 0]diffc -200 -200 200 200] x0 - xn -
    set pitch [expr {($xn - $x0 - 0.17) / $nf}]
    set x0    [expr {$x0 + 0.085}]
    set left  [expr {$rl + 0.3}]
    set right [expr {$rr - 0.3}]
    lassign [probe $c m1 $left [expr {$w/2.0 + 0.05}] $right [expr {$rt - 0.2}]] - ty1 - ty2
    lassign [probe $c m1 $left [expr {$rb + 0.2}] $right [expr {-$w/2.0 - 0.05}]] - by1 - by2

    # Pads of the first two fingers, which the rest repeat.  An empty probe
    # gives a box of one internal unit at the origin.
    foreach k {0 1} {
        set xf [expr {$x0 + ($k + 0.5)*$pitch}]
        lassign [probe $c m1 [expr {$xf - 0.05}] $ty1 [expr {$xf + 0.05}] $ty2] x1 - x2 -
        set above($k) [expr {$x2 - $x1 > 0.05}]
        lassign [probe $c m1 [expr {$xf - 0.05}] $by1 [expr {$xf + 0.05}] $by2] x1 - x2 -
        set below($k) [expr {$x2 - $x1 > 0.05}]
    }
    place $inst $c $x $y
    set up {}
    set down {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$above([expr {$k % 2}])} { lappend up $k }
        if {$below([expr {$k % 2}])} { lappend down $k }
    }
    array set t [list x0 [expr {$x + $x0}] pitch $pitch up $up down $down \
        ty1 [expr {$y + $ty1}] ty2 [expr {$y + $ty2}] by1 [expr {$y + $by1}] by2 [expr {$y + $by2}] \
        rl [expr {$x + $rl}] rr [expr {$x + $rr}] rb [expr {$y + $rb}] rt [expr {$y + $rt}]]
}

# Stripe of a finger row cut to m2 from y1 to y2
proc stripe {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    via m1 m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 0
}

# MIM centred on its capm: the capm box (c) and the x span of the kit's
# strip that brings the bottom plate up to m4 (v)
proc mim {inst side x y {flip 0}} {
    upvar 1 t t
    set c [cell cap_mim_m3_1 w $side l $side]
    lassign [probe $c mimcap -100 -100 100 100] cx1 - cx2 -
    lassign [probe $c via3 -100 -100 100 100] vx1 - vx2 -
    set s  [expr {$flip ? -1 : 1}]
    set cx [expr {($cx1 + $cx2) / 2.0}]
    place $inst $c [expr {$x - $s*$cx}] $y $flip
    set v [lsort -real [list [expr {$x + $s*($vx1 - $cx - 0.08)}] [expr {$x + $s*($vx2 - $cx + 0.08)}]]]
    array set t [list cx1 [expr {$x - $side/2.0}] cx2 [expr {$x + $side/2.0}] \
        cy1 [expr {$y - $side/2.0}] cy2 [expr {$y + $side/2.0}] vx1 [lindex $v 0] vx2 [lindex $v 1]]
}

# Poly resistor with its ring on the VSS rail at ybottom: top (t) and
# bottom (b) contact pads.  Any other device and its parameters may follow.
proc res {inst len x ybottom {dev res_high_po_0p35} args} {
    upvar 1 t t
    set c [cell $dev l $len viagb 100 {*}$args]
    lassign [ring $c] - rb - rt
    set y [expr {$ybottom - $rb}]
    lassign [probe $c m1 -10 0 10 [expr {$rt - 0.2}]] tx1 ty1 tx2 ty2
    lassign [probe $c m1 -10 [expr {$rb + 0.2}] 10 0] bx1 by1 bx2 by2
    place $inst $c $x $y
    array set t [list rb $ybottom bx1 [expr {$x + $bx1}] bx2 [expr {$x + $bx2}] \
        by2 [expr {$y + $by2}] by1 [expr {$y + $by1}] ty2 [expr {$y + $ty2}] \
        tx1 [expr {$x + $tx1}] tx2 [expr {$x + $tx2}] ty1 [expr {$y + $ty1}] rt [expr {$y + $rt}]]
}

# ---------------------------------------------------------------- wells
# Deep n-well under a box, with n-well over all of it and the kit's n-tap
# ring on its edge. The p-well islands are painted into it afterwards.
proc deepwell {x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    sky130::deep_nwell_draw
    rect nwell $x1 $y1 $x2 $y2
}

# NMOS in its own p-well island, margin wide beyond its guard ring, with
# the body on the source. The drain runs up to the m2 rail at ytie on the
# n-well's tap ring, which is tied to the rail above the device.
proc island {inst x y w l nf flip ytie margin {width {}}} {
    upvar 1 t t
    lassign [ring [cell nfet_01v8 w $w l $l nf $nf]] rl rb rr rt
    set i [expr {($rr - $rl)/2 + $margin}]
    rect pwell [expr {$x - $i}] [expr {$y + $rb - $margin}] [expr {$x + $i}] [expr {$y + $rt + $margin}]
    mos $inst nfet_01v8 $x $y $w $l $nf $flip
    drop m2 $t(dx) $t(dy1) $ytie m2 $width
    via li m1 [expr {$x - 0.4}] [expr {$ytie - 0.085}] [expr {$x + 0.4}] [expr {$ytie + 0.085}]
    via m1 m2 [expr {$x - 0.4}] [expr {$ytie - 0.13}] [expr {$x + 0.4}] [expr {$ytie + 0.13}]
}

# ---------------------------------------------------------------- supplies
# VDD and VSS pins on both edges in m2 from 0 to ymax, VSS outside VDD.
# Every rail runs out to its own pins, the m1 ones under VDD to VSS.
proc supplies {X ymax} {
    global rails
    foreach s {-1 1} {
        pin VDD m2 [expr {$s*$X}] 0 [expr {$s*($X + 1.5)}] $ymax
        pin VSS m2 [expr {$s*($X + 2.0)}] 0 [expr {$s*($X + 3.5)}] $ymax
    }
    foreach r $rails {
        lassign $r net layer y h
        set x [expr {$net eq "VSS" ? $X + 2.75 : $X + 0.75}]
        hbus $layer [expr {-$x - 0.75}] [expr {$x + 0.75}] $y $h
        if {$layer eq "m1"} {
            foreach s {-1 1} { via m1 m2 [expr {$s*$x - 0.5}] [expr {$y - 0.2}] [expr {$s*$x + 0.5}] [expr {$y + 0.2}] }
        }
    }
}

# ---------------------------------------------------------------- start
# Delete the old GDS first, so that a run that stops on an error leaves
# nothing behind for the checks to pass on, then open the top cell
proc start {} {
    global top
    file delete build/layout/$top.gds
    cellname create $top
    load $top
    units internal
    snap internal
}

# ---------------------------------------------------------------- output
# GDS for the checks, and a LEF for the integrator with every metal but the
# pins hidden under obstructions
proc finish {} {
    global top
    file mkdir build/layout build/lef
    gds write build/layout/$top.gds
    lef write build/lef/$top.lef -hide
    quit -noprompt
}
