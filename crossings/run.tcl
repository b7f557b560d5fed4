#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    Short benches at every crossing, into one record
# ---------------------------------------------------------------------------
#
# Usage: tclsh crossings/run.tcl RECORD ?-benches LIST? ?-corners LIST? ?-schematic?
#
# Each bench runs once at each corner through signoff sim: by default the
# short benches at every corner of the crossings configuration, or the
# benches and named corners given (the locked corners count too). One corner
# of a bench runs at a time, because signoff gives each bench one run
# folder, so at most one ngspice per bench is alive. Every figure that the
# run log holds and every row verdict goes into the record, failures too.
# The exit code is 0 only if every run printed its figures.

package require Tcl 8.6

set root    [file dirname [file dirname [file normalize [info script]]]]
set config  crossings/ramsense_crossings.toml
set locked  signoff/ramsense.limits.toml
set benches {dc ac idle loops offset startup}
set names   {}
set options {--samples 0}

if {$argc < 1} {
    puts stderr "usage: tclsh crossings/run.tcl RECORD ?-benches LIST? ?-corners LIST? ?-schematic?"
    exit 2
}
set record [lindex $argv 0]
set arguments [lrange $argv 1 end]
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -benches   { set arguments [lassign $arguments benches] }
        -corners   { set arguments [lassign $arguments names] }
        -schematic { lappend options --schematic }
        default    { puts stderr "unknown option $option"; exit 2 }
    }
}

cd $root

# ---------------------------------------------------------------------------
# Corners of the configuration
# ---------------------------------------------------------------------------

# Only [[corner]] tables of the crossings file itself, in their order.
proc read_corners {path} {
    set corners {}
    set current {}
    set channel [open $path]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $current]} { lappend corners $current }
            set current [dict create res typical cap typical]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            continue
        }
        if {[dict size $current]
                && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    close $channel
    if {[dict size $current]} { lappend corners $current }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner in $path has no $key"
            }
        }
    }
    return $corners
}

# ---------------------------------------------------------------------------
# Scheduler
# ---------------------------------------------------------------------------

set corners [read_corners $config]
if {[llength $names]} {
    set known [concat [read_corners $locked] $corners]
    set corners {}
    foreach name $names {
        set found ""
        foreach corner $known {
            if {[dict get $corner name] eq $name} {
                set found $corner
            }
        }
        if {$found eq ""} {
            error "no corner $name in $config or $locked"
        }
        lappend corners $found
    }
}
if {[llength $corners] == 0} {
    error "no corner in $config"
}
set lines   {}
set failed  0
set running 0

proc start_next {bench} {
    global queue config running options
    if {[llength $queue($bench)] == 0} {
        return
    }
    set corner [lindex $queue($bench) 0]
    set queue($bench) [lrange $queue($bench) 1 end]
    set name [dict get $corner name]
    set channel [open [list |signoff sim $config $bench --corner $name {*}$options 2>@1]]
    fconfigure $channel -blocking 0 -buffering line
    set ::output($channel) {}
    fileevent $channel readable [list collect $channel $bench $corner]
    incr running
}

proc collect {channel bench corner} {
    global running
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "exit: [string range [string map {\n " "} $message] 0 200]"
    }
    store $bench $corner $::output($channel) $status
    unset ::output($channel)
    incr running -1
    start_next $bench
    if {$running == 0} {
        set ::done 1
    }
}

# ---------------------------------------------------------------------------
# Record lines
# ---------------------------------------------------------------------------

proc csv_field {text} {
    if {[regexp {[",\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

proc add_line {corner bench kind name value note} {
    global lines
    set fields [list [dict get $corner name] [dict get $corner process] \
        [dict get $corner res] [dict get $corner vdd] [dict get $corner temp] \
        $bench $kind $name $value $note]
    lappend lines [join [lmap field $fields {csv_field $field}] ,]
}

# Figures come from the run's own log, which holds every "name = value"
# line; the summary that signoff prints shortens long lists.
proc store {bench corner output status} {
    global failed config
    set name [dict get $corner name]
    set figures 0
    set log [file join build signoff \
        "[file rootname [file tail $config]].sim.$bench" spec $bench $name run.log]
    if {[file exists $log]} {
        set channel [open $log]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> figure value]
                    && [string is double -strict $value]} {
                add_line $corner $bench figure $figure $value {}
                incr figures
            } elseif {[regexp {^Error} $line]} {
                add_line $corner $bench error {} {} [string trim $line]
            }
        }
        close $channel
    }
    foreach line [split $output "\n"] {
        if {[regexp {^row (\w+), (.*): (\S+) (\S+) \((.*)\) at } $line \
                -> row verdict value unit limit]} {
            add_line $corner $bench row $row $value "$verdict, $limit, $unit"
        } elseif {[regexp {^(Error|SIGNOFF ERROR|error:)} $line]} {
            add_line $corner $bench error {} {} [string trim $line]
        }
    }
    if {$figures == 0 || $status ne "ok"} {
        add_line $corner $bench error {} {} "no figure printed ($status)"
        incr failed
    }
    puts "[format %-8s $bench] [format %-16s $name] $figures figures, $status"
}

foreach bench $benches {
    set queue($bench) $corners
    start_next $bench
}
vwait done

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

file mkdir [file dirname $record]
set channel [open $record w]
puts $channel "# Generated by crossings/run.tcl (make crossings) from $config; do not edit."
puts $channel "corner,process,passives,vdd,temp,bench,kind,name,value,note"
puts $channel [join [lsort $lines] "\n"]
close $channel
puts "[llength $corners] corners, [llength $benches] benches, $failed runs without figures; record in $record"
exit [expr {$failed ? 1 : 0}]
