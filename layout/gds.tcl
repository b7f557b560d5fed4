# ---------------------------------------------------------------------------
# gds.tcl    GDS reader, flattened into rectangles per layer
# ---------------------------------------------------------------------------

# Coordinates stay in database units (integers), so comparisons are exact.
# Only Manhattan shapes and references turned by multiples of 90 degrees
# are read; anything else is an error, never a silent skip.

# Eight-byte GDS real: sign, excess-64 base-16 exponent, 56-bit mantissa.
proc gds_real {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set sign [expr {$first & 0x80 ? -1 : 1}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {($whole & 0x00ffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $mantissa * pow(16, $exponent)}]
}

# Returns a dict: units (um per database unit), top, and cells, where each
# cell holds shapes {layer/datatype {x1 y1 x2 y2} ...} and references
# {name x y angle reflect}.
proc read_gds {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set cells [dict create]
    set units 0
    set position 0
    set size [string length $data]
    set cell ""
    set element ""
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $position + $length > $size} {
            error "$path: broken record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $type {
            3 {
                set units [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            4 {
                break
            }
            5 {
                set cell ""
            }
            6 {
                set cell [string trimright $body "\0"]
                dict set cells $cell [dict create shapes {} references {}]
            }
            8 - 9 - 45 {
                set element [dict create kind [dict get {8 boundary 9 path 45 box} $type] \
                    layer -1 datatype 0 width 0 pathtype 0]
            }
            10 - 11 {
                set element [dict create kind [expr {$type == 10 ? "sref" : "aref"}] \
                    angle 0 reflect 0 magnification 1 columns 1 rows 1]
            }
            12 {
                set element [dict create kind text]
            }
            13 { binary scan $body Su value; dict set element layer $value }
            14 - 46 { binary scan $body Su value; dict set element datatype $value }
            15 { binary scan $body I value; dict set element width $value }
            33 { binary scan $body S value; dict set element pathtype $value }
            18 { dict set element sname [string trimright $body "\0"] }
            19 { binary scan $body SS columns rows; dict set element columns $columns; dict set element rows $rows }
            26 { binary scan $body Su value; dict set element reflect [expr {($value & 0x8000) != 0}] }
            27 { dict set element magnification [gds_real $body] }
            28 { dict set element angle [gds_real $body] }
            16 {
                binary scan $body I* points
                dict set element points $points
            }
            17 {
                if {$cell eq "" || $element eq ""} {
                    error "$path: element outside a cell"
                }
                add_element cells $cell $element $path
                set element ""
            }
        }
    }
    if {$units <= 0} {
        error "$path: no UNITS record"
    }
    if {[dict size $cells] == 0} {
        error "$path: no cell"
    }

    # top cell: the one no other cell places
    set placed {}
    dict for {name body} $cells {
        foreach reference [dict get $body references] {
            lappend placed [lindex $reference 0]
        }
    }
    set tops {}
    foreach name [dict keys $cells] {
        if {[lsearch -exact $placed $name] < 0} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        error "$path: [llength $tops] top cells ([join $tops {, }])"
    }
    return [dict create units $units top [lindex $tops 0] cells $cells]
}

proc add_element {cells_name cell element path} {
    upvar 1 $cells_name cells
    set kind [dict get $element kind]
    if {$kind eq "text"} {
        return
    }
    if {$kind in {sref aref}} {
        if {[dict get $element magnification] != 1} {
            error "$path: magnified reference in $cell"
        }
        set angle [expr {round([dict get $element angle])}]
        if {$angle % 90 != 0 || abs([dict get $element angle] - $angle) > 1e-9} {
            error "$path: reference at $angle degrees in $cell"
        }
        set points [dict get $element points]
        set name [dict get $element sname]
        set reflect [dict get $element reflect]
        if {$kind eq "sref"} {
            dict with cells $cell {
                lappend references [list $name {*}[lrange $points 0 1] $angle $reflect]
            }
            return
        }
        lassign $points x0 y0 xc yc xr yr
        set columns [dict get $element columns]
        set rows [dict get $element rows]
        for {set column 0} {$column < $columns} {incr column} {
            for {set row 0} {$row < $rows} {incr row} {
                set x [expr {$x0 + ($xc - $x0) * $column / $columns + ($xr - $x0) * $row / $rows}]
                set y [expr {$y0 + ($yc - $y0) * $column / $columns + ($yr - $y0) * $row / $rows}]
                dict with cells $cell {
                    lappend references [list $name $x $y $angle $reflect]
                }
            }
        }
        return
    }
    set key "[dict get $element layer]/[dict get $element datatype]"
    set points [dict get $element points]
    if {$kind eq "path"} {
        set rectangles [path_rectangles $points [dict get $element width] \
            [dict get $element pathtype] $path]
    } else {
        set rectangles [polygon_rectangles $points $path]
    }
    dict with cells $cell {
        foreach rectangle $rectangles {
            lappend shapes $key $rectangle
        }
    }
}

# Manhattan polygon into rectangles, one vertical slab at a time.
proc polygon_rectangles {points path} {
    set count [expr {[llength $points] / 2}]
    set xs {}
    set edges {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "$path: polygon edge at an angle"
        }
        lappend xs $x1
        if {$y1 == $y2 && $x1 != $x2} {
            lappend edges [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y1]
        }
    }
    set xs [lsort -integer -unique $xs]
    set rectangles {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set ys {}
        foreach edge $edges {
            lassign $edge from to y
            if {$from <= $left && $to >= $right} {
                lappend ys $y
            }
        }
        set ys [lsort -integer $ys]
        foreach {bottom top} $ys {
            if {$top > $bottom} {
                lappend rectangles [list $left $bottom $right $top]
            }
        }
    }
    return $rectangles
}

proc path_rectangles {points width pathtype path} {
    if {$pathtype ni {0 2}} {
        error "$path: path type $pathtype"
    }
    set half [expr {$width / 2}]
    set extension [expr {$pathtype == 2 ? $half : 0}]
    set rectangles {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        if {$x1 != $x2 && $y1 != $y2} {
            error "$path: path segment at an angle"
        }
        if {$y1 == $y2} {
            lappend rectangles [list [expr {min($x1, $x2) - $extension}] [expr {$y1 - $half}] \
                [expr {max($x1, $x2) + $extension}] [expr {$y1 + $half}]]
        } else {
            lappend rectangles [list [expr {$x1 - $half}] [expr {min($y1, $y2) - $extension}] \
                [expr {$x1 + $half}] [expr {max($y1, $y2) + $extension}]]
        }
    }
    return $rectangles
}

# Flattens the top cell into a dict layer/datatype -> rectangles.
proc flatten {layout wanted} {
    set flat [dict create]
    foreach key $wanted {
        dict set flat $key {}
    }
    flatten_cell flat [dict get $layout cells] [dict get $layout top] {0 0 0 0} $wanted 0
    return $flat
}

# A transform is {x y angle reflect}: reflect about x, rotate, then move.
proc transform_point {transform x y} {
    lassign $transform dx dy angle reflect
    if {$reflect} {
        set y [expr {-$y}]
    }
    switch -- [expr {($angle % 360 + 360) % 360}] {
        0   { set point [list $x $y] }
        90  { set point [list [expr {-$y}] $x] }
        180 { set point [list [expr {-$x}] [expr {-$y}]] }
        270 { set point [list $y [expr {-$x}]] }
    }
    return [list [expr {[lindex $point 0] + $dx}] [expr {[lindex $point 1] + $dy}]]
}

proc compose {outer inner} {
    lassign $inner x y angle reflect
    lassign [transform_point $outer $x $y] nx ny
    lassign $outer -> -> outer_angle outer_reflect
    set angle [expr {$outer_reflect ? -$angle : $angle}]
    return [list $nx $ny [expr {(($outer_angle + $angle) % 360 + 360) % 360}] \
        [expr {$reflect ^ $outer_reflect}]]
}

proc flatten_cell {flat_name cells name transform wanted depth} {
    upvar 1 $flat_name flat
    if {$depth > 50} {
        error "cell hierarchy too deep at $name"
    }
    if {![dict exists $cells $name]} {
        error "reference to missing cell $name"
    }
    set body [dict get $cells $name]
    foreach {key rectangle} [dict get $body shapes] {
        if {[lsearch -exact $wanted $key] < 0} {
            continue
        }
        lassign $rectangle x1 y1 x2 y2
        lassign [transform_point $transform $x1 $y1] ax ay
        lassign [transform_point $transform $x2 $y2] bx by
        dict lappend flat $key [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
            [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
    }
    foreach reference [dict get $body references] {
        lassign $reference child x y angle reflect
        flatten_cell flat $cells $child [compose $transform [list $x $y $angle $reflect]] \
            $wanted [expr {$depth + 1}]
    }
}

