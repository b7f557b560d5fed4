#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# budget.tcl    Phase budget and headroom tables from the budget record
# ---------------------------------------------------------------------------
#
# Usage: tclsh crossings/budget.tcl RECORD.csv OUTPUT.rst
#
# Reads the figures of the budget and loops benches (make budgets) and
# writes two reStructuredText tables. Every pole and zero is a hand formula
# on the operating-point figures, written out in the term names below.

package require Tcl 8.6
package require csv

lassign $argv record output
if {$output eq ""} {
    puts stderr "usage: tclsh crossings/budget.tcl RECORD.csv OUTPUT.rst"
    exit 2
}

set corners {tt ss_cold ss_hot ff_cold}
set pi [expr {acos(-1)}]

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

set figures [dict create]
set channel [open $record]
foreach line [split [read $channel] "\n"] {
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign [csv::split $line] corner - - - - bench kind name value
    if {$kind eq "figure"} {
        dict set figures $corner $name $value
    }
}
close $channel

proc figure {corner name} {
    global figures record
    if {![dict exists $figures $corner $name]} {
        error "$record has no $name at $corner"
    }
    return [dict get $figures $corner $name]
}

# ---------------------------------------------------------------------------
# Phase budget
# ---------------------------------------------------------------------------

proc pole_phase {fc pole} {
    return [expr {-atan($fc / $pole) * 180 / acos(-1)}]
}

proc budget {corner} {
    global pi
    set fc [expr {[figure $corner fc_dm_mhz] * 1e6}]
    set rf [figure $corner res_rf]
    set rz [figure $corner res_rz]
    set cc [figure $corner cap_cc]
    set cf [figure $corner cap_cf]
    set cin [expr {2e-12 + [figure $corner cgg_xs1_xm1a] + [figure $corner cgg_xs1_xm2a]}]

    # feedback network, mirror model of 100 kohm and 2 pF on the input
    set rpar [expr {$rf * 100e3 / ($rf + 100e3)}]
    set feedback_pole [expr {1 / (2 * $pi * $rpar * ($cf + $cin))}]
    set feedback_zero [expr {1 / (2 * $pi * $rf * $cf)}]
    set terms [list integrator -90.0]
    lappend terms feedback [expr {[pole_phase $fc $feedback_pole] - [pole_phase $fc $feedback_zero]}]

    # mirrors and followers, the mean of the PMOS and NMOS paths of a stage
    foreach stage {xs1 xs2} {
        set pmos [expr {[figure $corner gm_${stage}_xm7a] / (2 * $pi * \
            ([figure $corner cgg_${stage}_xm7a] + [figure $corner cgg_${stage}_xm9a]))}]
        set nmos [expr {[figure $corner gm_${stage}_xm8a] / (2 * $pi * \
            ([figure $corner cgg_${stage}_xm8a] + [figure $corner cgg_${stage}_xm10a]))}]
        lappend terms "mirrors $stage" \
            [expr {([pole_phase $fc $pmos] + [pole_phase $fc $nmos]) / 2}]
        set shift_up [expr {[figure $corner gm_${stage}_xm1a] / (2 * $pi * [figure $corner cgg_${stage}_xm3a])}]
        set shift_down [expr {[figure $corner gm_${stage}_xm2a] / (2 * $pi * [figure $corner cgg_${stage}_xm4a])}]
        lappend terms "followers $stage" \
            [expr {([pole_phase $fc $shift_up] + [pole_phase $fc $shift_down]) / 2}]
        dict set poles $stage [list $pmos $nmos $shift_up $shift_down]
    }

    # stage-2 output pole and the Rz zero
    # Gm2 is the series core transconductance, copied three times onto each
    # output by both mirrors. The output carries 2 pF, the CMFB2 feed-forward
    # capacitor and Cf in series with the input node.
    set gm3 [figure $corner gm_xs2_xm3a]
    set gm4 [figure $corner gm_xs2_xm4a]
    set gm2 [expr {2 * 3 * $gm3 * $gm4 / ($gm3 + $gm4)}]
    set cout [expr {2e-12 + 0.2e-12 + $cf * $cin / ($cf + $cin)}]
    set output_pole [expr {$gm2 / (2 * $pi * $cout)}]
    lappend terms "output pole" [pole_phase $fc $output_pole]
    set zero [expr {1 / (2 * $pi * $cc * ($rz - 1 / $gm2))}]
    lappend terms "Rz zero" [expr {-[pole_phase $fc $zero]}]

    set sum 0
    foreach {name phase} $terms {
        set sum [expr {$sum + $phase}]
    }
    return [dict create fc $fc terms $terms margin [expr {180 + $sum}] \
        measured [figure $corner pm_dm_deg] feedback_pole $feedback_pole \
        feedback_zero $feedback_zero output_pole $output_pole zero $zero poles $poles]
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

proc table {header rows} {
    set widths {}
    foreach column [lindex [list $header {*}$rows] 0] {
        lappend widths 0
    }
    foreach row [list $header {*}$rows] {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

set budgets [dict create]
foreach corner $corners {
    dict set budgets $corner [budget $corner]
}

set rows [list [concat [list "crossover (MHz)"] [lmap corner $corners {
    format %.1f [expr {[dict get $budgets $corner fc] / 1e6}]}]]]
foreach {name -} [dict get $budgets tt terms] {
    set row [list $name]
    foreach corner $corners {
        lappend row [format %+.1f [dict get [dict get $budgets $corner terms] $name]]
    }
    lappend rows $row
}
lappend rows [concat [list "margin, budget"] [lmap corner $corners {
    format %.1f [dict get $budgets $corner margin]}]]
lappend rows [concat [list "margin, loops bench"] [lmap corner $corners {
    format %.1f [dict get $budgets $corner measured]}]]
set phase_table [table [concat [list "term (deg)"] $corners] $rows]

set rows {}
foreach {label key} {"feedback pole (MHz)" feedback_pole "feedback zero (MHz)" feedback_zero
                     "output pole (MHz)" output_pole "Rz zero (MHz)" zero} {
    lappend rows [concat [list $label] [lmap corner $corners {
        format %.0f [expr {[dict get $budgets $corner $key] / 1e6}]}]]
}
foreach stage {xs1 xs2} {
    foreach label {"PMOS mirror" "NMOS mirror" "PMOS follower" "NMOS follower"} index {0 1 2 3} {
        lappend rows [concat [list "$label $stage (MHz)"] [lmap corner $corners {
            format %.0f [expr {[lindex [dict get $budgets $corner poles $stage] $index] / 1e6}]}]]
    }
}
set pole_table [table [concat [list "pole or zero"] $corners] $rows]

# headroom: the lower of the two ends of full scale
set devices {}
dict for {name value} [dict get $figures tt] {
    if {[regexp {^hr_(x\w+?)_(x\w+)_pos$} $name -> block device]} {
        lappend devices "$block.$device"
    }
}
set rows {}
set headroom_corners {ss_cold ss_hot ff_cold}
set least [dict create]
foreach device $devices {
    lassign [split $device .] block name
    set row [list $device]
    foreach corner $headroom_corners {
        set value [expr {min([figure $corner hr_${block}_${name}_pos], [figure $corner hr_${block}_${name}_neg])}]
        lappend row [format %.2f $value]
        if {![dict exists $least $corner] || $value < [lindex [dict get $least $corner] 0]} {
            dict set least $corner [list $value $device]
        }
    }
    lappend rows $row
}
set headroom_table [table [concat [list "device"] $headroom_corners] $rows]

set channel [open $output w]
puts $channel ".. Generated by crossings/budget.tcl from $record (make budgets); do not edit."
puts $channel ""
puts $channel "The phase budget of the differential loop at its measured crossover is given below, term by term, at each locked corner."
puts $channel ""
puts $channel $phase_table
puts $channel ""
puts $channel "The poles and zeros behind those terms, from the operating-point figures of the same run, are listed below."
puts $channel ""
puts $channel $pole_table
puts $channel ""
puts $channel "Vds - Vdsat in volts of every current source and signal-path device, the lower of +100 uA and -100 uA, is given below."
puts $channel ""
puts $channel $headroom_table
close $channel

foreach corner $headroom_corners {
    lassign [dict get $least $corner] value device
    puts [format "least headroom at %-8s %.2f V (%s)" $corner $value $device]
}
foreach corner $corners {
    puts [format "margin at %-8s budget %.1f deg, loops bench %.1f deg" $corner \
        [dict get $budgets $corner margin] [dict get $budgets $corner measured]]
}
