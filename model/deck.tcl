# ---------------------------------------------------------------------------
# deck.tcl    Bench decks for the model, composed and run
# ---------------------------------------------------------------------------

namespace eval deck {
    variable root    {}
    variable header  {}
    variable netlist {}
}

proc deck::setup {project corner_header cells} {
    variable root $project
    variable header $corner_header
    variable netlist $cells
}

# A failure ends the whole run with a non-zero exit.
proc deck::fail {message} {
    puts "model: $message"
    exit 1
}

# Writes NAME.sp from a bench deck. A model deck swaps the fixture for the
# model's, loads the model and reads the fitted parameters (by default both
# from the current folder). Lines in tail go in ahead of .endc, lines in
# head ahead of the deck's own, and -map is a string map on every line.
# -header names a model header in place of the corner's.
proc deck::compose {name source args} {
    variable root
    variable header
    variable netlist
    set options [dict merge [list -model 0 -head {} -tail {} -map {} -header $header \
        -params [file join [pwd] params.spice] -osdi [file join [pwd] ramsense.osdi]] $args]
    set channel [open [file join $root $source]]
    set lines [split [read $channel] "\n"]
    close $channel

    set out [list [lindex $lines 0] ".include [dict get $options -header]"]
    if {![dict get $options -model]} {
        lappend out ".include $netlist"
    }
    lappend out {*}[dict get $options -head]
    set swapped 0
    set ended 0
    set mapped 0
    foreach line [lrange $lines 1 end] {
        set before $line
        set line [string map [dict get $options -map] $line]
        if {$line ne $before} {
            incr mapped
        }
        # op_check.sp would quit on the model, which has no cores, and
        # nodeset.sp seeds nets that the model lacks
        if {[dict get $options -model]
                && [regexp {^\.include \$ROOT/benches/measure/(op_check|nodeset)\.sp\s*$} $line]} {
            continue
        }
        if {[dict get $options -model]
                && [regexp {^\.include \$ROOT/benches/fixture\.sp\s*$} $line]} {
            lappend out {.include $ROOT/model/fixture.sp} ".include [dict get $options -params]"
            set swapped 1
            continue
        }
        if {[regexp -nocase {^\.endc\s*$} $line]} {
            lappend out {*}[dict get $options -tail]
            set ended 1
        }
        lappend out $line
        if {[dict get $options -model] && [regexp -nocase {^\.control\s*$} $line]} {
            lappend out "pre_osdi [dict get $options -osdi]"
        }
    }
    if {!$ended} {
        deck::fail "$source has no .endc"
    }
    if {[llength [dict get $options -map]] > 0 && $mapped == 0} {
        deck::fail "$source has nothing that [dict get $options -map] changes"
    }
    if {[dict get $options -model] && !$swapped} {
        deck::fail "$source includes no fixture to swap"
    }
    set channel [open $name.sp w]
    puts $channel [join $out "\n"]
    close $channel
}

# Writes a copy of the corner's header that draws mismatch sample seed, with
# the kit's mismatch section in place of each corner section that has one.
proc deck::sample_header {seed path} {
    variable header
    set channel [open $header]
    set lines [split [read $channel] "\n"]
    close $channel
    set out {}
    set swapped 0
    set seeded 0
    foreach line $lines {
        set line [string trimright $line]
        if {[regexp {^\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\S+$} $line]} {
            append line _mismatch
            incr swapped
        }
        if {[regsub {^(\.option\s.*\mseed=)[0-9]+} $line "\\1$seed" line]} {
            incr seeded
        }
        lappend out $line
    }
    if {$swapped != 5 || $seeded != 1} {
        deck::fail "$header: no mismatch sample can be drawn from it"
    }
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

# Writes a .nodeset line for every node voltage of an operating point that
# ngspice wrote as an ASCII raw file. Device-internal nodes (with a #) are
# left out, because a later deck need not have them.
proc deck::nodesets {raw path} {
    if {[catch {open $raw} channel]} {
        deck::fail "$raw: $channel"
    }
    set lines [split [read $channel] "\n"]
    close $channel
    set count -1
    set names {}
    set values {}
    set section header
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*([0-9]+)} $line -> count]} {
            continue
        }
        if {$line eq "Variables:"} {
            set section names
            continue
        }
        if {$line eq "Values:"} {
            set section values
            continue
        }
        if {$section eq "names" && [regexp {^\s+[0-9]+\s+(\S+)\s+\S+} $line -> name]} {
            lappend names $name
        } elseif {$section eq "values" && [regexp {(\S+)\s*$} $line -> value]
                && [string is double -strict $value]} {
            lappend values $value
        }
    }
    if {$count < 1 || [llength $names] != $count || [llength $values] != $count} {
        deck::fail "$raw: not a one-point raw file with $count variables"
    }
    set out {}
    foreach name $names value $values {
        if {[regexp {^v\(([^#()]+)\)$} $name -> node]} {
            lappend out [format ".nodeset v(%s)=%.6g" $node $value]
        }
    }
    if {![llength $out]} {
        deck::fail "$raw: no node voltage"
    }
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

# Runs NAME.sp and returns the figures it printed. Any error line, a
# non-zero exit or a missing figure fails the bench.
proc deck::simulate {name figures} {
    if {[catch {exec ngspice -b $name.sp >& $name.log} message options]} {
        deck::fail "$name: ngspice stopped: [lindex [split $message \n] 0]"
    }
    set channel [open $name.log]
    set text [read $channel]
    close $channel
    set values [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            deck::fail "$name: $line"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [regexp $number $value]} {
            dict set values $key $value
        }
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            deck::fail "$name: no value for $figure"
        }
    }
    return $values
}

proc deck::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

