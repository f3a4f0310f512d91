# ============================================================================
#  qtank_gm.tcl          gm stage layout from the kit's Magic generators
# ============================================================================

# ---------------------------------------------------------------- sizes
#                  finger w  l      fingers
set pair         {4.82 0.15    28}      ;# M1 M2 each, in pairs of fingers
set cascode      {5    0.15     9}      ;# M3 M4
set tail         {10   1       60}      ;# M5
set order        {1 2 2 1}              ;# finger pairs of M1 and M2 in turn
#                  side
set coupling     30                     ;# CIP CIN
set decoupling   20                     ;# CVB
#                  length
set feed         20                     ;# RGP RGN
set divider      {18 24}                ;# RBT RBB

set top   qtank_gm
set ports {INP INN TP TN NBIAS VDD VSS}

source [file join [file dirname [info script]] draw.tcl]

start

lassign $pair     pw pl pn
lassign $cascode  cw cl cn
lassign $tail     tw tl tn
lassign $divider  upper lower

if {$pn % [llength $order]} { error "the pair's $pn fingers a side do not fill the order $order" }

# ---------------------------------------------------------------- floorplan
# From the bottom: the MIM row with the bias resistors between the
# coupling MIMs, the tail, then the pair with a cascode at each end.
# INP and INN leave at the bottom edge, TP and TN at the top.
set yR  1.5                                         ;# VSS under the resistor rings
set yVB [expr {$yR + 1.65}]                         ;# VB at the resistors' bottom pads
set yM  [expr {$yR + 2.7 + $coupling/2.0}]
set yD  [expr {$yM + $coupling/2.0 + 1.4}]          ;# VDD for RBT
set yV2 [expr {$yD + 1.5}]
set hT  [expr {$tw/2.0 + 0.785}]
set yT  [expr {$yV2 + 1.0 + $hT}]
set yV1 [expr {$yT + $hT + 1.0}]
set hP  [expr {$pw/2.0 + 0.785}]
set yP  [expr {$yV1 + $hP + 3.15}]
set yC  [expr {$yP + $pw/4.0 - 0.1}]
set yVDD [expr {$yP + $hP + 3.05}]
set ytop [expr {$yVDD + 1.5}]

# ---------------------------------------------------------------- pair
# One row of 2 pn + 2 fingers: a dummy at each end, then pairs of fingers
# around their drain stripe in the order M1 M2 M2 M1, so both devices share
# the row's gradients.  Every other stripe is TAIL.  D1 takes the upper
# quarter of the diffusion and leaves left, D2 the quarter below it and
# leaves right, TAIL the lower half.
set nf [expr {2*$pn + 2}]
fingers MP nfet_01v8 0 $yP $pw $pl $nf
array set row [array get t]
set lo  0.2
set hi  [expr {$pw/2.0 - 0.06}]
set mid [expr {($lo + $hi) / 2.0}]
set band(TAIL) [list [expr {$yP - $hi}] [expr {$yP - $lo}]]
set band(D1)   [list [expr {$yP + $mid + 0.1}] [expr {$yP + $hi}]]
set band(D2)   [list [expr {$yP + $lo}] [expr {$yP + $mid - 0.1}]]
proc side {unit} { global order; lindex $order [expr {$unit % [llength $order]}] }

for {set i 0} {$i <= $nf} {incr i} {
    set x [expr {$row(x0) + $i*$row(pitch)}]
    set net [expr {$i % 2 || $i == 0 || $i == $nf ? "TAIL" : "D[side [expr {$i/2 - 1}]]"}]
    stripe $x {*}$band($net)
    lappend stripes($net) $x
}
rect m2 [expr {$row(x0) - 0.13}] [lindex $band(TAIL) 0] [expr {[lindex $stripes(TAIL) end] + 0.13}] [lindex $band(TAIL) 1]

# Gate stubs to two m2 buses above the ring and two below: GP nearer at the
# top, GN nearer at the bottom, so both gates see the same wiring.  Each
# dummy's gate joins its outer stripe in li, so gate, drain and source are
# all on TAIL and the device is off.
set yTn [expr {$row(rt) + 0.85}]
set yTf [expr {$row(rt) + 1.85}]
set yBn [expr {$row(rb) - 0.85}]
set yBf [expr {$row(rb) - 1.85}]
set bus(GP,up)   $yTn
set bus(GN,up)   $yTf
set bus(GN,down) $yBn
set bus(GP,down) $yBf
for {set k 0} {$k < $nf} {incr k} {
    set x [expr {$row(x0) + ($k + 0.5)*$row(pitch)}]
    foreach where {up down} out {1 -1} pad [list [list $row(ty1) $row(ty2)] [list $row(by2) $row(by1)]] {
        if {$k ni $row($where)} continue
        lassign $pad near far
        if {$k == 0 || $k == $nf - 1} {
            set xs [expr {$x + ($k ? 0.5 : -0.5)*$row(pitch)}]
            set yc [expr {($near + $far) / 2.0}]
            rect li [expr {min($x, $xs - 0.085)}] [expr {$yc - 0.085}] [expr {max($x, $xs + 0.085)}] [expr {$yc + 0.085}]
            rect li [expr {$xs - 0.085}] $yc [expr {$xs + 0.085}] [expr {$yP + $out*($pw/2.0 - 0.1)}]
            rect m1 [expr {$x - 0.145}] $near [expr {$x + 0.145}] [expr {$far + $out*0.07}]
            continue
        }
        set net G[expr {[side [expr {($k - 1)/2}]] == 1 ? "P" : "N"}]
        drop m1 $x $near $bus($net,$where) m2
        lappend gates($net,$where) $x
    }
}

# GP's buses join at the left end and GN's at the right, in m3
set xcL [expr {$row(rl) - 1.2}]
set xcR [expr {$row(rr) + 1.2}]
foreach net {GP GN} xc [list $xcL $xcR] s {-1 1} {
    foreach where {up down} {
        set xs [lsort -real $gates($net,$where)]
        set inner [expr {$s < 0 ? [lindex $xs end] + 0.22 : [lindex $xs 0] - 0.22}]
        hbus m2 [expr {$xc + $s*0.3}] $inner $bus($net,$where) 0.3
        via m2 m3 [expr {$xc - 0.2}] [expr {$bus($net,$where) - 0.3}] [expr {$xc + 0.2}] [expr {$bus($net,$where) + 0.3}]
    }
    rect m3 [expr {$xc - 0.25}] [expr {$bus($net,down) - 0.3}] [expr {$xc + 0.25}] [expr {$bus($net,up) + 0.3}]
    via m3 m4 [expr {$xc - 0.2}] [expr {$bus($net,down) - 0.3}] [expr {$xc + 0.2}] [expr {$bus($net,down) + 0.3}]
}

# ring to the VSS rail below on both sides
rail VSS m1 $yV1
foreach x [list $row(rl) $row(rr)] {
    rect m1 [expr {$x - 0.115}] [expr {$yV1 - 0.4}] [expr {$x + 0.115}] [expr {$row(rb) + 0.5}]
}

# ---------------------------------------------------------------- cascodes
# M3 left of the pair on D1, M4 right on D2, sources facing the pair and
# gates up to VDD; their drains leave outward and rise in m4 to the TN and
# TP pins at the top edge, mirrored, so both are the same length and width
set xj [expr {$xcL - 1.0}]
set wc [span nfet_01v8 w $cw l $cl nf $cn]
set xM [expr {-$xj + 1.05 + $wc/2.0}]
rail VDD m1 $yVDD
foreach {inst net drain s} {M3 D1 TN -1  M4 D2 TP 1} {
    mos $inst nfet_01v8 [expr {$s*$xM}] $yC $cw $cl $cn [expr {$s > 0}] bottom
    rect m1 [expr {$s*$xM - 0.5}] [expr {$yV1 - 0.4}] [expr {$s*$xM + 0.5}] $t(rb)
    drop m1 $t(gx) $t(gy2) $yVDD m1
    lassign $band($net) y1 y2
    set xs [lsort -real $stripes($net)]
    set inner [expr {$s < 0 ? [lindex $xs end] + 0.13 : [lindex $xs 0] - 0.13}]
    rect m2 [expr {$t(sx) - 0.25}] $t(sy1) [expr {$t(sx) + 0.25}] $y2
    rect m2 $t(sx) $y1 $inner $y2
    via m2 m4 [expr {$t(dx) - 0.25}] $t(dy1) [expr {$t(dx) + 0.25}] $t(dy2)
    rect m4 [expr {$t(dx) - 0.4}] $t(dy1) [expr {$t(dx) + 0.4}] $ytop
    pin $drain m4 [expr {$t(dx) - 0.4}] [expr {$ytop - 1.0}] [expr {$t(dx) + 0.4}] $ytop
}

# ---------------------------------------------------------------- tail
# M5 under the pair: TAIL comes down in m3 onto its drain strap, its
# source drops to the VSS rail below, and NBIAS leaves left in m3
mos M5 nfet_01v8 0 $yT $tw $tl $tn
set ysp [expr {([lindex $band(TAIL) 0] + [lindex $band(TAIL) 1]) / 2.0}]
set ytd [expr {($t(dy1) + $t(dy2)) / 2.0}]
foreach x {-7.5 -2.5 2.5 7.5} {
    via m2 m3 [expr {$x - 0.2}] [expr {$ysp - 0.5}] [expr {$x + 0.2}] [expr {$ysp + 0.5}]
    rect m3 [expr {$x - 0.3}] [expr {$ytd - 0.5}] [expr {$x + 0.3}] [expr {$ysp + 0.5}]
    via m2 m3 [expr {$x - 0.2}] [expr {$ytd - 0.5}] [expr {$x + 0.2}] [expr {$ytd + 0.5}]
}
rail VSS m1 $yV2
drop m2 $t(sx) $t(sy2) $yV2 m1
set yNB [expr {$yT - 1.2}]
via m1 m3 [expr {$t(gx) - 0.15}] [expr {$yNB - 0.3}] [expr {$t(gx) + 0.15}] [expr {$yNB + 0.3}]
set xNB $t(gx)

# ---------------------------------------------------------------- MIMs and bias
# CVB on the axis with RBT and RGP left of it and RBB and RGN right, the
# coupling MIMs outside with their bottom plate strips facing the feed
# resistors.  Every resistor ring sits on the bottom VSS rail, and VB runs
# in m2 along their bottom pads.
rail VSS m1 $yR
rail VDD m1 $yD
set xr1 [expr {$decoupling/2.0 + 0.93 + 1.5 + 0.74}]      ;# past CVB's plate
set xr2 [expr {$xr1 + 2.5}]
hbus m2 [expr {-$xr2 - 0.3}] [expr {$xr2 + 0.3}] $yVB 0.3

foreach {inst len x} [list RBT $upper -$xr1  RBB $lower $xr1  RGP $feed -$xr2  RGN $feed $xr2] {
    res $inst $len $x $yR
    via m1 m2 [expr {$x - 0.16}] [expr {$yVB - 0.3}] [expr {$x + 0.16}] [expr {$yVB + 0.3}]
    set head($inst) [list $t(ty2) $t(rt)]
}

# RBT's top end up to VDD, RBB's top end to its own ring
set x -$xr1
lassign $head(RBT) ty rt
rect m1 [expr {$x - 0.15}] [expr {$ty - 0.3}] [expr {$x + 0.15}] [expr {$yD + 0.3}]
lassign $head(RBB) ty rt
rect li [expr {$xr1 - 0.175}] [expr {$ty - 0.5}] [expr {$xr1 + 0.175}] $rt

# CVB: top plate down to VB in m4, bottom plate to the VSS rail in m1
set yc [expr {$yVB + 2.0 + 0.2 + $decoupling/2.0}]
set xd -0.73                                        ;# plate on the axis
mim CVB $decoupling $xd $yc
rect m4 [expr {$xd - 1.0}] [expr {$yVB - 0.37}] [expr {$xd + 1.0}] [expr {$t(cy1) + 0.5}]
via m2 m4 [expr {$xd - 0.5}] [expr {$yVB - 0.3}] [expr {$xd + 0.5}] [expr {$yVB + 0.3}]
set xv [expr {$t(cx2) + 0.55}]
via m1 m3 $xv [expr {$yc - 1.0}] [expr {$xv + 0.4}] [expr {$yc + 1.0}]
rect m1 $xv $yR [expr {$xv + 0.4}] [expr {$yc + 1.0}]

# CIP and CIN: top plates down to the input pins, bottom plate strips up
# to the gate connectors and across to the feed resistors' top ends
set xC [expr {$xr2 + 0.95 + 1.5 + 1.66 + $coupling/2.0}]  ;# strip past RGP
foreach {inst input res net s xc} [list CIP INP RGP GP -1 $xcL  CIN INN RGN GN 1 $xcR] {
    set x [expr {$s*$xC}]
    mim $inst $coupling $x $yM [expr {$s > 0}]
    rect m4 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] [expr {$t(cy1) + 1.0}]
    pin $input m4 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] 1.0
    rect m4 $t(vx1) $yM $t(vx2) [expr {$bus($net,down) + 0.3}]
    hbus m4 [expr {$s < 0 ? $t(vx1) : $t(vx2)}] [expr {$xc - $s*0.27}] $bus($net,down) 0.3
    lassign $head($res) ty
    set xr [expr {$s*$xr2}]
    via m1 m4 [expr {$xr - 0.16}] [expr {$ty - 0.6}] [expr {$xr + 0.16}] $ty
    hbus m4 [expr {$s < 0 ? $t(vx1) : $t(vx2)}] [expr {$xr - $s*0.23}] [expr {$ty - 0.3}] 0.3
}

# ---------------------------------------------------------------- supplies and pins
# VSS outside VDD on both edges in m2; the m1 rails pass under VDD to VSS
set X [expr {$xC + $coupling/2.0 + 0.2 + 1.5}]
supplies $X $ytop
hbus m3 [expr {-$X - 3.5}] $xNB $yNB 0.3
pin NBIAS m3 [expr {-$X - 3.5}] [expr {$yNB - 0.3}] [expr {-$X - 2.5}] [expr {$yNB + 0.3}]

# ---------------------------------------------------------------- output
finish
