#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    Stock OpenROAD flow and per-corner timing of the logic
# ---------------------------------------------------------------------------

package require Tcl 8.6

set flow   [file dirname [file normalize [info script]]]
set design ramsense_chopper
set derate {early 0.95 late 1.05}
set stdcell_lib [file join ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path] || ![file isfile $path]} {
        fail "[file tail $path] is missing ($path)"
    }
    return $path
}

if {[llength $argv] != 1} {
    fail "usage: tclsh flow/run.tcl WORK_FOLDER"
}
set work [file normalize [lindex $argv 0]]
file mkdir $work

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

set log [file join $work flow.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flow config.mk] \
                WORK_HOME=$work NUM_CORES=2 >& $log}]} {
    fail "the flow stopped (see $log)"
}

set results [file join $work results ihp-sg13g2 $design base]
set reports [file join $work reports ihp-sg13g2 $design base]
set odb     [need [file join $results 6_final.odb]]
set spef    [need [file join $results 6_final.spef]]
set drc     [need [file join $reports 5_route_drc.rpt]]
set sdc     [need [file join $flow $design.sdc]]

# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------

# The detailed router leaves its report empty when the last iteration is
# clean, and writes one "violation type" entry per marker otherwise.
set handle [open $drc]
set text [read $handle]
close $handle
set violations [regexp -all -line {^\s*violation type:} $text]
if {$violations == 0 && [string trim $text] ne ""} {
    fail "[file tail $drc] holds text but no violation entry"
}

# ---------------------------------------------------------------------------
# Timing, one corner a session
# ---------------------------------------------------------------------------

set slacks {}
foreach {corner lib} $corners {
    set liberty [need [file join $env(PDK_ROOT) $stdcell_lib $lib]]
    set script  [file join $work sta_$corner.tcl]
    set report  [file join $work sta_$corner.rpt]
    set handle [open $script w]
    puts $handle [join [list \
        "read_db $odb" \
        "read_liberty $liberty" \
        "read_sdc $sdc" \
        "read_spef $spef" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early [dict get $derate early]" \
        "set_timing_derate -late [dict get $derate late]" \
        "report_checks -path_delay max -fields {slew cap} -digits 3 > $report" \
        "report_checks -path_delay min -fields {slew cap} -digits 3 >> $report" \
        "puts \"worst setup \[sta::worst_slack -max\] hold \[sta::worst_slack -min\]\""] "\n"]
    close $handle

    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -exit -no_init -no_splash $script >& $sta_log}]} {
        fail "OpenSTA stopped at the $corner corner (see $sta_log)"
    }
    set handle [open $sta_log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^worst setup (\S+) hold (\S+)$} $text -> setup hold]
            || ![string is double -strict $setup] || ![string is double -strict $hold]} {
        fail "no worst slack at the $corner corner (see $sta_log)"
    }

    # OpenSTA gives a huge slack where nothing is constrained
    if {abs($setup) > 1e3 || abs($hold) > 1e3} {
        fail "no constrained path at the $corner corner (see $sta_log)"
    }
    dict set slacks $corner [expr {min($setup, $hold)}]
}

puts "violations = $violations"
foreach corner [dict keys $slacks] {
    puts [format "slack_%s_ns = %.3f" $corner [dict get $slacks $corner]]
}
