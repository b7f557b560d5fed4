#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    Short benches at every crossing, into one record
# ---------------------------------------------------------------------------
#
# Usage: tclsh crossings/run.tcl ?RECORD?
#
# Every bench below runs once at every corner of the crossings configuration
# through signoff sim. One corner of a bench runs at a time, because signoff
# gives each bench one run folder, so at most one ngspice per bench is alive.
# Every figure the bench prints and every row verdict goes into the record,
# failures too. The exit code is 0 only if every run printed its figures.

package require Tcl 8.6

set root    [file dirname [file dirname [file normalize [info script]]]]
set config  crossings/ramsense_crossings.toml
set benches {dc ac idle loops offset startup}
set record  [expr {$argc > 0 ? [lindex $argv 0] : "doc/records/crossings.csv"}]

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
if {[llength $corners] == 0} {
    error "no corner in $config"
}
set lines   {}
set failed  0
set running 0

proc start_next {bench} {
    global queue config running
    if {[llength $queue($bench)] == 0} {
        return
    }
    set corner [lindex $queue($bench) 0]
    set queue($bench) [lrange $queue($bench) 1 end]
    set name [dict get $corner name]
    set channel [open [list |signoff sim $config $bench --corner $name --samples 0 2>@1]]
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

proc store {bench corner output status} {
    global failed
    set name [dict get $corner name]
    set figures 0
    foreach line [split $output "\n"] {
        if {[regexp "^$bench [string map {. \\.} $name]: (.*)\$" $line -> body]} {
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]} {
                    add_line $corner $bench figure $figure $value {}
                    incr figures
                }
            }
        } elseif {[regexp {^row (\w+), (.*): (\S+) (\S+) \((.*)\) at } $line \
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
