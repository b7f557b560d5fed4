# ---------------------------------------------------------------------------
# ramsense_bias.tcl    Layout of the bias mirrors and reference divider
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set top ramsense_bias
load $top
snap internal
box 0 0 0 0

# ---------------------------------------------------------------------------
# Capacitor blocks
# ---------------------------------------------------------------------------

# Four cap_cmim units in a 2 x 2 block centred at (x, y). The bottom plates
# share one Metal5 sheet, and a TopMetal1 cross joins the top plates over the
# gaps between units. Returns the half size of the Metal5 sheet.
proc capblock {prefix w x y} {
    set pitch [expr {$w + 2.4}]
    set half [expr {$pitch / 2.0 + $w / 2.0 + 0.6}]
    set index 0
    foreach dy {-1 1} {
        foreach dx {-1 1} {
            incr index
            place $prefix$index cap_cmim [expr {$x + $dx * $pitch / 2.0}] \
                [expr {$y + $dy * $pitch / 2.0}] [list w $w l $w]
        }
    }
    rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal6 [expr {$x - 1.9}] [expr {$y - $pitch / 2.0}] [expr {$x + 1.9}] [expr {$y + $pitch / 2.0}]
    rect metal6 [expr {$x - $pitch / 2.0}] [expr {$y - 1.9}] [expr {$x + $pitch / 2.0}] [expr {$y + 1.9}]
    return $half
}

# TopMetal1 from the centre of a cap block at (x, y) to a pad at (px, py),
# down or up the block axis first. The axis strip is as wide as the cross,
# because a narrower one between the units breaks TM1.b and MIM.e.
proc topexit {x y px py} {
    rect metal6 [expr {$x - 1.9}] [expr {min($y, $py) - 1}] [expr {$x + 1.9}] [expr {max($y, $py) + 1}]
    rect metal6 [expr {min($x, $px) - 1}] [expr {$py - 1}] [expr {max($x, $px) + 1}] [expr {$py + 1}]
    topstack $px $py
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set xdiv    -12
set slot    2.0
set yrow    0
set xfocm   -45
set xfcm1   21
set ynmos   -7
set xpmos   48.5
set ypmos   -3
set ytap    -15
set ygap1   14
set ygap2   66.6
set ygap3   110.6

# risers
set xvss    -38.5
set xvssr   40
set xvdd    48.2
set xnb     36.6
set xpb     44.6
set xibias  27.7
set xvocm   -41.3
set xcm1    17.3
set xvcm1   24.7

# ---------------------------------------------------------------------------
# Divider row
# ---------------------------------------------------------------------------

# Slots run from -12 to 12 about the middle unit. The nine upper and ten
# lower units each sum to zero over their slots, so all three groups share
# the middle unit's centroid. An odd group cannot be mirrored about a unit
# that is already taken, so three inner dummies fill the spare slots.
set row_slots {
    -12 D  -11 U9  -10 U8  -9 L10  -8 L9  -7 D  -6 U7  -5 L8  -4 L7  -3 D
     -2 U6  -1 L6   0 M1   1 L5   2 U5   3 U4   4 L4   5 L3   6 U3   7 U2
      8 L2   9 L1  10 D   11 U1  12 D
}

# chain from VDD down to VSS, and the joint nets between units
set chain {U1 U2 U3 U4 U5 U6 U7 U8 U9 M1 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10}
set joints {VDD upper1 upper2 upper3 upper4 upper5 upper6 upper7 upper8
    ocm_tap cm1_tap lower1 lower2 lower3 lower4 lower5 lower6 lower7 lower8
    lower9 VSS}

set rhalf 5.74
set dummies {}
foreach {index unit} $row_slots {
    set x [expr {$xdiv + $index * $slot}]
    set name [expr {$unit eq "D" ? "RD[llength $dummies]" : "R$unit"}]
    if {$unit eq "D"} {lappend dummies $x}
    place $name rhigh $x $yrow {w 1 l 11 nx 1 snake 0 bar 0 guard 0}
    set slotx($unit) $x
}

# Alternate units turn over, so every joint lies on one side of the row.
# Each side gets its metal3 tracks by first fit, the supplies outermost.
set reach(top) {}
set reach(bottom) {}
for {set k 0} {$k < [llength $chain]} {incr k} {
    set unit [lindex $chain $k]
    set upper [lindex $joints $k]
    set lower [lindex $joints [expr {$k + 1}]]
    if {$k % 2 == 0} {
        lappend ends(top,$upper) $slotx($unit)
        lappend ends(bottom,$lower) $slotx($unit)
    } else {
        lappend ends(bottom,$upper) $slotx($unit)
        lappend ends(top,$lower) $slotx($unit)
    }
}
foreach x $dummies {
    lappend ends(top,VSS) $x
    lappend ends(bottom,VSS) $x
}

# where a net leaves the row
set exits(top,VDD)       $xvdd
set exits(top,cm1_tap)   $xcm1
set exits(top,VSS)       $xvss
set exits(bottom,ocm_tap) [expr {$xfocm - 3.7}]
set exits(bottom,VSS)    $xvss

foreach side {top bottom} sign {1 -1} {
    set spans {}
    foreach key [array names ends $side,*] {
        set net [lindex [split $key ,] 1]
        set xs $ends($key)
        if {[info exists exits($key)]} {lappend xs $exits($key)}
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        lappend spans [list $net $low $high]
    }
    set spans [lsort -real -index 1 $spans]
    set levels {}
    set placed {}
    foreach span $spans {
        lassign $span net low high
        if {$net eq "VSS"} continue
        set level 0
        while {$level < [llength $levels] && [lindex $levels $level] > $low - 1.0} {incr level}
        if {$level == [llength $levels]} {lappend levels $high} else {lset levels $level $high}
        lappend placed [list $net $low $high $level]
    }
    foreach span $spans {
        if {[lindex $span 0] eq "VSS"} {lappend placed [concat $span [llength $levels]]}
    }
    foreach span $placed {
        lassign $span net low high level
        set y [expr {$yrow + $sign * (7.2 + 0.8 * $level)}]
        set ytrack($side,$net) $y
        track $y 0.4 $low $high
        foreach x $ends($side,$net) {
            riser $x [expr {$yrow + $sign * $rhalf}] [expr {$y + $sign * 0.2}] 0.4 metal2
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
        }
    }
}

# ---------------------------------------------------------------------------
# Tap filters
# ---------------------------------------------------------------------------

# Six stripes give the five bends of b=5. The generator leaves a gap in the
# poly between the last stripe and its contact head, so it is filled here.
set flength 22.35
set fhead [expr {$flength / 2.0 + 0.315}]
place RFOCM rhigh $xfocm $yrow [list w 1 l $flength nx 6 snake 1 bar 0 guard 0]
place RFCM1 rhigh $xfcm1 $yrow [list w 1 l $flength nx 6 snake 1 bar 0 guard 0]
load [instance list celldef RFOCM]
rect poly 3.2 [expr {0.30 - $fhead}] 4.2 [expr {0.43 - $fhead}]
load $top
set fpad [expr {$yrow - $fhead + 0.19}]
set flift [expr {$fpad - 1.7}]

# ocm_tap
riser [expr {$xfocm - 3.7}] $fpad [expr {$ytrack(bottom,ocm_tap) + 0.2}] 0.4 metal2
rect via2 [expr {$xfocm - 3.8}] [expr {$ytrack(bottom,ocm_tap) - 0.2}] \
    [expr {$xfocm - 3.6}] [expr {$ytrack(bottom,ocm_tap) + 0.2}]

# VOCM
riser $xvocm $fpad [expr {$flift - 0.2}] 0.4 metal2
lift $xvocm $flift

# cm1_tap
riser $xcm1 $fpad [expr {$flift - 0.2}] 0.4 metal2
lift $xcm1 $flift
riser $xcm1 [expr {$flift - 0.2}] [expr {$ytrack(top,cm1_tap) + 0.2}]
crossing $xcm1 $ytrack(top,cm1_tap) 0.4

# VCM1
riser $xvcm1 $fpad [expr {$flift - 0.2}] 0.4 metal2
lift $xvcm1 $flift

# ---------------------------------------------------------------------------
# NB mirror, diode beside its copy, dummies at the row ends
# ---------------------------------------------------------------------------

mos DNL   sg13_hv_nmos 31.5 $ynmos 5 2 1 top
mos MNREF sg13_hv_nmos 34.9 $ynmos 5 2 1 top
mos MNCOPY sg13_hv_nmos 38.3 $ynmos 5 2 1 top
mos DNR   sg13_hv_nmos 41.7 $ynmos 5 2 1 top

set nb_row  [expr {$ynmos + 1.5}]
set pb_row  [expr {$ynmos + 0.5}]
set vss_row [expr {$ynmos - 1.5}]

# NB
track $nb_row 0.4 [expr {[stripe MNREF 0] - 0.2}] [expr {$xnb + 0.2}]
stripe_via MNREF 0 $nb_row 0.4
crossing $xnb $nb_row 0.4
set nb_gate [gatebus MNREF MNCOPY top]
rect metal1 [expr {$xnb - 0.2}] $nb_gate [expr {$xnb + 0.2}] [expr {$nb_gate + 1.2}]
stack $xnb [expr {$nb_gate + 1.2}]

# PB
track $pb_row 0.4 [expr {[stripe MNCOPY 0] - 0.2}] [expr {$xpb + 0.2}]
stripe_via MNCOPY 0 $pb_row 0.4
crossing $xpb $pb_row 0.4

# VSS
short DNL
short DNR
track $vss_row 0.4 [expr {[stripe DNL 0] - 0.2}] [expr {[stripe DNR 1] + 0.2}]
foreach {name k} {DNL 0 DNL 1 MNREF 1 MNCOPY 1 DNR 0 DNR 1} {stripe_via $name $k $vss_row 0.4}
crossing $xvssr $vss_row 0.4

# ---------------------------------------------------------------------------
# PB diode in its own n-well
# ---------------------------------------------------------------------------

mos MPREF sg13_hv_pmos $xpmos $ypmos 15 2 1 top
rect nwell 45.3 [expr {$ypmos - 9}] 52.2 [expr {$ypmos + 10.5}]
tap ns 46.2 [expr {$ypmos + 9.2}] 51.3 [expr {$ypmos + 9.8}]

set pb_pmos  [expr {$ypmos + 3}]
set vdd_pmos [expr {$ypmos - 3}]

# PB
track $pb_pmos 0.4 [expr {$xpb - 0.2}] [expr {[stripe MPREF 0] + 0.2}]
stripe_via MPREF 0 $pb_pmos 0.4
crossing $xpb $pb_pmos 0.4
set pb_gate [gatebus MPREF MPREF top [expr {$xpb - 0.2}]]
stack $xpb $pb_gate

# VDD
track $vdd_pmos 0.4 [expr {$xvdd - 0.2}] [expr {[stripe MPREF 1] + 0.2}]
stripe_via MPREF 1 $vdd_pmos 0.4
crossing $xvdd $vdd_pmos 0.4
stack $xvdd [expr {$ypmos + 9.5}]

# ---------------------------------------------------------------------------
# IBIAS strap
# ---------------------------------------------------------------------------

set ystrap $ynmos
place RSTRAP rppd $xibias $ystrap {w 2 l 6 nx 1 snake 0 bar 0 guard 0}
set shead 3.24
set nb_strap [expr {$ystrap - $shead - 1.4}]

# IBIAS
riser $xibias [expr {$ystrap + $shead}] [expr {$ystrap + $shead + 1.3}] 0.4 metal2
lift $xibias [expr {$ystrap + $shead + 1.3}]
riser $xibias [expr {$ystrap + $shead + 1.1}] [expr {$ystrap + $shead + 4}]

# NB
riser $xibias [expr {$ystrap - $shead}] [expr {$nb_strap - 0.2}] 0.4 metal2
lift $xibias $nb_strap
track $nb_strap 0.4 [expr {$xibias - 0.2}] [expr {$xnb + 0.2}]
crossing $xnb $nb_strap 0.4

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

# The generator draws cap_cmim up to 30 um a side, so each capacitor is four
# square units in parallel.
set wbypass 22.4
set wfilter 18.1
set hbypass [expr {($wbypass + 2.4) / 2.0 + $wbypass / 2.0 + 0.6}]
set hfilter [expr {($wfilter + 2.4) / 2.0 + $wfilter / 2.0 + 0.6}]
set ybypass [expr {$ygap1 + 2 + $hbypass}]
set yfilter [expr {$ygap2 + 2.2 + $hfilter}]

capblock CNB  $wbypass -26 $ybypass
capblock CPB  $wbypass  26 $ybypass
capblock CFOCM $wfilter -26 $yfilter
capblock CFCM1 $wfilter  26 $yfilter

# top plates
topexit  26 $ybypass $xpb  $ygap1
topexit -26 $ybypass $xnb  $ygap2
topexit -26 $yfilter $xvocm $ygap3
topexit  26 $yfilter $xvcm1 $ygap3

# bottom plates
square via4 $xvdd $ybypass 0.4
square via4 $xvss $ybypass 0.4
square via4 $xvss $yfilter 0.4
square via4 $xvssr $yfilter 0.4

# ---------------------------------------------------------------------------
# Risers and supplies
# ---------------------------------------------------------------------------

riser $xnb   [expr {$nb_strap - 0.2}] [expr {$ygap2 + 0.2}]
riser $xpb   [expr {$pb_row - 0.2}] [expr {$ygap1 + 0.2}]
riser $xvocm [expr {$flift - 0.2}] [expr {$ygap3 + 0.2}]
riser $xvcm1 [expr {$flift - 0.2}] [expr {$ygap3 + 0.2}]

# VDD
riser $xvdd [expr {$vdd_pmos - 0.2}] [expr {$ybypass + 0.2}]
crossing $xvdd $ytrack(top,VDD) 0.4

# VSS
tap ps -50 [expr {$ytap - 0.3}] 52 [expr {$ytap + 0.3}]
riser $xvss [expr {$ytap - 0.3}] [expr {$yfilter + 0.2}]
riser $xvssr [expr {$ytap - 0.3}] [expr {$yfilter + 0.2}]
stack $xvss $ytap
stack $xvssr $ytap
crossing $xvss $ytrack(top,VSS) 0.4
crossing $xvss $ytrack(bottom,VSS) 0.4

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin VDD   metal4 $xvdd  20 power
pin VSS   metal4 $xvss  20 ground
pin IBIAS metal4 $xibias [expr {$ystrap + $shead + 3}]
pin PB    metal4 $xpb   10
pin NB    metal4 $xnb   10
pin VCM1  metal4 $xvcm1 12
pin VOCM  metal4 $xvocm 12

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds $top -markers
quit -noprompt
