# ============================================================================
#  qtank_core.tcl        core layout from the kit's Magic generators
# ============================================================================

# ---------------------------------------------------------------- sizes
#                  finger w  l      fingers
set follower     {10   0.3     18}      ;# M1A M1B M2A M2B
set cascode      {10   0.15     8}      ;# MC1 MC2, m=2 each
set mirror       {10   0.5     40}      ;# MS1 MS2, m=2 each
set diode        {16   0.5      2}      ;# MD
set switch       {5    0.15}            ;# MW, low Vt, 2^bit fingers
set pulldown     {0.42 0.5 1 2 4}       ;# MDA MDB width by bit
set pullup       {0.42 1}               ;# MUA MUB w l
#                  side  units
set c1           {30     6}             ;# each side
set c3           20                     ;# C3A C3B
set cf           2                      ;# fixed MIM side, cut from 4 since the gm stage and buffer are drawn
set cnc          15
set unit         4.9
set bits         5
#                  length
set bleed        18                     ;# RBA RBB
set divider      {12 36}                ;# RCT RCB

set top   qtank_core
set ports {TP TN QBIAS TUNE4 TUNE3 TUNE2 TUNE1 TUNE0 VDD VSS}

source [file join [file dirname [info script]] draw.tcl]

start

lassign $follower fw fl fn
lassign $cascode  cw cl cn
lassign $mirror   mw ml mn
lassign $diode    dw dl dn
lassign $switch   sw sl
lassign $c1 c1side c1units

# ---------------------------------------------------------------- floorplan
# C3B and C3A either side of the axis, C1 outside them; every kit strip
# faces the axis, and x1 is the capm centre of the innermost C1A column
set rows1 [expr {int(ceil(sqrt($c1units)))}]
set cols1 [expr {int(ceil(double($c1units) / $rows1))}]
set p1    [expr {$c1side + 3.16}]
set h3    [expr {$c3 + 2.51}]
set e1    [expr {-$h3 - 1.3}]
set x1    [expr {$e1 - 1.66 - $c1side/2.0}]
set gap   4.0

# ---------------------------------------------------------------- mirror
# MS1 MS2 MD MS2 MS1, right half mirrored; QBIAS and VSS below, K1 K2 above
set wm  [span nfet_01v8 w $mw l $ml nf $mn]
set wd  [span nfet_01v8 w $dw l $dl nf $dn]
set hm  [expr {max($mw, $dw)/2.0 + 0.785}]
set xm  [expr {$wd/2 + 2*$gap + 2*$wm}]
set yC  [expr {$hm + 4.0}]
set yV  [expr {$yC - $hm - 2.9}]
set yQ  [expr {$yC - $hm - 1.4}]
set yK1 [expr {$yC + $hm + 1.4}]
set yK2 [expr {$yC + $hm + 2.9}]
rail VSS m1 $yV
foreach y [list $yQ $yK1 $yK2] { hbus m3 [expr {-$xm - 1.5}] [expr {$xm + 1.5}] $y }
pin QBIAS m3 -1 [expr {$yQ - 0.4}] 1 [expr {$yQ + 0.4}]
foreach {inst k x flip} [list MS1A 1 [expr {-$wd/2 - 2*$gap - 1.5*$wm}] 0 \
                              MS2A 2 [expr {-$wd/2 - $gap - 0.5*$wm}] 0 \
                              MS2B 2 [expr {$wd/2 + $gap + 0.5*$wm}] 1 \
                              MS1B 1 [expr {$wd/2 + 2*$gap + 1.5*$wm}] 1] {
    mos $inst nfet_01v8 $x $yC $mw $ml $mn $flip
    drop m2 $t(dx) $t(dy1) [set yK$k] m3
    drop m2 $t(sx) $t(sy2) $yV m1
    drop m1 $t(gx) $t(gy1) $yQ m3
}
mos MD nfet_01v8 0 $yC $dw $dl $dn
drop m2 $t(dx) $t(dy2) $yQ m3
drop m2 $t(sx) $t(sy2) $yV m1
via m1 m2 [expr {$t(gx) - 0.15}] [expr {$yC + 1.0}] [expr {$t(gx) + 0.15}] [expr {$yC + 1.6}] 0

# ---------------------------------------------------------------- cascodes
# MC1 MC2 MC2 MC1, body on the VSS rail; sources down to K, gates up to
# NCAS, drains up to S2 and S1
set wc  [span nfet_01v8 w $cw l $cl nf $cn]
set hc  [expr {$cw/2.0 + 0.785}]
set yB  [expr {$yK2 + 2.0 + $hc}]
set yVB [expr {$yB - $hc - 1.0}]
set yN  [expr {$yB + $hc + 1.0}]
set yS2 [expr {$yB + $hc + 2.5}]
set yS1 [expr {$yB + $hc + 4.0}]
set xn  [expr {1.5*$gap + 2*$wc + 2.0}]
rail VSS m1 $yVB
hbus m1 -$xn $xn $yN 0.3
foreach {inst k x flip} [list MC1A 1 [expr {-1.5*$gap - 1.5*$wc}] 0  MC2A 2 [expr {-0.5*$gap - 0.5*$wc}] 0 \
                              MC2B 2 [expr {0.5*$gap + 0.5*$wc}] 1   MC1B 1 [expr {1.5*$gap + 1.5*$wc}] 1] {
    mos $inst nfet_01v8 $x $yB $cw $cl $cn $flip bottom
    drop m2 $t(dx) $t(dy1) [set yS$k] m3
    drop m2 $t(sx) $t(sy2) [set yK$k] m3
    drop m1 $t(gx) $t(gy2) $yN m1
    rect m1 $t(rl) [expr {$yVB - 0.4}] $t(rr) $t(rb)
    lappend sx$k $t(dx)
}

# ---------------------------------------------------------------- followers
# M1A M2A M2B M1B, each in its own p-well island of one deep n-well with
# the body on the source; sources down to S1 S2, drains up to VDD on the
# well's tap ring, gates up to the TP and TN buses
set wf     [span nfet_01v8 w $fw l $fl nf $fn]
set hf     [expr {$fw/2.0 + 0.785}]
set pf     [expr {$wf + 3.3}]
set island 0.885
set edge   [expr {$island + 1.33}]
set yA     [expr {$yS1 + 1.0 + $edge + $hf}]
set xd     [expr {1.5*$pf + $wf/2 + $edge}]
set yd1    [expr {$yA - $hf - $edge}]
set yd2    [expr {$yA + $hf + $edge}]
set yVDD   [expr {$yd2 + 0.03}]
set yTP    [expr {$yVDD + 1.6}]
set yTN    [expr {$yVDD + 3.1}]
deepwell -$xd $yd1 $xd $yd2
rail VDD m2 $yVDD 0.5
foreach {inst k x flip} [list M1A 1 [expr {-1.5*$pf}] 0  M2A 2 [expr {-0.5*$pf}] 0 \
                              M2B 2 [expr {0.5*$pf}] 1   M1B 1 [expr {1.5*$pf}] 1] {
    island $inst $x $yA $fw $fl $fn $flip $yVDD $island
    drop m2 $t(sx) $t(sy2) [set yS$k] m3
    drop m1 $t(gx) $t(gy2) [expr {$k == 1 ? $yTP : $yTN}] m4
    lappend sx$k $t(sx)
    lappend gx$k $t(gx)
}

# ---------------------------------------------------------------- bleed and bias
# RBA RBB beside the well; the NCAS divider and its MIM left of the S1
# riser, every resistor ring on the cascodes' VSS rail
set xr  [expr {$xd + 2.5}]
set xs1 [expr {min($e1 - 1.0, -$xd - 5.0)}]
foreach {inst k x} [list RBA 1 -$xr RBB 2 $xr] {
    res $inst $bleed $x $yVB
    rect m1 $t(bx1) $t(rb) $t(bx2) $t(by2)
    rect m1 [expr {$x - 0.15}] [expr {[set yS$k] - 0.3}] [expr {$x + 0.15}] $t(ty2)
    via m1 m3 [expr {$x - 0.16}] [expr {[set yS$k] - 0.16}] [expr {$x + 0.16}] [expr {[set yS$k] + 0.16}]
    lappend sx$k $x
}
set x [expr {$xs1 - 3.0}]
res RCB [lindex $divider 1] $x $yVB
rect m1 $t(bx1) $t(rb) $t(bx2) $t(by2)
rect m1 [expr {$x - 0.15}] [expr {$yN - 0.3}] [expr {$x + 0.15}] $t(ty2)
set x [expr {$x - 4.0}]
res RCT [lindex $divider 0] $x $yVB
rect m1 [expr {$x - 0.15}] $t(by1) [expr {$x + 0.15}] [expr {$yN + 0.3}]
via m1 m2 [expr {$x - 0.16}] [expr {$t(ty2) - 0.32}] [expr {$x + 0.16}] $t(ty2)
rect m2 [expr {$x - 0.25}] [expr {$t(ty2) - 0.4}] [expr {$x + 0.25}] [expr {$yVDD + 0.5}]
set yF [expr {$yN + 1.7 + $cnc/2.0}]
mim CNC $cnc [expr {$x - 4.66 - $cnc/2.0}] $yF
set xt [expr {$t(cx1) - 2.5}]
set xleft [expr {$xt - 1.0}]
rect m4 $xt [expr {$t(cy2) - 2.0}] [expr {$t(cx1) + 1.0}] [expr {$t(cy2) - 0.5}]
via m1 m4 $xt [expr {$t(cy2) - 2.0}] [expr {$xt + 0.6}] [expr {$t(cy2) - 0.5}]
rect m1 $xt [expr {$yN - 0.3}] [expr {$xt + 0.6}] [expr {$t(cy2) - 0.5}]
hbus m1 [expr {$xt - 0.5}] -$xn $yN 0.3
set xv [expr {$t(cx2) + 0.55}]
via m2 m3 $xv [expr {$yF - 1.0}] [expr {$xv + 0.4}] [expr {$yF + 1.0}]
rect m2 $xv $yVB [expr {$xv + 0.4}] [expr {$yF + 1.0}]
via m1 m2 $xv [expr {$yVB - 0.2}] [expr {$xv + 0.4}] [expr {$yVB + 0.2}]

# ---------------------------------------------------------------- C1 C3
# C1A C3B C3A C1B mirrored about the axis.  Each side's bottom sheet takes
# its C1 and the C3 next to it (S1 left, S2 right), and the C1 tops join on
# the TP and TN bars above.  Each C3 top crosses to the other C3's kit strip
# in m4, C3B's over the pair and C3A's under it.
set yE0 [expr {$yTN + 1.5}]
set yc  [expr {$yE0 + 3.0}]
set cy1 $yc
proc tops {y} {
    upvar 1 t t
    rect m4 [expr {$t(cx1) + 0.5}] [expr {$t(cy1) + 0.5}] [expr {$t(cx2) - 0.5}] $y
}
set c1tops {}
for {set n 0} {$n < $c1units} {incr n} {
    set x [expr {$x1 - ($n / $rows1)*$p1}]
    set y [expr {$yc + $c1side/2.0 + ($n % $rows1)*($c1side + 1.7)}]
    foreach s {1 -1} {
        mim C1[expr {$s > 0 ? "A" : "B"}]_$n $c1side [expr {$s*$x}] $y [expr {$s < 0}]
        lappend c1tops [array get t]
    }
    set cy1 [expr {max($cy1, $t(cy2) + 0.2)}]
}
mim C3B $c3 [expr {-$c3/2.0 - 2.31}] [expr {$yc + $c3/2.0}]
set cy3 [expr {$t(cy2) + 3.0}]
tops $cy3
set over  [list [expr {$t(cx1) + 0.5}] [expr {$cy3 - 2.0}]]
set under [list $t(vx1) $t(vx2) $t(cy1)]
mim C3A $c3 [expr {$c3/2.0 + 2.31}] [expr {$yc + $c3/2.0}] 1
tops $yE0
rect m4 {*}$over $t(vx2) $cy3
rect m4 $t(vx1) $t(cy2) $t(vx2) [expr {$cy3 - 2.0}]
lassign $under vx1 vx2 y
rect m4 $vx1 $yE0 [expr {$t(cx2) - 0.5}] [expr {$yE0 + 2.0}]
rect m4 $vx1 $yE0 $vx2 $y
set yCF [expr {max($cy1, $cy3) + 1.5 + $cf/2.0}]
foreach c $c1tops { array set t $c; tops $yCF }

set xc1 [expr {$x1 - ($cols1 - 1)*$p1 - $c1side/2.0 - 0.2}]
foreach s {1 -1} { rect m3 [expr {$s*$xc1}] [expr {$yE0 + 0.3}] [expr {-$s*$h3}] $cy1 }

# S1 and S2 buses under the well, risers up to the C1 sheets
rect m3 [expr {$xs1 - 0.5}] $yS1 [expr {$xs1 + 0.5}] [expr {$yE0 + 1.0}]
rect m3 [expr {-$xs1 - 0.5}] $yS2 [expr {-$xs1 + 0.5}] [expr {$yE0 + 1.0}]
hbus m3 [expr {$xs1 - 0.5}] [expr {[tcl::mathfunc::max {*}$sx1] + 0.3}] $yS1
hbus m3 [expr {[tcl::mathfunc::min {*}$sx2] - 0.3}] [expr {-$xs1 + 0.5}] $yS2
pin S1 m3 [expr {$xs1 - 0.5}] [expr {$yS1 - 0.4}] [expr {$xs1 + 0.5}] [expr {$yS1 + 0.4}]
pin S2 m3 [expr {-$xs1 - 0.5}] [expr {$yS2 - 0.4}] [expr {-$xs1 + 0.5}] [expr {$yS2 + 0.4}]

# ---------------------------------------------------------------- CF, TP and TN
# The bars are kept over 3 um tall: a thinner bar between two wide straps
# trips Magic's rule on metal attached to wide metal (met4.5a).
mim CF $cf 0 $yCF
set xTP [expr {$xc1 - 2.5}]
rect m4 $xTP [expr {$yCF - 1.7}] 0 [expr {$yCF + 1.7}]
rect m4 $t(vx1) [expr {$yCF - 1.7}] [expr {-$xTP}] [expr {$yCF + 1.7}]
rect m4 $xTP $yTP [expr {$xTP + 1.0}] $yCF
rect m4 [expr {-$xTP}] $yTN [expr {-$xTP - 1.0}] $yCF
hbus m4 $xTP [expr {[tcl::mathfunc::max {*}$gx1] + 0.3}] $yTP
hbus m4 [expr {[tcl::mathfunc::min {*}$gx2] - 0.3}] [expr {-$xTP}] $yTN
pin TP m4 [expr {$xTP + 4.0}] [expr {$yCF - 1.5}] [expr {$xTP + 6.0}] [expr {$yCF + 1.5}]
pin TN m4 [expr {-$xTP - 6.0}] [expr {$yCF - 1.5}] [expr {-$xTP - 4.0}] [expr {$yCF + 1.5}]

# ---------------------------------------------------------------- bank
# Unit MIMs on the TP side and their mirror on the TN side, each a
# common-centroid grid about one centre unit (bit 0) inside a ring of
# dummies; bit b has 2^b units a side.  A bottom plate drops to an m2 track
# of its bit under its row, which runs to the bit's collector in the spine.
set units [expr {(1 << $bits) - 1}]
set ncol  [expr {int(sqrt($units)) | 1}]
set nrow  [expr {int(ceil(double($units) / $ncol)) | 1}]
set px    [expr {$unit + 3.16}]
set py    [expr {$unit + 1.7}]
set tp    [expr {min(0.9, ($unit - 0.6) / $bits)}]
set spine [expr {2.5 + ($bits - 1)*1.5 + 1.9}]
proc collector {bit} { expr {2.5 + $bit*1.5} }

# Grid positions in pairs through the centre, nearest first; pair k goes
# to bit bits-1-z, z the trailing zeros of k
set cc [expr {($ncol - 1) / 2.0}]
set rc [expr {($nrow - 1) / 2.0}]
set order {}
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        set dx [expr {$c - $cc}]
        set dy [expr {$r - $rc}]
        if {$dx < 0 || ($dx == 0 && $dy <= 0)} {
            lappend order [list [expr {$dx*$dx + $dy*$dy}] [expr {atan2($dy, $dx)}] $c $r]
        }
    }
}
set k 0
foreach p [lrange [lsort -real -index 0 [lsort -real -index 1 $order]] 0 [expr {(1 << ($bits - 1)) - 1}]] {
    lassign $p - - c r
    for {set z 0} {$k && !(($k >> $z) & 1)} {incr z} {}
    set b [expr {$k ? $bits - 1 - $z : 0}]
    set bit($c,$r) $b
    set bit([expr {$ncol - 1 - $c}],[expr {$nrow - 1 - $r}]) $b
    incr k
}

set yb0  [expr {$yCF + $cf/2.0 + 1.7 + $unit/2.0}]
set xb0  [expr {-$spine - 1.66 - $unit/2.0}]
set ytop [expr {$yb0 + ($nrow + 1)*$py}]
foreach s {1 -1} {
    for {set i 0} {$i < $ncol + 2} {incr i} {
        set x [expr {$s*($xb0 - $i*$px)}]
        for {set j 0} {$j < $nrow + 2} {incr j} {
            set y [expr {$yb0 + $j*$py}]
            mim C[expr {$s > 0 ? "A" : "B"}]_${i}_$j $unit $x $y [expr {$s < 0}]
            set key [expr {$i - 1}],[expr {$j - 1}]
            if {![info exists bit($key)]} {
                rect m4 [expr {$x + $s*($unit/2.0 - 0.6)}] [expr {$y - 1.0}] $t(v[expr {$s > 0 ? "x2" : "x1"}]) [expr {$y + 1.0}]
                continue
            }
            set b  $bit($key)
            set yt [expr {$y + ($b - ($bits - 1)/2.0)*$tp}]
            set xv [expr {$x + $s*($unit/2.0 + 0.55)}]
            set xc [expr {-$s*[collector $b]}]
            via m2 m3 [expr {$xv - 0.2}] [expr {$yt - 0.2}] [expr {$xv + 0.2}] [expr {$yt + 0.2}] 0
            rect m2 $xv [expr {$yt - 0.2}] [expr {$xc + $s*0.3}] [expr {$yt + 0.2}]
            via m2 m3 [expr {$xc - 0.2}] [expr {$yt - 0.2}] [expr {$xc + 0.2}] [expr {$yt + 0.2}] 0
            if {![info exists low($b)] || $yt < $low($b)} { set low($b) $yt }
        }
        rect m4 [expr {$x - $unit/2.0 + 0.5}] $yCF [expr {$x + $unit/2.0 - 0.5}] [expr {$ytop + $unit/2.0 - 0.5}]
    }
}

# ---------------------------------------------------------------- switches
# A row a bit above the bank, MSB first: MW on the axis, MDA and MUA left
# of the collectors, MDB and MUB mirrored; TUNE under the row, VSS below
# it and VDD above
set hw    [expr {$sw/2.0 + 0.785}]
set dn    1.9
set below [expr {$dn + [tcl::mathfunc::max {*}$pulldown]/2.0 + 0.785}]
set pitch [expr {$below + $hw + 4.4}]
set xa    [expr {-[collector [expr {$bits - 1}]] - 2.6}]
set y     [expr {$ytop + $unit/2.0 + $below + 4.0}]
set ymax  [expr {$y + ($bits - 1)*$pitch + $hw + 2.0}]
for {set n 0} {$n < $bits} {incr n} {
    set b  [expr {$bits - 1 - $n}]
    set xc [collector $b]
    set yT [expr {$y - $below - 0.9}]
    set yV [expr {$y - $below - 1.8}]
    set xT [expr {$xleft + 2.0 + $n*1.5}]
    rail VSS m1 $yV
    rail VDD m1 [expr {$y + $hw + 1.0}]
    rect m3 [expr {$xT - 0.3}] [expr {$yT - 0.3}] [expr {$xT + 0.3}] $ymax
    via m2 m3 [expr {$xT - 0.16}] [expr {$yT - 0.16}] [expr {$xT + 0.16}] [expr {$yT + 0.16}]
    lappend tunes TUNE$b $xT

    mos MW$b nfet_01v8_lvt 0 $y $sw $sl [expr {1 << $b}] 0 bottom
    rect m2 [expr {-$xc - 0.3}] [expr {$y + 0.2}] $t(dx) [expr {$y + 0.8}]
    via m2 m3 [expr {-$xc - 0.2}] [expr {$y + 0.3}] [expr {-$xc + 0.2}] [expr {$y + 0.7}] 0
    rect m2 [expr {$xc + 0.3}] [expr {$y - 0.8}] $t(sx) [expr {$y - 0.2}]
    via m2 m3 [expr {$xc - 0.2}] [expr {$y - 0.7}] [expr {$xc + 0.2}] [expr {$y - 0.3}] 0
    rect m1 $t(rl) $yV $t(rr) $t(rb)
    drop m1 $t(gx) $t(gy1) $yT m2
    set gates [list $t(gx)]
    foreach s {1 -1} {
        set side [expr {$s > 0 ? "A" : "B"}]
        rect m3 [expr {-$s*$xc - 0.4}] [expr {$low($b) - 0.3}] [expr {-$s*$xc + 0.4}] [expr {$y + 0.8}]
        mos MD$side$b nfet_01v8 [expr {$s*$xa}] [expr {$y - $dn}] [lindex $pulldown $b] $sl 1 [expr {$s < 0}] bottom one
        rect m1 $t(dx) [expr {$y - $dn - 0.115}] [expr {-$s*($xc - 0.2)}] [expr {$y - $dn + 0.115}]
        via m1 m3 [expr {-$s*$xc - 0.16}] [expr {$y - $dn - 0.16}] [expr {-$s*$xc + 0.16}] [expr {$y - $dn + 0.16}]
        rect m1 $t(rl) $yV $t(rr) $t(rb)
        drop m1 $t(gx) $t(gy1) $yT m2
        lappend gates $t(gx)
        set xu [expr {($s > 0 ? $t(rl) : $t(rr)) - $s*3.6}]
        mos MU$side$b pfet_01v8 $xu [expr {$y - $dn}] {*}$pullup 1 [expr {$s < 0}] top one
        via m1 m2 [expr {$t(dx) - 0.16}] [expr {$y - $dn - 0.16}] [expr {$t(dx) + 0.16}] [expr {$y - $dn + 0.16}]
        rect m2 $t(dx) [expr {$y - $dn - 0.16}] [expr {-$s*$xc}] [expr {$y - $dn + 0.16}]
        rect m1 $t(rl) $t(rt) $t(rr) [expr {$y + $hw + 1.0}]
        drop m1 $t(gx) $t(gy1) $yT m2
        lappend gates $t(gx)
    }
    hbus m2 $xT [expr {[tcl::mathfunc::max {*}$gates] + 0.3}] $yT 0.2
    set y [expr {$y + $pitch}]
}

# ---------------------------------------------------------------- supplies and pins
supplies [expr {max(-$xTP + 2.0, $xm + 2.5)}] $ymax
foreach {name x} $tunes { pin $name m3 [expr {$x - 0.3}] [expr {$ymax - 1.0}] [expr {$x + 0.3}] $ymax }

# ---------------------------------------------------------------- output
finish
