#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# rules.tcl    Latch-up tie distance and wide-metal spacing on a GDS
# ---------------------------------------------------------------------------
#
# Usage: tclsh layout/rules.tcl FILE.gds ?FILE.gds ...?
#
# Measures two kit rules on every drawn block, flattened from its top cell:
#   LU.b   every part of an N+ area outside a well lies within 20 um of a
#          substrate tie (p+ active outside a well)
#   wide   the space beside a wide metal line over a parallel run:
#            Metal1      wider than 0.3 um, run above 1 um       0.22 um
#            Metal2 to 5 wider than 0.39 um, run above 1 um      0.24 um
#            Metal1 to 5 wider than 10 um, run above 10 um       0.6 um
#            TopMetal2   wider than 5 um, run above 50 um        5 um
# Prints one line a rule and file (verdict, file, rule, worst figure), and
# exits 1 on any violation and 2 on a file or rule it cannot measure in full.

package require Tcl 8.6
source [file join [file dirname [info script]] gds.tcl]

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

# GDS layer/datatype of the drawing layers
set layer_numbers {
    Activ     1/0
    pSD      14/0
    NWell    31/0
    Metal1    8/0
    Metal2   10/0
    Metal3   30/0
    Metal4   50/0
    Metal5   67/0
    TopMetal2 134/0
}

# layer, width above, run above, least space
set wide_rules {
    {Metal1     0.3  1   0.22}
    {Metal2     0.39 1   0.24}
    {Metal3     0.39 1   0.24}
    {Metal4     0.39 1   0.24}
    {Metal5     0.39 1   0.24}
    {Metal1    10   10   0.6}
    {Metal2    10   10   0.6}
    {Metal3    10   10   0.6}
    {Metal4    10   10   0.6}
    {Metal5    10   10   0.6}
    {TopMetal2  5   50   5}
}

set tie_distance 20.0

# Coordinates are kept in database units (integers), so every comparison
# is exact; the rules are converted once the units are read.

# ---------------------------------------------------------------------------
# Rectangle sets
# ---------------------------------------------------------------------------

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

# a minus b, as up to four rectangles
proc subtract_one {a b} {
    if {![overlap $a $b]} {
        return [list $a]
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set pieces {}
    if {$by2 < $ay2} { lappend pieces [list $ax1 $by2 $ax2 $ay2] }
    if {$by1 > $ay1} { lappend pieces [list $ax1 $ay1 $ax2 $by1] }
    set low  [expr {max($ay1, $by1)}]
    set high [expr {min($ay2, $by2)}]
    if {$bx1 > $ax1} { lappend pieces [list $ax1 $low $bx1 $high] }
    if {$bx2 < $ax2} { lappend pieces [list $bx2 $low $ax2 $high] }
    return $pieces
}

proc subtract {rectangles cutters} {
    foreach cutter $cutters {
        set next {}
        foreach rectangle $rectangles {
            lappend next {*}[subtract_one $rectangle $cutter]
        }
        set rectangles $next
    }
    return $rectangles
}

proc intersect {rectangles others} {
    set result {}
    foreach a $rectangles {
        foreach b $others {
            if {[overlap $a $b]} {
                lassign $a ax1 ay1 ax2 ay2
                lassign $b bx1 by1 bx2 by2
                lappend result [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
                    [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
            }
        }
    }
    return $result
}

# Joins rectangles that share a whole edge, so a line cut into strips by the
# layout editor is measured at its full width.
proc merge_strips {rectangles} {
    set changed 1
    while {$changed} {
        set changed 0
        set rectangles [lsort -unique $rectangles]
        set count [llength $rectangles]
        set index [dict create]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rectangles $i] x1 y1 x2 y2
            dict lappend index "h $x1 $x2 $y1" $i
            dict lappend index "v $y1 $y2 $x1" $i
        }
        set used {}
        set merged {}
        for {set i 0} {$i < $count} {incr i} {
            if {[dict exists $used $i]} {
                continue
            }
            lassign [lindex $rectangles $i] x1 y1 x2 y2
            set partner -1
            foreach key [list "h $x1 $x2 $y2" "v $y1 $y2 $x2"] {
                if {![dict exists $index $key]} {
                    continue
                }
                foreach j [dict get $index $key] {
                    if {$j != $i && ![dict exists $used $j]} {
                        set partner $j
                        break
                    }
                }
                if {$partner >= 0} {
                    break
                }
            }
            dict set used $i 1
            if {$partner < 0} {
                lappend merged [list $x1 $y1 $x2 $y2]
                continue
            }
            dict set used $partner 1
            lassign [lindex $rectangles $partner] px1 py1 px2 py2
            lappend merged [list [expr {min($x1, $px1)}] [expr {min($y1, $py1)}] \
                [expr {max($x2, $px2)}] [expr {max($y2, $py2)}]]
            set changed 1
        }
        set rectangles $merged
    }
    return $rectangles
}

# Spatial bins, so that each search looks at near rectangles only.
proc make_bins {rectangles size} {
    set bins [dict create]
    set i 0
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
            for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
                dict lappend bins "$bx $by" $i
            }
        }
        incr i
    }
    return $bins
}

proc near {bins size x1 y1 x2 y2} {
    set found {}
    for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
        for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
            if {[dict exists $bins "$bx $by"]} {
                lappend found {*}[dict get $bins "$bx $by"]
            }
        }
    }
    return [lsort -integer -unique $found]
}

# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

proc point_distance {x y rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    return [expr {hypot($dx, $dy)}]
}

proc tie_distance {x y ties bins size reach} {
    set best Inf
    set candidates [near $bins $size [expr {$x - $reach}] [expr {$y - $reach}] \
        [expr {$x + $reach}] [expr {$y + $reach}]]
    foreach i $candidates {
        set best [expr {min($best, [point_distance $x $y [lindex $ties $i]])}]
    }
    return $best
}

# The distance to the ties changes no faster than the point moves, so a cell
# whose corners all lie closer than the limit less half its diagonal is
# clean inside. Other cells are split until a corner proves a violation or
# the cell is below one database unit.
proc worst_in_cell {x1 y1 x2 y2 ties bins size reach limit} {
    set worst 0
    foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set worst [expr {max($worst, [tie_distance $x $y $ties $bins $size $reach])}]
    }
    if {$worst > $limit} {
        return $worst
    }
    set half_diagonal [expr {hypot($x2 - $x1, $y2 - $y1) / 2}]
    if {$worst + $half_diagonal <= $limit || ($x2 - $x1 <= 1 && $y2 - $y1 <= 1)} {
        return $worst
    }
    set xm [expr {($x1 + $x2) / 2}]
    set ym [expr {($y1 + $y2) / 2}]
    foreach cell [list [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] \
            [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]] {
        lassign $cell cx1 cy1 cx2 cy2
        if {$cx2 < $cx1 || $cy2 < $cy1} {
            continue
        }
        set worst [expr {max($worst, [worst_in_cell $cx1 $cy1 $cx2 $cy2 $ties $bins $size $reach $limit])}]
        if {$worst > $limit} {
            return $worst
        }
    }
    return $worst
}

proc check_latchup {flat units} {
    global tie_distance
    set activ [dict get $flat 1/0]
    set psd   [dict get $flat 14/0]
    set nwell [dict get $flat 31/0]

    set nplus [subtract [subtract $activ $psd] $nwell]
    set ties  [subtract [intersect $activ $psd] $nwell]
    set limit [expr {round($tie_distance / $units)}]
    if {[llength $nplus] == 0} {
        return [list pass "no N+ area outside a well"]
    }
    if {[llength $ties] == 0} {
        return [list fail "N+ area outside a well and no substrate tie"]
    }

    set size  [expr {int($limit)}]
    set bins  [make_bins $ties $size]
    set reach [expr {int(2 * $limit)}]
    set worst 0
    set where {}
    foreach rectangle $nplus {
        lassign $rectangle x1 y1 x2 y2
        set distance [worst_in_cell $x1 $y1 $x2 $y2 $ties $bins $size $reach $limit]
        if {$distance > $worst} {
            set worst $distance
            set where [format "N+ at (%.3f, %.3f)" [expr {$x1 * $units}] [expr {$y1 * $units}]]
        }
    }
    set worst_um [expr {$worst * $units}]
    if {$worst_um == Inf} {
        return [list fail "no tie within [expr {2 * $tie_distance}] um of $where"]
    }
    set text [format "worst tie distance %.3f um (at most %.1f), %s" $worst_um $tie_distance $where]
    return [list [expr {$worst > $limit ? "fail" : "pass"}] $text]
}

# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

# Empty run between two facing edges: the gap rectangle less every metal
# rectangle, counted where the remaining space crosses the whole gap.
proc open_run {gap rectangles candidates horizontal} {
    set others {}
    foreach i $candidates {
        if {[overlap $gap [lindex $rectangles $i]]} {
            lappend others [lindex $rectangles $i]
        }
    }
    lassign $gap x1 y1 x2 y2
    set run 0
    foreach piece [subtract [list $gap] $others] {
        lassign $piece px1 py1 px2 py2
        if {$horizontal && $px1 == $x1 && $px2 == $x2} {
            incr run [expr {$py2 - $py1}]
        } elseif {!$horizontal && $py1 == $y1 && $py2 == $y2} {
            incr run [expr {$px2 - $px1}]
        }
    }
    return $run
}

proc check_wide {flat layer_key width run space units} {
    set rectangles [merge_strips [dict get $flat $layer_key]]
    set width [expr {round($width / $units)}]
    set run   [expr {round($run / $units)}]
    set space [expr {round($space / $units)}]
    set size  [expr {max(int(20 * $space), 1000)}]
    set bins  [make_bins $rectangles $size]
    set worst Inf
    set where {}
    set wide_count 0
    set i 0
    foreach a $rectangles {
        lassign $a ax1 ay1 ax2 ay2
        if {min($ax2 - $ax1, $ay2 - $ay1) <= $width} {
            incr i
            continue
        }
        incr wide_count
        set candidates [near $bins $size [expr {$ax1 - $space}] [expr {$ay1 - $space}] \
            [expr {$ax2 + $space}] [expr {$ay2 + $space}]]
        foreach j $candidates {
            if {$j == $i} {
                continue
            }
            lassign [lindex $rectangles $j] bx1 by1 bx2 by2
            set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
            set run_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            set run_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            if {$gap_x > 0 && $gap_x < $space && $run_y > $run} {
                set gap [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] \
                    [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
                if {[open_run $gap $rectangles $candidates 1] > $run && $gap_x < $worst} {
                    set worst $gap_x
                    set where [format "(%.3f, %.3f)" [expr {[lindex $gap 0] * $units}] [expr {[lindex $gap 1] * $units}]]
                }
            }
            if {$gap_y > 0 && $gap_y < $space && $run_x > $run} {
                set gap [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] \
                    [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
                if {[open_run $gap $rectangles $candidates 0] > $run && $gap_y < $worst} {
                    set worst $gap_y
                    set where [format "(%.3f, %.3f)" [expr {[lindex $gap 0] * $units}] [expr {[lindex $gap 1] * $units}]]
                }
            }
        }
        incr i
    }
    if {$worst == Inf} {
        return [list pass "$wide_count wide lines, no space below the limit"]
    }
    return [list fail [format "space %.3f um at %s" [expr {$worst * $units}] $where]]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {$argc == 0} {
    puts stderr "usage: tclsh layout/rules.tcl FILE.gds ?FILE.gds ...?"
    exit 2
}

set status 0
foreach path $argv {
    set name [file rootname [file tail $path]]
    if {[catch {
        set layout [read_gds $path]
        set units  [dict get $layout units]
        set flat   [flatten $layout [dict values $layer_numbers]]
    } message]} {
        puts "ERROR $name: $message"
        set status 2
        continue
    }

    set checks [list [list LU.b check_latchup $flat $units]]
    foreach rule $wide_rules {
        lassign $rule layer width run space
        lappend checks [list "wide.$layer.$space (wider than $width um, run above $run um)" \
            check_wide $flat [dict get $layer_numbers $layer] $width $run $space $units]
    }
    foreach check $checks {
        set title [lindex $check 0]
        if {[catch {{*}[lrange $check 1 end]} result]} {
            puts "ERROR $name $title: $result"
            set status 2
            continue
        }
        lassign $result verdict text
        puts "[string toupper $verdict] $name $title: $text"
        if {$verdict ne "pass"} {
            set status [expr {max($status, 1)}]
        }
    }
}
exit $status
