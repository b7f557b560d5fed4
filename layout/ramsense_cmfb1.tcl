# ---------------------------------------------------------------------------
# ramsense_cmfb1.tcl    Layout of the stage-1 common-mode feedback
# ---------------------------------------------------------------------------

set top ramsense_cmfb1
load $top
snap internal
box 0 0 0 0

# ---------------------------------------------------------------------------
# Local procs
# ---------------------------------------------------------------------------

# device geometry, keyed by instance name
array set fet {}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated cell with its origin at (x, y).
proc place {name device x y params} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    load [instance list celldef $name]
    select top cell
    lassign [box values] llx lly
    load $::top
    select cell $name
    move to [expr {$x + $llx}]um [expr {$y + $lly}]um
    select clear
}

# A MOS with its channel centred at (x, y). A gate contact on one side only
# shifts the generated channel by 0.095 um, so the origin is moved to match.
proc mos {name device x y w l nf side} {
    set top [expr {$side ne "bottom"}]
    set bottom [expr {$side ne "top"}]
    set shift [expr {$top == $bottom ? 0 : ($top ? 0.095 : -0.095)}]
    place $name $device $x [expr {$y + $shift}] \
        [list w $w l $l nf $nf topc $top botc $bottom conn_gates 0 guard 0]
    set ::fet($name) [list $x $y $w $l $nf]
}

# centre of source/drain stripe k (even stripes are drains)
proc stripe {name k} {
    lassign $::fet($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# via2 from stripe k onto the metal3 track at y of height h
proc drop {name k y h} {
    set x [stripe $name $k]
    rect via2 [expr {$x - 0.1}] [expr {$y - $h / 2.0}] [expr {$x + 0.1}] [expr {$y + $h / 2.0}]
}

# metal1 bar over the gate contacts of devices first..last; returns its centre
proc gatebus {first last side {left 1e9} {right -1e9}} {
    lassign $::fet($first) x0 y w l
    lassign $::fet($last) x1
    set pad [expr {($l - 0.12) / 2 + ($l + 0.38) / 2 * ([lindex $::fet($first) 4] - 1)}]
    set padr [expr {($l - 0.12) / 2 + ($l + 0.38) / 2 * ([lindex $::fet($last) 4] - 1)}]
    set x1 [expr {max($x1 + $padr, $right)}]
    set x0 [expr {min($x0 - $pad, $left)}]
    if {$side eq "top"} {
        set y0 [expr {$y + $w / 2.0 + 0.115}]
    } else {
        set y0 [expr {$y - $w / 2.0 - 0.615}]
    }
    rect metal1 $x0 $y0 $x1 [expr {$y0 + 0.5}]
    return [expr {$y0 + 0.25}]
}

# dummy: gate, source and drain joined at the top contacts
proc short {name} {
    lassign $::fet($name) x y w l nf
    rect metal1 [expr {[stripe $name 0] - 0.15}] [expr {$y + $w / 2.0 - 0.6}] \
        [expr {[stripe $name $nf] + 0.15}] [expr {$y + $w / 2.0 + 0.325}]
}

proc track {y h x1 x2} {
    rect metal3 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# via3 where a riser at x crosses a track at y of height h
proc tie {x y h} {
    rect via3 [expr {$x - 0.2}] [expr {$y - $h / 2.0}] [expr {$x + 0.2}] [expr {$y + $h / 2.0}]
}

# metal1 to metal4
proc stack {x y} {
    foreach layer {metal1 metal2 metal3 via1 via2 via3} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# substrate or well tie strip
proc tap {kind x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect ${kind}d $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc pin {name layer x y {use ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
    if {$use ne ""} {port use $use}
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set ytail   -11.5
set ypair   0
set yload   10.5
set yres    39.9
set ycap    72.2
set xvss    -18.5
set xvdd    18.5
set pair    4.76
set load    3.18

# ---------------------------------------------------------------------------
# Error pair, ABBA with dummies
# ---------------------------------------------------------------------------

mos DL  sg13_hv_nmos [expr {-2.5 * $pair}] $ypair 10 1 2 top
mos MS1 sg13_hv_nmos [expr {-1.5 * $pair}] $ypair 10 1 2 top
mos MR1 sg13_hv_nmos [expr {-0.5 * $pair}] $ypair 10 1 2 bottom
mos MR2 sg13_hv_nmos [expr { 0.5 * $pair}] $ypair 10 1 2 bottom
mos MS2 sg13_hv_nmos [expr { 1.5 * $pair}] $ypair 10 1 2 top
mos DR  sg13_hv_nmos [expr { 2.5 * $pair}] $ypair 10 1 2 top

set side_pair [expr {$ypair + 3}]
set ref_pair  [expr {$ypair + 1}]
set tail_pair [expr {$ypair - 1}]
set vss_pair  [expr {$ypair - 3}]

# SIDE
track $side_pair 0.4 -8.62 8.62
foreach {name k} {MS1 0 MS1 2 MS2 0 MS2 2} {drop $name $k $side_pair 0.4}

# REF
track $ref_pair 0.4 -3.86 3.86
foreach {name k} {MR1 0 MR1 2 MR2 0 MR2 2} {drop $name $k $ref_pair 0.4}

# TAIL
track $tail_pair 0.4 -7.24 7.24
foreach {name k} {MS1 1 MR1 1 MR2 1 MS2 1} {drop $name $k $tail_pair 0.4}

# dummies to VSS
short DL
short DR
track $vss_pair 0.4 [expr {$xvss - 0.2}] 13.38
foreach {name k} {DL 0 DL 1 DL 2 DR 0 DR 1 DR 2} {drop $name $k $vss_pair 0.4}

# SENSE and VCM1 gates
set sense_gate [gatebus MS1 MS2 top]
set vcm_gate   [gatebus MR1 MR2 bottom]
stack 0 $sense_gate
stack 0 $vcm_gate

# ---------------------------------------------------------------------------
# Tail and control line
# ---------------------------------------------------------------------------

mos MT  sg13_hv_nmos 0 $ytail 5 2 2 bottom
mos NC  sg13_hv_nmos 7 $ytail 5 2 1 top

set tail_row [expr {$ytail + 1}]
set cmc_row  $ytail
set vss_row  [expr {$ytail - 1}]

# TAIL
track $tail_row 0.4 -5.7 2.48
foreach {name k} {MT 0 MT 2} {drop $name $k $tail_row 0.4}

# CMC
track $cmc_row 0.4 4.8 5.91
drop NC 0 $cmc_row 0.4

# VSS
track $vss_row 0.4 [expr {$xvss - 0.2}] 8.29
foreach {name k} {MT 1 NC 1} {drop $name $k $vss_row 0.4}

# NB and CMC gates
set nb_gate  [gatebus MT MT bottom -3.6]
set cmc_gate [gatebus NC NC top 4.7]
stack -3.3 $nb_gate
stack 5 $cmc_gate

# ---------------------------------------------------------------------------
# Pair loads, interdigitated in one VDD well
# ---------------------------------------------------------------------------

mos PL  sg13_hv_pmos [expr {-3.5 * $load}] $yload 2 0.8 1 top
mos PS1 sg13_hv_pmos [expr {-2.5 * $load}] $yload 2 0.8 1 top
mos PR1 sg13_hv_pmos [expr {-1.5 * $load}] $yload 2 0.8 1 bottom
mos PM1 sg13_hv_pmos [expr {-0.5 * $load}] $yload 2 0.8 1 top
mos PM2 sg13_hv_pmos [expr { 0.5 * $load}] $yload 2 0.8 1 top
mos PR2 sg13_hv_pmos [expr { 1.5 * $load}] $yload 2 0.8 1 bottom
mos PS2 sg13_hv_pmos [expr { 2.5 * $load}] $yload 2 0.8 1 top
mos PH  sg13_hv_pmos [expr { 3.5 * $load}] $yload 2 0.8 1 top

rect nwell -13.5 7.5 19.2 14.6
tap ns -12.5 12.9 [expr {$xvdd + 0.2}] 13.9

set vdd_load  [expr {$yload + 0.675}]
set side_load [expr {$yload + 0.225}]
set ref_load  [expr {$yload - 0.225}]
set cmc_load  [expr {$yload - 0.675}]

# VDD
short PL
short PH
track $vdd_load 0.2 -11.92 [expr {$xvdd + 0.2}]
foreach {name k} {PL 0 PL 1 PS1 1 PR1 1 PM1 1 PM2 1 PR2 1 PS2 1 PH 0 PH 1} {drop $name $k $vdd_load 0.2}

# SIDE
track $side_load 0.2 -8.74 7.56
foreach {name k} {PS1 0 PS2 0} {drop $name $k $side_load 0.2}

# REF
track $ref_load 0.2 -5.56 4.38
foreach {name k} {PR1 0 PR2 0} {drop $name $k $ref_load 0.2}

# CMC
track $cmc_load 0.2 -2.38 5.2
foreach {name k} {PM1 0 PM2 0} {drop $name $k $cmc_load 0.2}

# SIDE and REF gates
set side_gate [gatebus PS1 PS2 top]
set ref_gate  [gatebus PR1 PR2 bottom]
stack 3.18 $side_gate
stack -3.18 $ref_gate

# ---------------------------------------------------------------------------
# Sense divider and feed-forward caps
# ---------------------------------------------------------------------------

# Ten stripes give the nine bends of b=9. Magic's snake keeps each bend
# inside its stripes, so l is drawn 0.59 um longer than the schematic's to
# extract as l=45.7u. The generator leaves a gap in the poly between the last
# stripe and its contact head, so it is filled here. The resistors have no
# guard ring, because the ring's pSD would sit closer to EXTBlock than
# EXTB.c allows.
set rlength 46.29
set rhead [expr {$rlength / 2 + 0.165}]
place RP rhigh -7 $yres [list w 0.5 l $rlength nx 10 snake 1 bar 0 guard 0]
place RN rhigh  7 $yres [list w 0.5 l $rlength nx 10 snake 1 bar 0 guard 0]
load [instance list celldef RP]
rect poly 4.16 [expr {0.15 - $rhead}] 4.66 [expr {0.28 - $rhead}]
load $top
set rterm [expr {$yres - $rhead}]
set rstrip [expr {$rterm - 1.285}]
set rsense 15

place CP cap_cmim -8.5 $ycap {w 11.5 l 11.5}
place CN cap_cmim  8.5 $ycap {w 11.5 l 11.5}

# OUTP
rect metal2 -11.59 [expr {$rsense - 0.2}] -11.23 $rterm
rect via2   -11.59 [expr {$rsense - 0.2}] -11.23 [expr {$rsense + 0.2}]
track $rsense 0.4 -16.7 -11.23
riser -16.5 [expr {$rsense - 0.2}] [expr {$ycap + 0.2}]
tie -16.5 $rsense 0.4
rect metal5 -17 [expr {$ycap - 1}] -14.5 [expr {$ycap + 1}]
rect via4 -16.7 [expr {$ycap - 0.2}] -16.3 [expr {$ycap + 0.2}]

# OUTN
rect metal2 11.23 [expr {$rsense - 0.2}] 11.59 $rterm
rect via2   11.23 [expr {$rsense - 0.2}] 11.59 [expr {$rsense + 0.2}]
track $rsense 0.4 11.23 16.7
riser 16.5 [expr {$rsense - 0.2}] [expr {$ycap + 0.2}]
tie 16.5 $rsense 0.4
rect metal5 14.5 [expr {$ycap - 1}] 17 [expr {$ycap + 1}]
rect via4 16.3 [expr {$ycap - 0.2}] 16.7 [expr {$ycap + 0.2}]

# SENSE, from the pair gates through the divider tap to the top plates
rect metal2 -2.77 [expr {$rsense - 0.2}] -2.41 $rterm
rect via2   -2.77 [expr {$rsense - 0.2}] -2.41 [expr {$rsense + 0.2}]
rect metal2 2.41 [expr {$rsense - 0.2}] 2.77 $rterm
rect via2   2.41 [expr {$rsense - 0.2}] 2.77 [expr {$rsense + 0.2}]
track $rsense 0.4 -2.77 2.77
riser 0 [expr {$sense_gate - 0.2}] [expr {$ycap + 0.2}]
tie 0 $rsense 0.4
rect metal6 -3.3 [expr {$ycap - 1}] 3.3 [expr {$ycap + 1}]
rect metal5 -0.6 [expr {$ycap - 0.6}] 0.6 [expr {$ycap + 0.6}]
rect via5 -0.31 [expr {$ycap - 0.31}] 0.31 [expr {$ycap + 0.31}]
rect via4 -0.2 [expr {$ycap - 0.2}] 0.2 [expr {$ycap + 0.2}]

# ---------------------------------------------------------------------------
# Risers between rows
# ---------------------------------------------------------------------------

# SIDE
riser 3.18 [expr {$side_pair - 0.2}] [expr {$side_gate + 0.2}]
tie 3.18 $side_pair 0.4
tie 3.18 $side_load 0.2

# REF
riser -3.18 [expr {$ref_pair - 0.2}] [expr {$ref_load + 0.1}]
tie -3.18 $ref_pair 0.4
tie -3.18 $ref_load 0.2

# TAIL
riser -5.5 [expr {$tail_row - 0.2}] [expr {$tail_pair + 0.2}]
tie -5.5 $tail_row 0.4
tie -5.5 $tail_pair 0.4

# CMC
riser 5 [expr {$cmc_row - 0.2}] [expr {$cmc_load + 0.1}]
tie 5 $cmc_row 0.4
tie 5 $cmc_load 0.2

# NB
riser -3.3 -16 [expr {$nb_gate + 0.2}]

# VCM1
riser 0 -16 [expr {$vcm_gate + 0.2}]

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

# VSS
tap ps [expr {$xvss - 0.2}] -7.3 13.5 -6.7
tap ps [expr {$xvss - 0.2}] -16 10 -15.4
tap ps [expr {$xvss - 0.2}] [expr {$rstrip - 0.3}] 12.5 [expr {$rstrip + 0.3}]
riser $xvss -16 [expr {$rstrip + 0.3}]
stack $xvss -7
stack $xvss -15.7
stack $xvss $rstrip
tie $xvss $vss_pair 0.4
tie $xvss $vss_row 0.4

# VDD
riser $xvdd [expr {$vdd_load - 0.1}] 13.9
stack $xvdd 13.4
tie $xvdd $vdd_load 0.2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin VDD  metal4 $xvdd 12.3 power
pin VSS  metal4 $xvss 0 ground
pin OUTP metal4 -16.5 40
pin OUTN metal4 16.5 40
pin VCM1 metal4 0 -15
pin NB   metal4 -3.3 -15.5
pin CMC  metal4 5 -5

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

gds write $top.gds

# Magic leaves the resistor marker layers out of its GDS.
exec tclsh [file join [file dirname [info script]] markers.tcl] $top.gds
quit -noprompt
