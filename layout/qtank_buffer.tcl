# ============================================================================
#  qtank_buffer.tcl      output buffer layout from the kit's Magic generators
# ============================================================================

# ---------------------------------------------------------------- sizes
#                  finger w  l      fingers
set follower     {5    0.15    60}      ;# M1A M1B M2A M2B
set cascode      {10   0.15     7}      ;# MC1 MC2, two halves each
set sink         {10   1       55}      ;# MS1 MS2, two halves each
#                  side
set cnc          15
set coc          15
#                  length
set divider      {8 28}                 ;# RCT RCB
set common       8                      ;# ROP RON
set gate         {5 2}                  ;# RGP RGN w l
#                  width
set run          0.9                    ;# m2 runs of 2.75 mA a device

set top   qtank_buffer
set ports {TP TN OUTP OUTN NBIAS VDD VSS}

source [file join [file dirname [info script]] draw.tcl]

start

lassign $follower fw fl fn
lassign $cascode  cw cl cn
lassign $sink     mw ml mn
lassign $gate     gw gl
set gap 4.0

# ---------------------------------------------------------------- sinks
# A cross-coupled quad, MS1 MS2 in the lower row and MS2 MS1 in the upper,
# the right device of each row mirrored.  Each row has its VSS rail and
# NBIAS bus below it and its K1 K2 buses above; m4 joins the rows' buses
# at the ends, K1 and NBIAS on the left, K2 on the right.
set wm  [span nfet_01v8 w $mw l $ml nf $mn]
set hm  [expr {$mw/2.0 + 0.785}]
set xm  [expr {0.5*$gap + $wm}]
set xs  [expr {0.5*($gap + $wm)}]
set yC  [expr {$hm + 4.0}]
foreach row {1 2} pair {{MS1A 1 MS2A 2} {MS2B 2 MS1B 1}} {
    set yV  [expr {$yC - $hm - 2.9}]
    set yQ  [expr {$yC - $hm - 1.4}]
    set yK1 [expr {$yC + $hm + 1.4}]
    set yK2 [expr {$yC + $hm + 2.9}]
    rail VSS m1 $yV
    foreach y [list $yQ $yK1 $yK2] { hbus m3 [expr {-$xm - 4.6}] [expr {$xm + 3.1}] $y }
    foreach {inst k} $pair s {-1 1} {
        mos $inst nfet_01v8 [expr {$s*$xs}] $yC $mw $ml $mn [expr {$s > 0}]
        drop m2 $t(dx) $t(dy1) [set yK$k] m3 $run
        drop m2 $t(sx) $t(sy2) $yV m1 $run
        drop m1 $t(gx) $t(gy1) $yQ m3
    }
    lappend joins [list $yQ $yK1 $yK2]
    set yC [expr {$yK2 + 3.9 + $hm}]
}
foreach {index x} [list 0 [expr {-$xm - 4.0}] 1 [expr {-$xm - 2.5}] 2 [expr {$xm + 2.5}]] {
    set ys [lmap row $joins { lindex $row $index }]
    foreach y $ys { via m3 m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
    rect m4 [expr {$x - 0.37}] [expr {[lindex $ys 0] - 0.37}] [expr {$x + 0.37}] [expr {[lindex $ys 1] + 0.37}]
}
set yQ [lindex $joins 0 0]
rect m3 -0.4 0 0.4 $yQ
pin NBIAS m3 -0.4 0 0.4 0.8

# ---------------------------------------------------------------- cascodes
# MC1 MC2 MC2 MC1, body on the VSS rail; sources down to K, gates up to
# NCAS, drains up to the output buses
set wc  [span nfet_01v8 w $cw l $cl nf $cn]
set hc  [expr {$cw/2.0 + 0.785}]
set yB  [expr {$yK2 + 2.0 + $hc}]
set yVB [expr {$yB - $hc - 1.0}]
set yN  [expr {$yB + $hc + 1.0}]
set yO2 [expr {$yB + $hc + 2.5}]
set yO1 [expr {$yB + $hc + 4.0}]
set xn  [expr {1.5*$gap + 2*$wc + 2.0}]
rail VSS m1 $yVB
hbus m1 -$xn $xn $yN 0.3
foreach {inst k x flip} [list MC1A 1 [expr {-1.5*($gap + $wc)}] 0  MC2A 2 [expr {-0.5*($gap + $wc)}] 0 \
                              MC2B 2 [expr {0.5*($gap + $wc)}] 1   MC1B 1 [expr {1.5*($gap + $wc)}] 1] {
    mos $inst nfet_01v8 $x $yB $cw $cl $cn $flip bottom
    drop m2 $t(dx) $t(dy1) [set yO$k] m3 $run
    drop m2 $t(sx) $t(sy2) [set yK$k] m3 $run
    drop m1 $t(gx) $t(gy2) $yN m1
    rect m1 $t(rl) [expr {$yVB - 0.4}] $t(rr) $t(rb)
    lappend out$k $t(dx)
}

# ---------------------------------------------------------------- followers
# M1A M2A M2B M1B, each in its own p-well island of one deep n-well with
# the body on the source; sources down to the output buses, drains up to
# VDD on the well's tap ring, gates up to the GP and GN buses
set wf     [span nfet_01v8 w $fw l $fl nf $fn]
set hf     [expr {$fw/2.0 + 0.785}]
set pf     [expr {$wf + 3.3}]
set island 0.885
set edge   [expr {$island + 1.33}]
set yA     [expr {$yO1 + 1.0 + $edge + $hf}]
set xd     [expr {1.5*$pf + $wf/2 + $edge}]
set yVDD   [expr {$yA + $hf + $edge + 0.03}]
set yG1    [expr {$yVDD + 1.6}]
set yG2    [expr {$yVDD + 3.1}]
deepwell -$xd [expr {$yA - $hf - $edge}] $xd [expr {$yA + $hf + $edge}]
rail VDD m2 $yVDD 0.5
foreach {inst k x flip} [list M1A 1 [expr {-1.5*$pf}] 0  M2A 2 [expr {-0.5*$pf}] 0 \
                              M2B 2 [expr {0.5*$pf}] 1   M1B 1 [expr {1.5*$pf}] 1] {
    island $inst $x $yA $fw $fl $fn $flip $yVDD $island $run
    drop m2 $t(sx) $t(sy2) [set yO$k] m3 $run
    drop m1 $t(gx) $t(gy2) [set yG$k] m4
    lappend out$k $t(sx)
    lappend gates$k $t(gx)
}
foreach k {1 2} {
    hbus m4 [expr {[tcl::mathfunc::min {*}[set gates$k]] - 0.3}] [expr {[tcl::mathfunc::max {*}[set gates$k]] + 0.3}] [set yG$k]
}

# ---------------------------------------------------------------- divider
# RCB and RCT left of the well on the cascodes' VSS rail, CNC left of
# them.  RCT is too short to reach past the NCAS bus, so its top pad takes
# NCAS and its bottom pad rises to VDD in m2.
set x [expr {-$xd - 4.0}]
res RCB [lindex $divider 1] $x $yVB
rect m1 $t(bx1) $t(rb) $t(bx2) $t(by2)
rect m1 [expr {$x - 0.15}] [expr {$yN - 0.3}] [expr {$x + 0.15}] $t(ty2)
set divtop $t(rt)
set x [expr {$x - 4.0}]
res RCT [lindex $divider 0] $x $yVB
rect m1 [expr {$x - 0.15}] $t(ty1) [expr {$x + 0.15}] [expr {$yN + 0.3}]
via m1 m2 [expr {$x - 0.16}] [expr {$t(by1) + 0.06}] [expr {$x + 0.16}] [expr {$t(by2) - 0.06}]
rect m2 [expr {$x - 0.25}] $t(by1) [expr {$x + 0.25}] [expr {$yVDD + 0.5}]
set yF [expr {$yN + 1.7 + $cnc/2.0}]
mim CNC $cnc [expr {$x - 4.66 - $cnc/2.0}] $yF
set xt [expr {$t(cx1) - 2.5}]
rect m4 $xt [expr {$t(cy1) + 0.5}] [expr {$t(cx1) + 1.0}] [expr {$t(cy1) + 2.0}]
via m1 m4 $xt [expr {$t(cy1) + 0.5}] [expr {$xt + 0.6}] [expr {$t(cy1) + 2.0}]
rect m1 $xt [expr {$yN - 0.3}] [expr {$xt + 0.6}] [expr {$t(cy1) + 2.0}]
hbus m1 [expr {$xt - 0.5}] -$xn $yN 0.3
set xv [expr {$t(cx2) + 0.55}]
via m2 m3 $xv [expr {$yF - 1.0}] [expr {$xv + 0.4}] [expr {$yF + 1.0}]
rect m2 $xv $yVB [expr {$xv + 0.4}] [expr {$yF + 1.0}]
via m1 m2 $xv [expr {$yVB - 0.2}] [expr {$xv + 0.4}] [expr {$yVB + 0.2}]

# ---------------------------------------------------------------- common mode
# ROP and RON right of the well, their top pads up to the output buses and
# their bottom pads joined to COC's top plate in m2
set xr [expr {$xd + 4.0}]
foreach {inst k x} [list ROP 1 $xr RON 2 [expr {$xr + 4.0}]] {
    res $inst $common $x $yVB res_high_po_1p41
    rect m1 [expr {$x - 0.3}] [expr {$t(ty2) - 0.5}] [expr {$x + 0.3}] [expr {[set yO$k] + 0.3}]
    via m1 m3 [expr {$x - 0.16}] [expr {[set yO$k] - 0.16}] [expr {$x + 0.16}] [expr {[set yO$k] + 0.16}]
    via m1 m2 [expr {$x - 0.4}] [expr {$t(by1) + 0.06}] [expr {$x + 0.4}] [expr {$t(by2) - 0.06}]
    lappend out$k $x
    set ocm [list $t(by1) $t(by2)]
}
lassign $ocm oy1 oy2
set yc [expr {$yK2 + 1.9 + $coc/2.0}]
mim COC $coc [expr {$xr + 17.0}] $yc
set xo [expr {$t(cx1) - 2.5}]
rect m2 [expr {$xr - 0.46}] $oy1 [expr {$xo + 0.4}] $oy2
via m2 m4 [expr {$xo - 0.4}] [expr {$oy1 + 0.07}] [expr {$xo + 0.4}] [expr {$oy2 - 0.07}]
rect m4 [expr {$xo - 0.4}] $oy1 [expr {$xo + 0.4}] [expr {$yc + 1.0}]
rect m4 [expr {$xo - 0.4}] [expr {$yc - 1.0}] [expr {$t(cx1) + 1.0}] [expr {$yc + 1.0}]
set xv [expr {$t(cx2) + 0.55}]
via m2 m3 $xv [expr {$t(cy1) + 3.0}] [expr {$xv + 0.4}] [expr {$t(cy1) + 5.0}]
rect m2 $xv $yVB [expr {$xv + 0.4}] [expr {$t(cy1) + 5.0}]
via m1 m2 $xv [expr {$yVB - 0.2}] [expr {$xv + 0.4}] [expr {$yVB + 0.2}]

# ---------------------------------------------------------------- outputs
# OUTP runs above OUTN.  Mirrored m4 straps of one length, both starting
# at the upper bus, take them down to their pins on the bottom edge.
foreach k {1 2} {
    hbus m3 [expr {[tcl::mathfunc::min {*}[set out$k]] - 0.3}] [expr {[tcl::mathfunc::max {*}[set out$k]] + 0.3}] [set yO$k]
}
foreach {name k s} {OUTP 1 -1 OUTN 2 1} {
    set x [expr {$s*2.0}]
    via m3 m4 [expr {$x - 0.5}] [expr {[set yO$k] - 0.3}] [expr {$x + 0.5}] [expr {[set yO$k] + 0.3}]
    rect m4 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] [expr {$yO1 + 0.37}]
    pin $name m4 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 1.0
}

# ---------------------------------------------------------------- gate resistors
# RGP and RGN above the gate buses, their rings on a VSS rail that clears
# RCB.  Bottom pads go down to GP and GN in m2, top pads up to TP and TN
# in m4.
set yR [expr {max($yG2 + 1.6, $divtop + 0.6)}]
rail VSS m1 $yR
set xg 4.5
foreach {name k s} {TP 1 -1 TN 2 1} {
    set x [expr {$s*$xg}]
    res RG[string index $name 1] $gl $x $yR res_generic_po w $gw
    via m1 m2 [expr {$x - 2.0}] $t(by1) [expr {$x + 2.0}] $t(by2)
    rect m2 [expr {$x - 0.5}] [expr {[set yG$k] - 0.3}] [expr {$x + 0.5}] $t(by2)
    via m2 m4 [expr {$x - 0.3}] [expr {[set yG$k] - 0.3}] [expr {$x + 0.3}] [expr {[set yG$k] + 0.3}]
    via m1 m4 [expr {$x - 2.0}] $t(ty1) [expr {$x + 2.0}] $t(ty2)
    set ymax [expr {$t(rt) + 1.5}]
    rect m4 [expr {$x - 1.0}] $t(ty1) [expr {$x + 1.0}] $ymax
    pin $name m4 [expr {$x - 1.0}] [expr {$ymax - 1.0}] [expr {$x + 1.0}] $ymax
}

# ---------------------------------------------------------------- supplies
supplies [expr {max($xm + 6.0, -$xt + 1.5, $xv + 1.5)}] $ymax

# ---------------------------------------------------------------- output
finish
