#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# characteristics.tcl    Datasheet tables from a sign-off run
# ---------------------------------------------------------------------------
#
# Usage: tclsh doc/characteristics.tcl VALUES_CSV RUN
#   VALUES_CSV is spec/values.csv of a whole `signoff run` of
#   signoff/ramsense.toml, and RUN names that run in the tables.

package require Tcl 8.6

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/characteristics.tcl VALUES_CSV RUN"
    exit 2
}
lassign $argv values_path run
set root [file dirname [file dirname [file normalize [info script]]]]
set limits_path [file join $root signoff ramsense.limits.toml]
set out_dir     [file join $root doc records]
set corners     {tt ss_hot ss_cold ff_cold}

proc fail {message} {
    puts stderr "characteristics: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

# Rows of the locked limits, in their order, each a dict of name, figure,
# min, max, unit and stretch.
proc read_limits {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set rows {}
    set row {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*\[\[spec\]\]} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [dict create stretch false]
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            continue
        }
        if {[dict size $row] && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    close $channel
    if {[llength $rows] == 0} {
        fail "no [[spec]] rows in $path"
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

# Dict from row name to a list of {where value}.
proc read_values {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header [lindex $lines 0]"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path: unparsed line: $line"
        }
        dict lappend values [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    return $values
}

# A count such as the logic's failures has no unit.
proc limit_text {row} {
    set unit ""
    if {[dict exists $row unit]} {
        set unit " [dict get $row unit]"
    }
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "≥ [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        lappend parts "≤ [dict get $row max]$unit"
    }
    return [join $parts ", "]
}

# The worst value against the row's limit: the highest under a max, the
# lowest under a min.
proc worst {row entries} {
    set best {}
    foreach entry $entries {
        lassign $entry where value
        if {$best eq {}} {
            set best $entry
            continue
        }
        set current [lindex $best 1]
        if {([dict exists $row max] && $value > $current)
                || (![dict exists $row max] && $value < $current)} {
            set best $entry
        }
    }
    return $best
}

proc place {where} {
    if {[regexp {^(.*)ftone=([0-9.e+]+)(.*)$} $where -> before ftone after]} {
        set where [format "%s%g MHz%s" $before [expr {$ftone / 1e6}] $after]
    }
    return $where
}

proc number {value} {
    return [format %.4g $value]
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# rows listed as ramsense:spec:ROW on the pending list
proc read_pending {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^ramsense:spec:(\S+)} $line -> row]} {
            lappend rows $row
        }
    }
    close $channel
    return $rows
}

proc pending {name} {
    return [expr {$name in $::pending_rows}]
}

set limits [read_limits $limits_path]
set values [read_values $values_path]
set pending_rows [read_pending [file join $root signoff pending]]

set lines [list ".. Generated by doc/characteristics.tcl from $run. Do not edit." ""]

# summary
lappend lines ".. list-table:: Characteristics over the corners ($run)" \
    "   :header-rows: 1" "" \
    "   * - Row" "     - Limit" "     - Typical" "     - Worst" "     - Where" "     - View" "     - Bench"
foreach row $limits {
    set name [dict get $row name]
    set bench [lindex [split [dict get $row figure] .] 0]
    # A row of the chopper-stabilised mode or its logic has no figure until
    # the mode is built, and stands on the pending list.
    if {![dict exists $values $name]} {
        if {![pending $name]} {
            fail "no value for row $name in $values_path, and it is not pending"
        }
        lappend lines "   * - $name" "     - [limit_text $row]" "     - —" \
            "     - pending, not built" "     - —" "     - —" "     - $bench"
        continue
    }
    set entries [dict get $values $name]
    # typical: the mean of the samples at tt, else the worst tt entry
    set typical_entries {}
    set samples {}
    foreach entry $entries {
        lassign $entry where value
        if {[regexp {^tt( |$)} $where]} {
            lappend typical_entries $entry
            if {[string match "*sample*" $where]} {
                lappend samples $value
            }
        }
    }
    if {[llength $samples]} {
        set typical [number [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]]
    } elseif {[llength $typical_entries]} {
        set typical [number [lindex [worst $row $typical_entries] 1]]
    } else {
        set typical "—"
    }
    lassign [worst $row $entries] where value
    set view [expr {$bench eq "model" ? "model against extracted" : "extracted"}]
    set label $name
    if {[dict get $row stretch] eq "true"} {
        append label " (stretch)"
    }
    lappend lines "   * - $label" "     - [limit_text $row]" "     - $typical" \
        "     - [number $value]" "     - [place $where]" "     - $view" "     - $bench"
}
lappend lines ""

# corner rows, one column a corner
lappend lines ".. list-table:: Rows at each corner ($run)" \
    "   :header-rows: 1" "" "   * - Row"
foreach corner $corners {
    lappend lines "     - $corner"
}
foreach row $limits {
    set name [dict get $row name]
    if {![dict exists $values $name]} {
        continue
    }
    set by_corner [dict create]
    foreach entry [dict get $values $name] {
        lassign $entry where value
        if {[string match "*sample*" $where]} {
            continue
        }
        set corner [lindex $where 0]
        set label $name
        if {[regexp {ftone=([0-9.e+]+)} $where -> ftone]} {
            set label [format "%s, %g MHz" $name [expr {$ftone / 1e6}]]
        }
        dict set by_corner $label $corner $value
    }
    dict for {label cells} $by_corner {
        if {[dict size $cells] < 2} {
            continue
        }
        lappend lines "   * - $label ([dict get $row unit])"
        foreach corner $corners {
            lappend lines "     - [expr {[dict exists $cells $corner] ? [number [dict get $cells $corner]] : {—}}]"
        }
    }
}
lappend lines ""

set channel [open [file join $out_dir characteristics.rst] w]
puts $channel [join $lines "\n"]
close $channel

# offset samples for the plot
set channel [open [file join $out_dir offset_samples.csv] w]
puts $channel "# Generated by doc/characteristics.tcl (make characteristics): $run."
puts $channel "sample,vos_mv,rf_term_mv"
foreach entry [dict get $values offset] {
    lassign $entry where value
    if {![regexp {sample (\d+)} $where -> sample]} {
        fail "offset value without a sample: $where"
    }
    # The Rf term is no row, so it is read from the sample's own log.
    set log [file join [file dirname $values_path] offset tt_sample_$sample run.log]
    if {[catch {open $log} channel_log]} {
        fail "cannot read $log"
    }
    set text [read $channel_log]
    close $channel_log
    if {![regexp -line {^rf_term_mv = (\S+)$} $text -> rf_term]} {
        fail "no rf_term_mv in $log"
    }
    puts $channel "$sample,$value,$rf_term"
}
close $channel
puts "characteristics: tables and offset samples written from $run"
