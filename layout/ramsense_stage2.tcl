# ---------------------------------------------------------------------------
# ramsense_stage2.tcl    Layout of the stage-2 output stage
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
load ramsense_stage2

# ---------------------------------------------------------------------------
# Dimensions (um)
# ---------------------------------------------------------------------------

set track_width   0.4
set track_pitch   1.0
set stub_width    0.3
set unit_margin   1.3
set trunk_space   0.6
set rail_width    2.0

set rows        {}
set stubs       {}
set extblock    {}
set commons     {VDD VSS PB NB CMC VNC}
set trunk_pairs {
    {INP INN}  {OUTP OUTN}  {UP UN}  {DP DN}  {SA SB}
    {TA  TB}   {BA   BB}    {YA YB}  {ZA ZB}
}

# ---------------------------------------------------------------------------
# Stubs
# ---------------------------------------------------------------------------

# stub NET X Y CHANNEL: a Metal2 stub from (X, Y) to the net's track
proc stub {net x y channel} {
    lappend ::stubs [list $net $x $y $channel]
}

# ---------------------------------------------------------------------------
# Devices and rows
# ---------------------------------------------------------------------------

# device NAME TYPE W L NF DRAIN GATE SOURCE: W is one finger's width and NF
# the fingers of one unit, which the row patterns repeat.
proc device {name type w l nf drain gate source} {
    set ::device($name) [list $type $w $l $nf $drain $gate $source]
    set ::tie($name) [expr {$type eq "p" ? "VDD" : "VSS"}]
}

proc dummy {name type w l nf} {
    set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
    device $name $type $w $l $nf $rail $rail $rail
}

# tie NAME NET: the well or substrate tie under every unit of NAME
proc tie {name net} {
    set ::tie($name) $net
}

proc row {name well gap pattern} {
    lappend ::rows $name
    set ::row_well($name)  $well
    set ::row_gap($name)   $gap
    set ::row_units($name) {}
    foreach name_of_device $pattern {
        set unit ${name_of_device}_[incr ::unit_count($name_of_device)]
        set ::unit_device($unit) $name_of_device
        lappend ::row_units($name) $unit
    }
}

# ---------------------------------------------------------------------------
# Unit drawing
# ---------------------------------------------------------------------------

proc unit_width {unit} {
    lassign $::device($::unit_device($unit)) type w l nf
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# Units right of the axis are wired as the mirror image of those left of it.
# at gives the x of a point U um in from the diffusion's outer edge.
proc at {u} {
    lassign $::mirror origin sense
    return [expr {$origin + $sense * $u}]
}

# Draws UNIT with its diffusion's lower left corner at (X, Y).
proc draw_unit {unit x y row} {
    set name $::unit_device($unit)
    lassign $::device($name) type w l nf drain gate source
    set xo [expr {$type eq "p" ? 0.62 : 0.0}]
    set yo [expr {$type eq "p" ? 0.62 : 0.18}]
    generate $unit sg13_hv_${type}mos [expr {$x - $xo}] [expr {$y - $yo}] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0]
    lassign [box values] x1 y1 x2 y2
    set width [unit_width $unit]
    if {abs($x2 - $x1 - 2 * $xo - $width) > 0.01} {
        error "$unit: drawn [expr {$x2 - $x1 - 2 * $xo}] um wide, expected $width"
    }
    if {$x + $width / 2.0 > 0.01} {
        set ::mirror [list [expr {$x + $width}] -1]
    } else {
        set ::mirror [list $x 1]
    }
    set top [expr {$y + $w}]
    set pitch [expr {$l + 0.38}]

    # gate line
    set last_gate [expr {0.15 + ($nf - 0.5) * $pitch}]
    rect metal1 [at -0.46] [expr {$top + 0.14}] \
        [at [expr {$last_gate + 0.08}]] [expr {$top + 0.30}]
    via via1 [at -0.46] [expr {$top + 0.28}]
    stub $gate [at -0.46] [expr {$top + 0.28}] $row.up

    # drain strips and bar
    for {set strip 0} {$strip <= $nf} {incr strip 2} {
        set center [expr {0.15 + $strip * $pitch}]
        rect metal2 [at [expr {$center - 0.1}]] [expr {$top - 0.03}] \
            [at [expr {$center + 0.1}]] [expr {$top + 1.0}]
    }
    rect metal2 [at 0.05] [expr {$top + 0.6}] \
        [at [expr {$center + 0.1}]] [expr {$top + 1.0}]
    stub $drain [at $center] [expr {$top + 0.8}] $row.up

    # source strips and bar
    for {set strip 1} {$strip <= $nf} {incr strip 2} {
        set center [expr {0.15 + $strip * $pitch}]
        rect metal2 [at [expr {$center - 0.1}]] [expr {$y - 1.3}] \
            [at [expr {$center + 0.1}]] [expr {$y + 0.03}]
    }
    set first_source [expr {0.15 + $pitch}]
    rect metal2 [at [expr {$first_source - 0.1}]] [expr {$y - 1.3}] \
        [at [expr {$center + 0.1}]] [expr {$y - 0.9}]
    stub $source [at $first_source] [expr {$y - 1.1}] $row.dn

    # well or substrate tie
    if {$type eq "p"} {
        set contact hvnsc
        set implant hvnsd
        rect nwell [at -1.3] [expr {$y - 2.9}] \
            [at [expr {$width + 0.7}]] [expr {$top + 0.62}]
    } else {
        set contact hvpsc
        set implant hvpsd
    }
    rect $implant [at -0.67] [expr {$y - 2.27}] \
        [at [expr {$width + 0.07}]] [expr {$y - 1.83}]
    rect $contact [at -0.6] [expr {$y - 2.2}] [at $width] [expr {$y - 1.9}]
    rect metal1 [at -0.65] [expr {$y - 2.2}] \
        [at [expr {$width + 0.05}]] [expr {$y - 1.9}]
    via via1 [at -0.46] [expr {$y - 2.05}]
    stub $::tie($name) [at -0.46] [expr {$y - 2.05}] $row.dn
}

# ---------------------------------------------------------------------------
# Miller branch
# ---------------------------------------------------------------------------

# The capacitor's inner edge is at X and its bottom at Y. DIRECTION -1 builds
# the left branch, with the resistor outside the capacitor.
proc draw_miller {x y direction rz cc output input} {
    set side 37.7
    set cap_x [expr {$direction < 0 ? $x - $side : $x}]
    generate $cc cap_cmim $cap_x $y {w 36.5 l 36.5 wmax 40 lmax 40}
    lassign [box values] x1 y1 x2 y2
    set cap_center [expr {($x1 + $x2) / 2.0}]
    set cap_middle [expr {($y1 + $y2) / 2.0}]
    set cap_outer  [expr {$direction < 0 ? $x1 : $x2}]
    set cap_top    $y2

    # top plate down to Metal2
    set top_via [expr {$cap_top + 1.55}]
    set stack   [expr {$cap_center - $direction * 1.5}]
    rect metal6 [expr {$cap_center - 1.0}] [expr {$cap_top - 2.0}] \
        [expr {$cap_center + 1.0}] [expr {$top_via + 0.85}]
    rect metal5 [expr {$cap_center + $direction * 0.5}] [expr {$top_via - 0.5}] \
        [expr {$cap_center - $direction * 2.0}] [expr {$top_via + 0.5}]
    square via5 $cap_center $top_via 0.62
    via via4 $stack $top_via
    via via3 $stack $top_via
    via via2 $stack $top_via
    stub $input $stack $top_via miller.up

    # bottom plate out to Metal2
    set bottom_stack [expr {$cap_outer + $direction * 1.2}]
    rect metal5 $cap_outer [expr {$cap_middle - 0.5}] \
        $bottom_stack [expr {$cap_middle + 0.5}]
    via via4 $bottom_stack $cap_middle
    via via3 $bottom_stack $cap_middle
    via via2 $bottom_stack $cap_middle

    # resistor
    # The generator draws the guard ring 0.46 um left of and below the box.
    set rz_x [expr {$cap_outer + $direction * 3.5 - 2.02 + 0.46}]
    set rz_y [expr {$cap_middle + 8.0}]
    generate $rz rppd $rz_x $rz_y {w 2 l 9.8 bar 0}
    lassign [box values] x1 y1 x2 y2
    set rz_center [expr {($x1 + $x2) / 2.0}]
    set rz_middle [expr {($y1 + $y2) / 2.0}]
    lappend ::extblock [expr {$rz_center - 1.18}] [expr {$rz_middle - 5.51}] \
        [expr {$rz_center + 1.18}] [expr {$rz_middle + 5.51}]

    # Miller node
    rect metal2 [expr {$rz_center - 0.2}] $cap_middle \
        [expr {$rz_center + 0.2}] [expr {$rz_middle - 5.0}]
    rect metal2 [expr {$rz_center + $direction * 0.2}] [expr {$cap_middle - 0.2}] \
        [expr {$bottom_stack - $direction * 0.2}] [expr {$cap_middle + 0.2}]

    # output end and guard ring
    stub $output $rz_center [expr {$rz_middle + 5.14}] miller.up
    set ring [expr {$rz_center + $direction * 1.56}]
    via via1 $ring $rz_middle
    stub VSS $ring $rz_middle miller.up
    return $cap_top
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# level-shift followers
device M1A  p 9.75 1 2   VSS INP UP
device M1B  p 9.75 1 2   VSS INN UN
device M2A  n 6 1 1      VDD INP DP
device M2B  n 6 1 1      VDD INN DN
tie    M1A  UP
tie    M1B  UN

# follower bias
device M5A  p 15 2 3     UP  PB  VDD
device M5B  p 15 2 3     UN  PB  VDD
device M6A  n 5 2 3      DP  NB  VSS
device M6B  n 5 2 3      DN  NB  VSS

# cross-coupled core
device M3A  n 4.5 0.5 2  TA  UP  SA
device M4B  p 12 0.5 2   BA  DN  SA
device M3B  n 4.5 0.5 2  TB  UN  SB
device M4A  p 12 0.5 2   BB  DP  SB
tie    M4B  SA
tie    M4A  SB

# PMOS mirrors
device M7A  p 19.5 0.5 2 TA   TA  VDD
device M7B  p 19.5 0.5 2 TB   TB  VDD
device M9A  p 19.5 0.5 2 OUTP TA  VDD
device M9B  p 19.5 0.5 2 OUTN TB  VDD

# cascoded NMOS mirrors
device M13A n 10 0.5 4   BA   VNC YA
device M13B n 10 0.5 4   BB   VNC YB
device M8A  n 10 0.5 2   YA   BA  VSS
device M8B  n 10 0.5 2   YB   BB  VSS
device M14B n 10 0.5 4   OUTP VNC ZB
device M10B n 10 0.5 2   ZB   BB  VSS
device M14A n 10 0.5 4   OUTN VNC ZA
device M10A n 10 0.5 2   ZA   BA  VSS

# cascode gate line
device M15  p 15 2 1     VNC PB  VDD
device M16  n 1 2 1      VNC VNC VSS

# common-mode pull-ups and steered pull-downs
device M11A p 15 2 4     OUTP PB  VDD
device M11B p 15 2 4     OUTN PB  VDD
device M12A n 5 2 17     OUTP CMC VSS
device M12B n 5 2 17     OUTN CMC VSS

# row-end dummies
dummy  DM1  p 19.5 0.5 2
dummy  DM2  p 15 2 1
dummy  DM3  p 9.75 1 2
dummy  DM4  p 12 0.5 2
dummy  DM5  n 6 1 1
dummy  DM6  n 10 0.5 2
dummy  DM7  n 5 2 1
dummy  DM8  n 5 2 1

# ---------------------------------------------------------------------------
# Rows, top to bottom
# ---------------------------------------------------------------------------

row mirror_p   shared 2.0 {DM1 M9A M9A M7A M9A M9B M7B M9B M9B DM1}
row bias_p     shared 2.0 {DM2 M11A M11A M5A M15 M5B M11B M11B DM2}
row follower_p own    3.0 {DM3 M1A M1B M1B M1A DM3}
row core_p     own    3.0 {DM4 M4A M4B M4B M4A DM4}
row core_n     own    1.5 {DM5 M2A M2B M3A M3B M3B M3A M2B M2A DM5}
row cascode_n  own    1.5 {DM6 M14A M13A M14A M14A M14B M14B M13B M14B DM6}
row mirror_n   own    1.5 {DM7 M6A M10A M10A M8A M10A M16 M10B M8B M10B M10B M6B DM7}
row bias_n     own    1.5 {DM8 M12A M12B DM8}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Each row has a channel above it for drains and gates and one below it for
# sources and ties, so that every stub enters its channel from one side.
proc channel_nets {channel} {
    set nets {}
    foreach row $::rows {
        foreach unit $::row_units($row) {
            set name $::unit_device($unit)
            lassign $::device($name) type w l nf drain gate source
            set found {}
            if {$channel eq "$row.up"} {set found [list $drain $gate]}
            if {$channel eq "$row.dn"} {set found [list $source $::tie($name)]}
            foreach net $found {
                if {$net ni $nets} {lappend nets $net}
            }
        }
    }
    return $nets
}

# In a channel that holds pairs, every common net gets a track on both edges
# and the pairs nest between them, A nets outwards and B nets back. A track
# beside a rail on one half only turned supply interference into a
# differential shift at the follower outputs.
proc track_order {nets} {
    set near {}
    foreach net $::commons {
        if {$net in $nets} {lappend near $net}
    }
    set left  {}
    set right {}
    foreach pair $::trunk_pairs {
        lassign $pair a b
        if {$a in $nets} {lappend left $a}
        if {$b in $nets} {lappend right $b}
    }
    set order $near
    if {[llength $left] + [llength $right] > 0} {
        set order [concat $near $left [lreverse $right] [lreverse $near]]
    }
    foreach net $nets {
        if {$net ni $order} {error "no track for $net"}
    }
    return $order
}

proc channel_height {count} {
    return [expr {$count * $::track_pitch + 1.0}]
}

set cursor     0.0
set right_edge 0.0
foreach row $rows {
    set channel_order($row.up) [track_order [channel_nets $row.up]]
    set up_height [channel_height [llength $channel_order($row.up)]]
    set channel_base($row.up)  [expr {$cursor - $up_height + 0.6}]
    set channel_step($row.up)  $track_pitch

    # units
    set tallest 0.0
    set total [expr {-$row_gap($row)}]
    foreach unit $row_units($row) {
        lassign $device($unit_device($unit)) type w
        set tallest [expr {max($tallest, $w)}]
        set total [expr {$total + [unit_width $unit] + 2 * $unit_margin + $row_gap($row)}]
    }
    set y [expr {$cursor - $up_height - 1.2 - $tallest}]
    set x [expr {-$total / 2.0 + $unit_margin}]
    set right_edge [expr {max($right_edge, $total / 2.0 + 1.7)}]
    foreach unit $row_units($row) {
        draw_unit $unit $x $y $row
        set x [expr {$x + [unit_width $unit] + 2 * $unit_margin + $row_gap($row)}]
    }

    # shared well
    # It gets a second tie along its top, because fingers of 19.5 um would
    # leave the far diffusion more than 20 um from the lower one (LU.a).
    if {$row_well($row) eq "shared"} {
        set half [expr {$total / 2.0 + 1.0}]
        set tap  [expr {$y + $tallest + 1.45}]
        rect nwell [expr {-$half - 0.7}] [expr {$y - 2.9}] \
            [expr {$half + 0.7}] [expr {$tap + 0.84}]
        rect hvnsd [expr {-$half - 0.07}] [expr {$tap - 0.22}] \
            [expr {$half + 0.07}] [expr {$tap + 0.22}]
        rect hvnsc [expr {-$half}] [expr {$tap - 0.15}] $half [expr {$tap + 0.15}]
        rect metal1 [expr {-$half - 0.05}] [expr {$tap - 0.15}] \
            [expr {$half + 0.05}] [expr {$tap + 0.15}]
        foreach end {-1 1} {
            set x [expr {$end * ($half - 0.5)}]
            via via1 $x $tap
            stub VDD $x $tap $row.up
        }
    }

    set channel_order($row.dn) [track_order [channel_nets $row.dn]]
    set channel_base($row.dn)  [expr {$y - 3.5}]
    set channel_step($row.dn)  [expr {-$track_pitch}]
    set cursor [expr {$y - 3.5 - [channel_height [llength $channel_order($row.dn)]]}]
}

# Miller branches
set miller_y [expr {$cursor - 50.0}]
set cap_top [draw_miller -1.5 $miller_y -1 XRZA XCCA OUTN INP]
draw_miller 1.5 $miller_y 1 XRZB XCCB OUTP INN
set miller_nets {}
foreach entry $stubs {
    lassign $entry net x y channel
    if {$channel eq "miller.up" && $net ni $miller_nets} {lappend miller_nets $net}
}
set channel_base(miller.up)  [expr {$cap_top + 3.0}]
set channel_step(miller.up)  $track_pitch
set channel_order(miller.up) [track_order $miller_nets]

# ---------------------------------------------------------------------------
# Tracks, stubs and trunks
# ---------------------------------------------------------------------------

# Stubs land on a net's first track, the one nearest the row.
proc track_y {channel net} {
    return [lindex [track_ys $channel $net] 0]
}

proc track_ys {channel net} {
    set ys {}
    foreach index [lsearch -all -exact $::channel_order($channel) $net] {
        lappend ys [expr {$::channel_base($channel) + $index * $::channel_step($channel)}]
    }
    return $ys
}

set net_channels [dict create]
foreach entry $stubs {
    lassign $entry net x y channel
    dict lappend track_x $channel,$net $x
    if {![dict exists $net_channels $net] ||
        $channel ni [dict get $net_channels $net]} {
        dict lappend net_channels $net $channel
    }
}

# trunk positions beside the widest row
proc trunk_half {nets} {
    return [expr {"VDD" in $nets || "VSS" in $nets ? $::rail_width / 2.0 : 0.3}]
}

proc needs_trunk {net} {
    if {![dict exists $::net_channels $net]} {return 0}
    set channels [dict get $::net_channels $net]
    if {[llength $channels] > 1} {return 1}
    return [expr {[llength [track_ys [lindex $channels 0] $net]] > 1}]
}

# Common nets get a trunk on each side, inside the pair trunks, so that the
# tracks of both halves cross the same rails on their way out.
set trunk_x [dict create]
set offset 2.0
foreach net [lsearch -all -inline -not -exact $commons VNC] {
    if {![needs_trunk $net]} continue
    set offset [expr {$offset + [trunk_half $net]}]
    dict set trunk_x $net [list [expr {-($right_edge + $offset)}] \
        [expr {$right_edge + $offset}]]
    set offset [expr {$offset + [trunk_half $net] + $trunk_space}]
}

foreach pair $trunk_pairs {
    set offset [expr {$offset + [trunk_half $pair]}]
    foreach net $pair sense {-1 1} {
        if {[needs_trunk $net]} {
            dict set trunk_x $net [list [expr {$sense * ($right_edge + $offset)}]]
        }
    }
    set offset [expr {$offset + [trunk_half $pair] + $trunk_space}]
}

# The cascode gate line has no partner, so its trunk runs on the axis and
# couples to both halves alike.
if {[needs_trunk VNC]} {
    dict set trunk_x VNC [list 0.0]
}

# stubs
foreach entry $stubs {
    lassign $entry net x y channel
    set target [track_y $channel $net]
    riser $x $y $target $stub_width metal2
    via via2 $x $target
}

# tracks
dict for {key xs} $track_x {
    lassign [split $key ,] channel net
    if {[dict exists $trunk_x $net]} {lappend xs {*}[dict get $trunk_x $net]}
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$net in $commons && [llength [track_ys $channel $net]] > 1} {
        set high [expr {max($high, -$low)}]
        set low  [expr {-$high}]
    }
    set span($key) [list $low $high]
}

# The two tracks of a pair in one channel are stretched to mirror images of
# each other, so that an ABBA pair's inner net gets the length of its outer one.
foreach pair $trunk_pairs {
    lassign $pair left right
    foreach channel [array names channel_order] {
        if {![info exists span($channel,$left)] ||
            ![info exists span($channel,$right)]} continue
        lassign $span($channel,$left)  left_low  left_high
        lassign $span($channel,$right) right_low right_high
        set low  [expr {min($left_low, -$right_high)}]
        set high [expr {max($left_high, -$right_low)}]
        set span($channel,$left)  [list $low $high]
        set span($channel,$right) [list [expr {-$high}] [expr {-$low}]]
    }
}

foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) low high
    foreach y [track_ys $channel $net] {
        track $y $track_width [expr {$low - 0.2}] [expr {$high + 0.2}]
    }
}

# trunks
dict for {net xs} $trunk_x {
    set ys {}
    foreach channel [dict get $net_channels $net] {
        lappend ys {*}[track_ys $channel $net]
    }
    set half [trunk_half $net]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top    [tcl::mathfunc::max {*}$ys]
    foreach x $xs {
        foreach y $ys {
            via via3 $x $y
        }
        riser $x [expr {$bottom - 0.3}] [expr {$top + 0.3}] [expr {2 * $half}]
    }
    set trunk_middle($net) [expr {($bottom + $top) / 2.0}]
}

# ---------------------------------------------------------------------------
# Labels and ports
# ---------------------------------------------------------------------------

# A net with a trunk is labelled on its middle, any other on its first track.
proc label_place {net} {
    if {[dict exists $::trunk_x $net]} {
        set x [lindex [dict get $::trunk_x $net] 0]
        set y $::trunk_middle($net)
        set layer metal4
    } else {
        set channel [lindex [dict get $::net_channels $net] 0]
        set x [lindex [dict get $::track_x $channel,$net] 0]
        set y [track_y $channel $net]
        set layer metal3
    }
    square $layer $x $y 0.4
    return [list $layer $x $y]
}

foreach {net use} {
    VDD  power
    VSS  ground
    INP  {}
    INN  {}
    OUTP {}
    OUTN {}
    PB   {}
    NB   {}
    CMC  {}
} {
    pin $net {*}[label_place $net] $use 0.4
}

# mirror gate nets, probed by the testbenches
foreach net {TA TB BA BB} {
    probe $net {*}[label_place $net] 0.4
}

# Magic writes no EXTBlock over an rppd, and without it the resistor is no
# device, so the layer goes out as a mask hint of the top cell.
property MASKHINTS_EXTBLOCK [lmap value $extblock {on_grid $value}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "ramsense_stage2 bounding box: [box values]"
write_gds ramsense_stage2
quit -noprompt
