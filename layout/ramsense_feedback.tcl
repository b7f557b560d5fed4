# ---------------------------------------------------------------------------
# ramsense_feedback.tcl    Layout of the transimpedance feedback network
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set top ramsense_feedback
load $top
snap internal
box 0 0 0 0

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Rf units, 4 a side in series, and Cf units, 2 a side
set rwidth  4
set rlength 38.35
set pitch   5.0
set cunit   22.33
set cgap    3.0
set cap     [list w $cunit l $cunit]

# resistor heads, from the generated cell
set rhead   19.415
set rpad    0.37

# tracks above the resistor row
set ylinkp  21.0
set ylinkn  22.0
set youtn   23.5
set yiinp   24.5
set yiinn   25.5
set youtp   26.5
set htrack  0.5

# cap array from its lowest plate edge up
set cbase   29.0
set cplate  [expr {$cunit / 2.0 + 0.6}]
set coffset [expr {$cplate + $cgap / 2.0}]
set ylower  [expr {$cbase + $cplate}]
set yupper  [expr {$ylower + 2 * $coffset}]
set ctop    [expr {$yupper + $cplate}]

# tie ring
set xring   [expr {$coffset + $cplate + 5.0}]
set yfloor  -22.1
set yroof   [expr {$ctop + 1.5}]

# ---------------------------------------------------------------------------
# Rf row, D A B B A B A A B D
# ---------------------------------------------------------------------------

# Units 1 to 8 put XRFP (A) and XRFN (B) on a common centroid, and every A
# unit faces a B unit across the axis, so each side mirrors the other.
proc unit {k} {
    expr {($k - 4.5) * $::pitch}
}

for {set k 0} {$k < 10} {incr k} {
    place R$k rppd [unit $k] 0 [list w $rwidth l $rlength nx 1 snake 0 bar 0 guard 0]
}

# metal2 from a top head up to a track, with the via2 onto it
proc top_head {k y} {
    set x [unit $k]
    rect metal2 [expr {$x - 0.3}] $::rhead [expr {$x + 0.3}] [expr {$y + $::htrack / 2.0}]
    cut via2 $x $y 0.4 0.3
}

# via2 onto a bottom head
proc bottom_head {k} {
    cut via2 [unit $k] [expr {-$::rhead}] 0.8 0.3
}

# bottom links, long ones on metal3 and short ones on metal2
set ybottom [expr {-$rhead}]
track $ybottom $rpad [unit 1] [unit 4]
bottom_head 1
bottom_head 4
track $ybottom $rpad [unit 5] [unit 8]
bottom_head 5
bottom_head 8
rect metal2 [unit 2] [expr {$ybottom - $rpad / 2.0}] [unit 3] [expr {$ybottom + $rpad / 2.0}]
rect metal2 [unit 6] [expr {$ybottom - $rpad / 2.0}] [unit 7] [expr {$ybottom + $rpad / 2.0}]

# top links across the axis
# The two links cannot share a track, so XRFP takes the lower one. Both are
# 10 um long.
track $ylinkp 0.4 [expr {[unit 4] - 0.3}] [expr {[unit 6] + 0.3}]
top_head 4 $ylinkp
top_head 6 $ylinkp
track $ylinkn 0.4 [expr {[unit 3] - 0.3}] [expr {[unit 5] + 0.3}]
top_head 3 $ylinkn
top_head 5 $ylinkn

# ends of each side
top_head 1 $yiinp
top_head 7 $youtn
top_head 8 $yiinn
top_head 2 $youtp

# dummies to the tie ring
foreach side {1 -1} {
    set y [expr {$side * $rhead}]
    rect metal1 [expr {-$xring}] [expr {$y - 0.145}] [unit 0] [expr {$y + 0.145}]
    rect metal1 [unit 9] [expr {$y - 0.145}] $xring [expr {$y + 0.145}]
}

# ---------------------------------------------------------------------------
# Cf array, A B / B A
# ---------------------------------------------------------------------------

# XCFP (A) on the upper left and lower right, XCFN (B) on the other
# diagonal. Bottom plates face the outputs and top plates the inputs.
place CP1 cap_cmim [expr {-$coffset}] $yupper $cap
place CN1 cap_cmim $coffset           $yupper $cap
place CN2 cap_cmim [expr {-$coffset}] $ylower $cap
place CP2 cap_cmim $coffset           $ylower $cap

# Upper units are led out of their outer side, lower units out of their
# bottom side, each into two metal4 risers.
foreach {sign bottom_net top_net} {-1 outn iinp 1 outp iinn} {
    set cx    [expr {$sign * $coffset}]
    set edge  [expr {$cx + $sign * $cplate}]
    set xbot  [expr {$edge + $sign * 1.4}]
    set xtop  [expr {$edge + $sign * 3.0}]
    set ybot  [expr {$yupper - 6}]
    set ytop  [expr {$yupper + 6}]

    rect metal5 [expr {min($edge - $sign * 0.1, $edge + $sign * 2.0)}] [expr {$ybot - 0.6}] \
        [expr {max($edge - $sign * 0.1, $edge + $sign * 2.0)}] [expr {$ybot + 0.6}]
    cut via4 $xbot $ybot 0.4 0.4
    riser $xbot [expr {[set y$bottom_net] - $htrack / 2.0}] [expr {$ybot + 0.2}]
    set risers($bottom_net) [list $xbot]

    set inner [expr {$cx + $sign * 8}]
    rect metal6 [expr {min($inner, $xtop + $sign)}] [expr {$ytop - 1}] \
        [expr {max($inner, $xtop + $sign)}] [expr {$ytop + 1}]
    topstack $xtop $ytop
    riser $xtop [expr {[set y$top_net] - $htrack / 2.0}] [expr {$ytop + 0.2}]
    set risers($top_net) [list $xtop]
}

foreach {sign bottom_net top_net} {-1 outp iinn 1 outn iinp} {
    set cx    [expr {$sign * $coffset}]
    set xbot  [expr {$cx + $sign * 6}]
    set xtop  [expr {$cx - $sign * 6}]
    set ylead [expr {$cbase - 1.4}]

    rect metal5 [expr {$xbot - 0.6}] [expr {$cbase - 2.0}] [expr {$xbot + 0.6}] [expr {$cbase + 0.1}]
    cut via4 $xbot $ylead 0.4 0.4
    riser $xbot [expr {[set y$bottom_net] - $htrack / 2.0}] [expr {$ylead + 0.2}]
    lappend risers($bottom_net) $xbot

    rect metal6 [expr {$xtop - 1}] [expr {$ylead - 1}] [expr {$xtop + 1}] [expr {$ylower - 8}]
    topstack $xtop $ylead
    riser $xtop [expr {[set y$top_net] - $htrack / 2.0}] [expr {$ylead + 0.2}]
    lappend risers($top_net) $xtop
}

# ---------------------------------------------------------------------------
# Port tracks
# ---------------------------------------------------------------------------

# Each output track lies beside the input track of its own side, so the
# track coupling adds alike to both Cf.
foreach {net end} {iinp 1 outn 7 iinn 8 outp 2} {
    set y [set y$net]
    set xs [lsort -real [concat $risers($net) [unit $end]]]
    track $y $htrack [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    foreach x $risers($net) {
        crossing $x $y $htrack
    }
}

# ---------------------------------------------------------------------------
# Substrate ties
# ---------------------------------------------------------------------------

tap ps [expr {-$xring}] $yfloor [expr {0.6 - $xring}] $yroof
tap ps [expr {$xring - 0.6}] $yfloor $xring $yroof
tap ps [expr {-$xring}] $yfloor $xring [expr {$yfloor + 0.6}]
tap ps [expr {-$xring}] [expr {$yroof - 0.6}] $xring $yroof

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin IINP metal3 [unit 1] $yiinp
pin IINN metal3 [unit 8] $yiinn
pin OUTP metal3 [unit 2] $youtp
pin OUTN metal3 [unit 7] $youtn
pin VSS  metal1 [expr {0.3 - $xring}] 0 ground

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds $top -markers
quit -noprompt
