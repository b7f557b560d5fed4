#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# picture.tcl    Small PNG of a built block for the documents
# ---------------------------------------------------------------------------
#
# Usage: tclsh layout/picture.tcl FILE.gds FILE.png ?WIDTH?
#
# Fills the main drawing layers of the flattened top cell, lowest first, each
# blended at half strength over what lies below, and writes an RGB PNG with
# Tcl's own zlib, so no display or image tool is needed.

package require Tcl 8.6
source [file join [file dirname [info script]] gds.tcl]

# layer/datatype and colour, in drawing order
set palette {
    31/0  {220 210 120}
    1/0   { 60 170  60}
    5/0   {210  40  40}
    8/0   { 40  90 220}
    10/0  {170  60 200}
    30/0  { 40 180 200}
    36/0  {230 140  20}
    126/0 {110 110 110}
}
set strength 0.5
set margin   4

# ---------------------------------------------------------------------------
# PNG
# ---------------------------------------------------------------------------

proc png_chunk {type data} {
    set crc [zlib crc32 "$type$data"]
    return "[binary format I [string length $data]]$type$data[binary format I $crc]"
}

proc write_png {path width height rows} {
    set raw ""
    foreach row $rows {
        append raw "\0" [binary format c* $row]
    }
    set channel [open $path wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n"
    puts -nonewline $channel [png_chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    puts -nonewline $channel [png_chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $channel [png_chunk IEND ""]
    close $channel
}

# ---------------------------------------------------------------------------
# Raster
# ---------------------------------------------------------------------------

lassign $argv gds png width
if {$png eq ""} {
    puts stderr "usage: tclsh layout/picture.tcl FILE.gds FILE.png ?WIDTH?"
    exit 2
}
if {$width eq ""} {
    set width 480
}

set layout [read_gds $gds]
set flat [flatten $layout [dict keys $palette]]

# extent of every drawn shape
set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
dict for {key rectangles} $flat {
    foreach rectangle $rectangles {
        lassign $rectangle a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
}
if {$x1 == Inf} {
    error "$gds: nothing on the drawn layers"
}
set scale  [expr {double($width - 2 * $margin) / ($x2 - $x1)}]
set height [expr {int(ceil(($y2 - $y1) * $scale)) + 2 * $margin}]

# One coverage set a layer, blended once, so overlapping shapes of a layer
# do not darken each other.
set image [lrepeat [expr {$width * $height}] {255 255 255}]
dict for {key colour} $palette {
    set covered [dict create]
    foreach rectangle [dict get $flat $key] {
        lassign $rectangle a b c d
        set left   [expr {$margin + int(floor(($a - $x1) * $scale))}]
        set right  [expr {$margin + max(int(ceil(($c - $x1) * $scale)) - 1, int(floor(($a - $x1) * $scale)))}]
        set top    [expr {$height - 1 - $margin - max(int(ceil(($d - $y1) * $scale)) - 1, int(floor(($b - $y1) * $scale)))}]
        set bottom [expr {$height - 1 - $margin - int(floor(($b - $y1) * $scale))}]
        for {set row $top} {$row <= $bottom} {incr row} {
            for {set column $left} {$column <= $right} {incr column} {
                dict set covered [expr {$row * $width + $column}] 1
            }
        }
    }
    foreach index [dict keys $covered] {
        set blended {}
        foreach old [lindex $image $index] new $colour {
            lappend blended [expr {int(round($old + $strength * ($new - $old)))}]
        }
        lset image $index $blended
    }
}

set rows {}
for {set row 0} {$row < $height} {incr row} {
    lappend rows [concat {*}[lrange $image [expr {$row * $width}] [expr {($row + 1) * $width - 1}]]]
}
write_png $png $width $height $rows
puts [format "%s: %d x %d px, %.1f x %.1f um" $png $width $height \
    [expr {($x2 - $x1) * [dict get $layout units]}] [expr {($y2 - $y1) * [dict get $layout units]}]]
