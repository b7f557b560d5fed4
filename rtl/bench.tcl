#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bench.tcl    Icarus run of one chopper logic testbench
# ---------------------------------------------------------------------------

package require Tcl 8.6

# bench name, top module and the figure that it prints
set benches {
    logic {ramsense_chopper_tb       failures}
    reset {ramsense_chopper_reset_tb unknowns}
}

proc fail {message} {
    puts stderr "bench.tcl: $message"
    exit 1
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    fail "usage: tclsh rtl/bench.tcl [join [dict keys $benches] |]"
}
lassign [dict get $benches [lindex $argv 0]] top figure

set rtl [file dirname [file normalize [info script]]]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
cd $dir

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

set sources [list [file join $rtl ramsense_chopper.sv] [file join $rtl $top.sv]]
if {[catch {exec iverilog -g2012 -s $top -o $top.vvp {*}$sources >& compile.log}]
        || ![file exists $top.vvp]} {
    fail "iverilog could not compile $top (see $dir/compile.log)"
}

set status [catch {exec vvp -n $top.vvp > $top.log 2>@1}]
set handle [open $top.log]
set log [read $handle]
close $handle
puts -nonewline $log
if {$status} {
    fail "vvp stopped with an error (see $dir/$top.log)"
}

# exactly one figure line, or the run counts as failed
set found [regexp -all -line -inline "^$figure = (\\d+)\$" $log]
if {[llength $found] != 2} {
    fail "$top printed no single '$figure = N' line (see $dir/$top.log)"
}
