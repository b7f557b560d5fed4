# ---------------------------------------------------------------------------
# draw.tcl    Drawing procedures shared by the block layouts
# ---------------------------------------------------------------------------

# Every name here is free of Magic's own commands. Magic has a snap and a
# drop of its own, and a block that redefines them loses them.

# ---------------------------------------------------------------------------
# Painting
# ---------------------------------------------------------------------------

# nearest point of the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# rectangle on the grid
proc rect {layer x1 y1 x2 y2} {
    set left   [on_grid [expr {min($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set right  [on_grid [expr {max($x1, $x2)}]]
    set top    [on_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# square centred on (x, y)
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# cut of width by height centred on (x, y)
proc cut {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# horizontal wire centred on y
proc track {y width x1 x2 {layer metal3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# vertical wire centred on x
proc riser {x y1 y2 {width 0.4} {layer metal4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A via gets pads of its own on both metals, because the contact type alone
# leaves less than the 0.05 um of metal that V1.c1 asks around the cut.
proc via {type x y {pad 0.4}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3}
                via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $type] {
        square $metal $x $y $pad
    }
    square $type $x $y 0.26
}

# metal1 to metal4
proc stack {x y {size 0.4}} {
    foreach layer {metal1 metal2 metal3 via1 via2 via3} {
        square $layer $x $y $size
    }
}

# metal2 to metal4
proc lift {x y {size 0.4}} {
    foreach layer {metal2 metal3 via2 via3} {
        square $layer $x $y $size
    }
}

# metal4 to TopMetal1
proc topstack {x y} {
    square metal6 $x $y 2
    square metal5 $x $y 1.2
    square via5   $x $y 0.62
    square via4   $x $y 0.4
}

# substrate or well tie strip
proc tap {kind x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect ${kind}d $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ---------------------------------------------------------------------------
# Generated cells
# ---------------------------------------------------------------------------

# The kit generator draws the cell with its lower left corner on the box.
proc generate {name device x y params} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$params
}

# generated cell with its origin at (x, y)
proc place {name device x y params} {
    set parent [cellname list self]
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    load [instance list celldef $name]
    select top cell
    lassign [box values] llx lly
    load $parent
    select cell $name
    move to [expr {$x + $llx}]um [expr {$y + $lly}]um
    select clear
}

# ---------------------------------------------------------------------------
# Transistors placed by their channel
# ---------------------------------------------------------------------------

# device geometry, keyed by instance name
array set fet {}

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

# stripe numbers of the drains, the sources or both
proc stripes {name kind} {
    set nf [lindex $::fet($name) 4]
    set found {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$kind eq "all" || ($k % 2 == 0) == ($kind eq "drain")} {lappend found $k}
    }
    return $found
}

# via2 from stripe k onto the metal3 track at y of height h
proc stripe_via {name k y h} {
    set x [stripe $name $k]
    rect via2 [expr {$x - 0.1}] [expr {$y - $h / 2.0}] [expr {$x + 0.1}] [expr {$y + $h / 2.0}]
}

# via2 from every named stripe of each device onto one track
proc drops {names kind y h} {
    foreach name $names {
        foreach k [stripes $name $kind] {stripe_via $name $k $y $h}
    }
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

# via3 where a riser at x crosses a track at y of height h
proc crossing {x y h} {
    rect via3 [expr {$x - 0.2}] [expr {$y - $h / 2.0}] [expr {$x + 0.2}] [expr {$y + $h / 2.0}]
}

# ---------------------------------------------------------------------------
# Labels and ports
# ---------------------------------------------------------------------------

# label on metal
proc probe {net layer x y {size 0}} {
    set half [expr {$size / 2.0}]
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    label $net c $layer
}

# labelled port
proc pin {net layer x y {use ""} {size 0}} {
    probe $net $layer $x $y $size
    port make
    if {$use ne ""} {port use $use}
}

# ---------------------------------------------------------------------------
# Common-mode feedback floorplan
# ---------------------------------------------------------------------------

# Both feedback blocks share one floorplan, mirrored about x = 0. Each block
# gives its own values in a dictionary (plan) and places its own devices.
# A wiring step returns the plan with the track and gate heights it drew,
# which the later steps read.

# error pair rows, ABBA with dummies
proc pair_wiring {plan} {
    dict with plan {}
    set side_pair [expr {$ypair + 3}]
    set ref_pair  [expr {$ypair + 1}]
    set tail_pair [expr {$ypair - 1}]
    set vss_pair  [expr {$ypair - 3}]

    # SIDE
    track $side_pair 0.4 {*}$side_pair_x
    drops {MS1 MS2} drain $side_pair 0.4

    # REF
    track $ref_pair 0.4 {*}$ref_pair_x
    drops {MR1 MR2} drain $ref_pair 0.4

    # TAIL
    track $tail_pair 0.4 {*}$tail_pair_x
    drops {MS1 MR1 MR2 MS2} source $tail_pair 0.4

    # dummies to VSS
    short DL
    short DR
    track $vss_pair 0.4 [expr {$xvss - 0.2}] $vss_pair_x
    drops {DL DR} all $vss_pair 0.4

    # SENSE and reference gates
    set sense_gate [gatebus MS1 MS2 top]
    set vcm_gate   [gatebus MR1 MR2 bottom]
    stack 0 $sense_gate
    stack 0 $vcm_gate

    foreach key {side_pair ref_pair tail_pair vss_pair sense_gate vcm_gate} {
        dict set plan $key [set $key]
    }
    return $plan
}

# tail and control line
proc tail_wiring {plan} {
    dict with plan {}
    set tail_row [expr {$ytail + 1}]
    set cmc_row  $ytail
    set vss_row  [expr {$ytail - 1}]

    # TAIL
    track $tail_row 0.4 {*}$tail_row_x
    drops MT drain $tail_row 0.4

    # CMC
    track $cmc_row 0.4 {*}$cmc_row_x
    drops NC drain $cmc_row 0.4

    # VSS
    track $vss_row 0.4 [expr {$xvss - 0.2}] $vss_row_x
    drops {MT NC} source $vss_row 0.4

    # NB and CMC gates
    set nb_gate  [gatebus MT MT bottom $nb_bus]
    set cmc_gate [gatebus NC NC top $cmc_bus]
    stack $xnb $nb_gate
    stack $xcmc $cmc_gate

    foreach key {tail_row cmc_row vss_row nb_gate cmc_gate} {
        dict set plan $key [set $key]
    }
    return $plan
}

# pair loads, interdigitated in one VDD well
proc load_wiring {plan} {
    dict with plan {}
    rect nwell $well_x 7.5 [expr {$xvdd + 0.7}] $well_top
    tap ns [expr {$well_x + 1}] [expr {$well_top - 1.7}] [expr {$xvdd + 0.2}] [expr {$well_top - 0.7}]

    set vdd_load  [expr {$yload + 0.675}]
    set side_load [expr {$yload + 0.225}]
    set ref_load  [expr {$yload - 0.225}]
    set cmc_load  [expr {$yload - 0.675}]

    # VDD
    short PL
    short PH
    track $vdd_load 0.2 $vdd_load_x [expr {$xvdd + 0.2}]
    drops {PL PH} all $vdd_load 0.2
    drops {PS1 PR1 PM1 PM2 PR2 PS2} source $vdd_load 0.2

    # SIDE
    track $side_load 0.2 {*}$side_load_x
    drops {PS1 PS2} drain $side_load 0.2

    # REF
    track $ref_load 0.2 {*}$ref_load_x
    drops {PR1 PR2} drain $ref_load 0.2

    # CMC
    track $cmc_load 0.2 {*}$cmc_load_x
    drops {PM1 PM2} drain $cmc_load 0.2

    # SIDE and REF gates
    set side_gate [gatebus PS1 PS2 top]
    set ref_gate  [gatebus PR1 PR2 bottom]
    stack $load $side_gate
    stack [expr {-$load}] $ref_gate

    foreach key {vdd_load side_load ref_load cmc_load side_gate ref_gate} {
        dict set plan $key [set $key]
    }
    return $plan
}

# Sense divider and feed-forward caps. Ten stripes give the nine bends of
# b=9. Magic's snake keeps each bend inside its stripes, so rlength must be
# 0.59 um longer than the schematic's l. The generator leaves a gap in the
# poly between the last stripe and its contact head, so it is filled here.
# The resistors have no guard ring, because the ring's pSD would sit closer
# to EXTBlock than EXTB.c allows.
proc divider {plan} {
    dict with plan {}
    set rhead [expr {$rlength / 2 + 0.165}]
    set params [list w 0.5 l $rlength nx 10 snake 1 bar 0 guard 0]
    place RP $resistor -7 $yres $params
    place RN $resistor  7 $yres $params
    set parent [cellname list self]
    load [instance list celldef RP]
    rect poly 4.16 [expr {0.15 - $rhead}] 4.66 [expr {0.28 - $rhead}]
    load $parent
    set rterm [expr {$yres - $rhead}]
    set rstrip [expr {$rterm - 1.285}]

    place CP cap_cmim -8.5 $ycap {w 11.5 l 11.5}
    place CN cap_cmim  8.5 $ycap {w 11.5 l 11.5}

    # OUTP and OUTN
    foreach sense {-1 1} {
        set inner [expr {$sense * 11.23}]
        set outer [expr {$sense * 11.59}]
        set column [expr {$sense * 16.5}]
        rect metal2 $outer [expr {$rsense - 0.2}] $inner $rterm
        rect via2   $outer [expr {$rsense - 0.2}] $inner [expr {$rsense + 0.2}]
        track $rsense 0.4 [expr {$sense * 16.7}] $inner
        riser $column [expr {$rsense - 0.2}] [expr {$ycap + 0.2}]
        crossing $column $rsense 0.4
        rect metal5 [expr {$sense * 17}] [expr {$ycap - 1}] [expr {$sense * 14.5}] [expr {$ycap + 1}]
        rect via4 [expr {$column - 0.2}] [expr {$ycap - 0.2}] [expr {$column + 0.2}] [expr {$ycap + 0.2}]
    }

    # SENSE, from the pair gates through the divider tap to the top plates
    rect metal2 -2.77 [expr {$rsense - 0.2}] -2.41 $rterm
    rect via2   -2.77 [expr {$rsense - 0.2}] -2.41 [expr {$rsense + 0.2}]
    rect metal2 2.41 [expr {$rsense - 0.2}] 2.77 $rterm
    rect via2   2.41 [expr {$rsense - 0.2}] 2.77 [expr {$rsense + 0.2}]
    track $rsense 0.4 -2.77 2.77
    riser 0 [expr {$sense_gate - 0.2}] [expr {$ycap + 0.2}]
    crossing 0 $rsense 0.4
    rect metal6 -3.3 [expr {$ycap - 1}] 3.3 [expr {$ycap + 1}]
    topstack 0 $ycap

    dict set plan rterm $rterm
    dict set plan rstrip $rstrip
    return $plan
}

# Metal4 risers between the rows
proc risers {plan} {
    dict with plan {}

    # SIDE
    riser $load [expr {$side_pair - 0.2}] [expr {$side_gate + 0.2}]
    crossing $load $side_pair 0.4
    crossing $load $side_load 0.2

    # REF
    set ref_x [expr {-$load}]
    riser $ref_x [expr {$ref_pair - 0.2}] [expr {$ref_load + 0.1}]
    crossing $ref_x $ref_pair 0.4
    crossing $ref_x $ref_load 0.2

    # TAIL
    riser -5.5 [expr {$tail_row - 0.2}] [expr {$tail_pair + 0.2}]
    crossing -5.5 $tail_row 0.4
    crossing -5.5 $tail_pair 0.4

    # CMC
    riser $xcmc [expr {$cmc_row - 0.2}] [expr {$cmc_load + 0.1}]
    crossing $xcmc $cmc_row 0.4
    crossing $xcmc $cmc_load 0.2

    # NB and the reference input
    riser $xnb -16 [expr {$nb_gate + 0.2}]
    riser 0 -16 [expr {$vcm_gate + 0.2}]
}

# VSS and VDD columns with their tie strips
proc supplies {plan} {
    dict with plan {}
    lassign $vss_tap_x upper_end lower_end

    # VSS
    tap ps [expr {$xvss - 0.2}] -7.3 $upper_end -6.7
    tap ps [expr {$xvss - 0.2}] -16 $lower_end -15.4
    tap ps [expr {$xvss - 0.2}] [expr {$rstrip - 0.3}] 12.5 [expr {$rstrip + 0.3}]
    riser $xvss -16 [expr {$rstrip + 0.3}]
    stack $xvss -7
    stack $xvss -15.7
    stack $xvss $rstrip
    crossing $xvss $vss_pair 0.4
    crossing $xvss $vss_row 0.4

    # VDD
    riser $xvdd [expr {$vdd_load - 0.1}] [expr {$well_top - 0.7}]
    stack $xvdd [expr {$well_top - 1.2}]
    crossing $xvdd $vdd_load 0.2
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Magic leaves the rppd and rhigh marker layers out of its GDS, so a block
# with such resistors asks for them with -markers.
proc write_gds {name {option ""}} {
    select top cell
    gds write $name.gds
    if {$option eq "-markers"} {
        exec tclsh [file join [file dirname [info script]] markers.tcl] $name.gds
    }
}
