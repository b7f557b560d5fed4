#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# markers.tcl    Adds the resistor marker layers Magic leaves out
# ---------------------------------------------------------------------------
#
# Usage: tclsh layout/markers.tcl FILE.gds
#
# Magic writes its rppd and rhigh cells without EXTBlock (111/0), and rhigh
# without nSD (7/0). Every pSD (14/0) boundary of such a cell is copied onto
# those layers, as the kit's own resistor cells draw them, and the file is
# rewritten in place, record by record.

package require Tcl 8.6

set path [lindex $argv 0]
if {$path eq "" || ![file readable $path]} {
    puts stderr "usage: tclsh layout/markers.tcl FILE.gds"
    exit 2
}

set channel [open $path rb]
set data [read $channel]
close $channel

proc record {type datatype body} {
    return "[binary format Sucucu [expr {4 + [string length $body]}] $type $datatype]$body"
}

# copy of one boundary on another layer and datatype
proc boundary {layer datatype points} {
    return "[record 8 0 {}][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 16 3 $points][record 17 0 {}]"
}

set output ""
set position 0
set size [string length $data]
set kind ""
set copies ""
set element {}
set added 0
while {$position + 4 <= $size} {
    binary scan $data @${position}Sucucu length type datatype
    if {$length < 4 || $position + $length > $size} {
        puts stderr "$path: broken record at byte $position"
        exit 1
    }
    set raw [string range $data $position [expr {$position + $length - 1}]]
    set body [string range $raw 4 end]
    incr position $length

    switch -- $type {
        6 {
            set name [string trimright $body "\0"]
            set kind [lindex [split $name _] 0]
            set copies ""
        }
        8 {
            set element [dict create boundary 1]
        }
        13 { binary scan $body Su value; dict set element layer $value }
        14 { binary scan $body Su value; dict set element datatype $value }
        16 { dict set element points $body }
        17 {
            if {$kind in {rppd rhigh} && [dict exists $element boundary]
                    && [dict get $element layer] == 14 && [dict get $element datatype] == 0} {
                append copies [boundary 111 0 [dict get $element points]]
                if {$kind eq "rhigh"} {
                    append copies [boundary 7 0 [dict get $element points]]
                }
            }
            set element {}
        }
        7 {
            if {$copies ne ""} {
                append output $copies
                incr added
            }
            set kind ""
        }
    }
    append output $raw
    if {$type == 4} {
        break
    }
}

set channel [open $path wb]
puts -nonewline $channel $output
close $channel
puts "$path: marker layers added to $added resistor cells"
