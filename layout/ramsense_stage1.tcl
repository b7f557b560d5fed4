# ---------------------------------------------------------------------------
# ramsense_stage1.tcl    Layout of the stage-1 input cell
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

drc off
load ramsense_stage1

# ---------------------------------------------------------------------------
# Dimensions and spans
# ---------------------------------------------------------------------------

# Source and drain vias stop at 90 % of the finger so that the column Metal2
# clears the gate strip Metal2 (M2.b).
set device_options {guard 1 conn_gates 1 viasrc 90 viadrn 90 viagl 100 viagr 100}

set track_width  0.26
set track_pitch  0.50
set gate_pitch   0.60
set row_gap      3.60
set well_gap     2.00

# span of a track or gate line, grown to take in low..high
proc widen {key low high} {
    global extent
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] old_low old_high
        set low  [expr {min($low, $old_low)}]
        set high [expr {max($high, $old_high)}]
    }
    dict set extent $key [list $low $high]
}

# ---------------------------------------------------------------------------
# Rows and units
# ---------------------------------------------------------------------------

# A row holds units of one finger size. Its source and drain nets run on
# Metal3 tracks across the fingers, its gate nets on Metal2 tracks above it.
proc row {name kind w l wells nets gates} {
    global rows
    dict set rows $name [dict create kind $kind w $w l $l wells $wells \
        nets $nets gates $gates y 0]
}

# Unit geometry as the kit generator draws it: contact columns at a pitch of
# l + 0.38 um, the guard ring centre 0.51 um beyond the outer column and
# 0.59 um beyond the finger end, the gate strip centre 0.22 um beyond it.
proc ring_x {name nf} {
    global rows
    set pitch [expr {[dict get $rows $name l] + 0.38}]
    return [expr {$nf * $pitch / 2.0 + 0.51}]
}

proc ring_y {name} {
    global rows
    return [expr {[dict get $rows $name w] / 2.0 + 0.59}]
}

proc stack_rows {names} {
    global rows row_gap
    set y 0
    set previous ""
    foreach name $names {
        if {$previous ne ""} {
            set y [expr {$y + [ring_y $previous] + $row_gap + [ring_y $name]}]
        }
        dict set rows $name y $y
        set previous $name
    }
}

# Places the units of a row from left to right, centred on x = 0. Units of
# a shared well abut on their guard rings. Units in wells of their own keep
# well_gap between n-wells, which extend 0.77 um beyond the ring centre.
proc lineup {name units} {
    global rows unit device_options well_gap half_width
    set kind  [dict get $rows $name kind]
    set w     [dict get $rows $name w]
    set l     [dict get $rows $name l]
    set space [expr {[dict get $rows $name wells] eq "own" ? $well_gap + 1.54 : 0}]

    set x 0
    set centres {}
    foreach {label nf} $units {
        set half [ring_x $name $nf]
        if {$centres ne {}} {set x [expr {$x + $space}]}
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half}]
    }
    set shift [expr {$x / 2.0}]

    set y  [dict get $rows $name y]
    set ry [ring_y $name]
    foreach {label nf} $units centre $centres {
        set cx [expr {$centre - $shift}]
        set rx [ring_x $name $nf]
        generate $label sg13_hv_$kind [expr {$cx - $rx}] [expr {$y - $ry}] \
            [list w $w l $l nf $nf {*}$device_options]
        dict set unit $label [dict create row $name x $cx nf $nf]
    }
    set reach [expr {$shift + ([dict get $rows $name kind] eq "pmos" ? 0.77 : 0.42)}]
    set half_width [expr {max($half_width, $reach)}]
}

proc track_y {name net} {
    global rows track_pitch
    set nets [dict get $rows $name nets]
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "row $name has no track for $net"}
    set offset [expr {($index - ([llength $nets] - 1) / 2.0) * $track_pitch}]
    return [expr {[dict get $rows $name y] + $offset}]
}

proc track_ys {name net} {
    global rows track_pitch
    set nets [dict get $rows $name nets]
    set ys {}
    foreach index [lsearch -all -exact $nets $net] {
        set offset [expr {($index - ([llength $nets] - 1) / 2.0) * $track_pitch}]
        lappend ys [expr {[dict get $rows $name y] + $offset}]
    }
    return $ys
}

proc gate_y {name net} {
    global rows gate_pitch
    set level 0
    foreach group [dict get $rows $name gates] {
        if {[lsearch -exact $group $net] >= 0} {
            return [expr {[dict get $rows $name y] + [ring_y $name] + 0.5 + $level * $gate_pitch}]
        }
        incr level
    }
    error "row $name has no gate track for $net"
}

# ---------------------------------------------------------------------------
# Connections
# ---------------------------------------------------------------------------

# Columns alternate drain, source, drain from the left edge of each unit.
proc columns {label side} {
    global rows unit
    set name [dict get $unit $label row]
    set nf   [dict get $unit $label nf]
    set cx   [dict get $unit $label x]
    set pitch [expr {[dict get $rows $name l] + 0.38}]
    set first [expr {$side eq "drain" ? 0 : 1}]
    set list {}
    for {set k $first} {$k <= $nf} {incr k 2} {
        lappend list [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

proc terminal {side label net} {
    set name [dict get $::unit $label row]
    set y [track_y $name $net]
    foreach x [columns $label $side] {
        square via2 $x $y 0.2
        widen "$name track $net" $x $x
    }
}

proc drain  {label net} {terminal drain  $label $net}
proc source {label net} {terminal source $label $net}

proc gate {label net} {
    global rows unit track_width
    set name [dict get $unit $label row]
    set x [dict get $unit $label x]
    set strip [expr {[dict get $rows $name y] + [dict get $rows $name w] / 2.0 + 0.22}]
    set y [gate_y $name $net]
    square via2 $x $strip 0.2
    riser $x [expr {$strip - 0.15}] [expr {$y + 0.15}] $track_width m3
    square via2 $x $y 0.2
    widen "$name gate $net" $x $x
}

# Ties the guard ring of a unit (its well, or the substrate) to a track.
proc well {label net} {
    global unit
    set name [dict get $unit $label row]
    set x  [dict get $unit $label x]
    set rx [ring_x $name [dict get $unit $label nf]]
    set y  [track_y $name $net]
    foreach side [list [expr {$x - $rx}] [expr {$x + $rx}]] {
        square via2 $side $y 0.2
        widen "$name track $net" $side $side
    }
}

# A dummy has gate, source and drain on its own guard ring.
proc dummy {label} {
    global rows unit
    set name [dict get $unit $label row]
    set x  [dict get $unit $label x]
    set y  [dict get $rows $name y]
    set w  [dict get $rows $name w]
    set half [expr {([dict get $rows $name l] + 0.38) / 2.0}]
    set rx [ring_x $name 1]
    set strip [expr {$y + $w / 2.0 + 0.22}]
    rect m2 [expr {$x - $rx}] [expr {$y - 0.15}] [expr {$x - $half}] [expr {$y + 0.15}]
    rect m2 [expr {$x + $half}] [expr {$y - 0.15}] [expr {$x + $rx}] [expr {$y + 0.15}]
    rect m2 [expr {$x + $half}] [expr {$strip - 0.145}] [expr {$x + $rx}] [expr {$strip + 0.145}]
}

# A net's Metal4 column taps every track of that net on its way.
proc column {net x {below 0.3} {above 0.3}} {
    global rows extent
    set taps {}
    dict for {name spec} $rows {
        if {[dict exists $extent "$name track $net"]} {
            foreach y [track_ys $name $net] {
                square via3 $x $y 0.2
                lappend taps $y
            }
            widen "$name track $net" $x $x
        }
        if {[dict exists $extent "$name gate $net"]} {
            set y [gate_y $name $net]
            square via2 $x $y 0.2
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
            square via3 $x $y 0.2
            widen "$name gate $net" $x $x
            lappend taps $y
        }
    }
    set low  [tcl::mathfunc::min {*}$taps]
    set high [tcl::mathfunc::max {*}$taps]
    riser $x [expr {$low - $below}] [expr {$high + $above}] 0.3 m4
    return [list $x [expr {($low + $high) / 2.0}]]
}

proc draw_tracks {} {
    global rows extent track_width
    dict for {key span} $extent {
        lassign $key name type net
        lassign $span low high
        set low  [expr {$low - 0.15}]
        set high [expr {$high + 0.15}]
        if {$type eq "track"} {
            foreach y [track_ys $name $net] {
                track $y $track_width $low $high m3
            }
        } else {
            track [gate_y $name $net] $track_width $low $high m2
        }
    }
}

# ---------------------------------------------------------------------------
# Floorplan, bottom to top
# ---------------------------------------------------------------------------

set rows   [dict create]
set unit   [dict create]
set extent [dict create]
set half_width 0

#   name kind  w    l    wells  source and drain tracks          gate tracks
row N8   nmos 13.5 1    shared {BA OUTN VSS OUTP BB}             {{BA BB}}
row N6   nmos 5    2    shared {DP OUTP VSS OUTN DN}             {NB CMC}
row N2   nmos 4    1    shared {VSS DP VDD DN VSS}               {INP INN}
row N3   nmos 3    0.5  shared {TA SA VSS SB TB}                 {UP UN}
row P4   pmos 8    0.5  own    {BB SB VDD SA BA}                 {DP DN}
row P1   pmos 6.5  1    own    {VDD UP VSS UN VDD}               {INP INN}
row P7   pmos 13   1    shared {TA OUTP VDD OUTN TB}             {{TA TB}}
row P5   pmos 15   2    shared {UP OUTP VDD OUTN UN}             {PB}

stack_rows {N8 N6 N2 N3 P4 P1 P7 P5}

# mirrors, interdigitated in each half
lineup N8 {N8L 1 M10A1 1 M8A1 1 M8A2 1 M10A2 1 M10B2 1 M8B2 1 M8B1 1 M10B1 1 N8R 1}
lineup P7 {P7L 1 M9A1 2 M7A1 2 M7A2 2 M9A2 2 M9B2 2 M7B2 2 M7B1 2 M9B1 2 P7R 1}

# bias sources and common-mode pull-ups and pull-downs
lineup N6 {N6L 1 M12A 1 M6A1 1 M6A2 1 M6B2 1 M6B1 1 M12B 1 N6R 1}
lineup P5 {P5L 1 M11A 1 M5A1 1 M5A2 1 M5B2 1 M5B1 1 M11B 1 P5R 1}

# matched pairs, ABBA
lineup N2 {N2L 1 M2A1 1 M2B1 1 M2B2 1 M2A2 1 N2R 1}
lineup N3 {N3L 1 M3A1 2 M3B1 2 M3B2 2 M3A2 2 N3R 1}
lineup P4 {P4L 1 M4A1 2 M4B1 2 M4B2 2 M4A2 2 P4R 1}
lineup P1 {P1L 1 M1A1 2 M1B1 2 M1B2 2 M1A2 2 P1R 1}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# followers
foreach label {M1A1 M1A2} {drain $label VSS; gate $label INP; source $label UP}
foreach label {M1B1 M1B2} {drain $label VSS; gate $label INN; source $label UN}
foreach label {M2A1 M2A2} {drain $label VDD; gate $label INP; source $label DP}
foreach label {M2B1 M2B2} {drain $label VDD; gate $label INN; source $label DN}

# follower bias
foreach label {M5A1 M5A2} {drain $label UP; gate $label PB; source $label VDD}
foreach label {M5B1 M5B2} {drain $label UN; gate $label PB; source $label VDD}
foreach label {M6A1 M6A2} {drain $label DP; gate $label NB; source $label VSS}
foreach label {M6B1 M6B2} {drain $label DN; gate $label NB; source $label VSS}

# cross-coupled core
foreach label {M3A1 M3A2} {drain $label TA; gate $label UP; source $label SA}
foreach label {M3B1 M3B2} {drain $label TB; gate $label UN; source $label SB}
foreach label {M4A1 M4A2} {drain $label BB; gate $label DP; source $label SB}
foreach label {M4B1 M4B2} {drain $label BA; gate $label DN; source $label SA}

# mirror inputs
foreach label {M7A1 M7A2} {drain $label TA; gate $label TA; source $label VDD}
foreach label {M7B1 M7B2} {drain $label TB; gate $label TB; source $label VDD}
foreach label {M8A1 M8A2} {drain $label BA; gate $label BA; source $label VSS}
foreach label {M8B1 M8B2} {drain $label BB; gate $label BB; source $label VSS}

# push-pull outputs
foreach label {M9A1 M9A2}   {drain $label OUTP; gate $label TA; source $label VDD}
foreach label {M10B1 M10B2} {drain $label OUTP; gate $label BB; source $label VSS}
foreach label {M9B1 M9B2}   {drain $label OUTN; gate $label TB; source $label VDD}
foreach label {M10A1 M10A2} {drain $label OUTN; gate $label BA; source $label VSS}

# common-mode pull-ups and steered pull-downs
drain M11A OUTP; gate M11A PB;  source M11A VDD
drain M11B OUTN; gate M11B PB;  source M11B VDD
drain M12A OUTP; gate M12A CMC; source M12A VSS
drain M12B OUTN; gate M12B CMC; source M12B VSS

# ---------------------------------------------------------------------------
# Wells, substrate and dummies
# ---------------------------------------------------------------------------

# own wells of the followers
foreach label {M1A1 M1A2} {well $label UP}
foreach label {M1B1 M1B2} {well $label UN}

# own wells of the core PMOS
foreach label {M4A1 M4A2} {well $label SB}
foreach label {M4B1 M4B2} {well $label SA}

# shared VDD wells
foreach label {P7L M9A1 M7A1 M7A2 M9A2 M9B2 M7B2 M7B1 M9B1 P7R} {well $label VDD}
foreach label {P5L M11A M5A1 M5A2 M5B2 M5B1 M11B P5R} {well $label VDD}

# substrate rings
foreach label {N8L M10A1 M8A1 M8A2 M10A2 M10B2 M8B2 M8B1 M10B1 N8R} {well $label VSS}
foreach label {N6L M12A M6A1 M6A2 M6B2 M6B1 M12B N6R} {well $label VSS}
foreach label {N2L M2A1 M2B1 M2B2 M2A2 N2R} {well $label VSS}
foreach label {N3L M3A1 M3B1 M3B2 M3A2 N3R} {well $label VSS}

# row-end dummies
foreach label {N8L N8R N6L N6R N2L N2R N3L N3R P7L P7R P5L P5R} {dummy $label}
foreach label {P4L P4R P1L P1R} {dummy $label; well $label VDD}

# ---------------------------------------------------------------------------
# Metal4 columns, mirrored about x = 0
# ---------------------------------------------------------------------------

set edge [expr {$half_width + 1.0}]

set place(VSS)  [column VSS  [expr {-$edge}]]
set place(VDD)  [column VDD  [expr {-$edge + 0.8}]]
column VSS [expr {$edge}]
column VDD [expr {$edge - 0.8}]

set place(TA)   [column TA   -3.8]
set place(TB)   [column TB    3.8]
set place(BA)   [column BA   -4.8]
set place(BB)   [column BB    4.8]
set place(DP)   [column DP   -6.0]
set place(DN)   [column DN    6.0]
set place(INP)  [column INP  -7.2]
set place(INN)  [column INN   7.2]
set place(UP)   [column UP   -8.4]
set place(UN)   [column UN    8.4]
set place(SA)   [column SA   -9.6]
set place(SB)   [column SB    9.6]
set place(OUTP) [column OUTP -10.8]
set place(OUTN) [column OUTN  10.8]
set place(PB)   [column PB    0 0.3 1.5]
set place(NB)   [column NB    0 1.5 0.15]
set place(CMC)  [column CMC   0 0.15 1.5]

draw_tracks

# ---------------------------------------------------------------------------
# Ports and probe labels
# ---------------------------------------------------------------------------

foreach {net use} {
    VDD  power
    VSS  ground
    INP  signal
    INN  signal
    OUTP signal
    OUTN signal
    PB   signal
    NB   signal
    CMC  signal
} {
    pin $net m4 {*}$place($net) $use 0.3
    port class inout
}

# mirror diode gates, read by the testbenches after extraction
foreach net {TA TB BA BB} {probe $net m4 {*}$place($net) 0.3}

write_gds ramsense_stage1
quit -noprompt
