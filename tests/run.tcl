#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    Runs every test case deck and checks its figures
# ---------------------------------------------------------------------------
#
# Usage: tclsh tests/run.tcl ?-keep? ?pattern ...?
#
# A case is tests/cases/NAME.sp with one or more header lines:
#   * expect: FIGURE VALUE TOLERANCE   every "FIGURE = number" printed must lie
#                                      within the absolute tolerance
#   * expect: fail FIGURE ...          no value may be printed for FIGURE
#   * expect: fail                     the run must stop with an error, or
#                                      print no figure at all
# or tests/cases/NAME.tcl, a Magic script that draws a layout for the rule
# script (see run_layout_case), or tests/cases/NAME.fit, a Tcl script of the
# model fits with "# expect:" lines of the same form (see run_fit_case).
# A case named in tests/known_misses.txt, with its reason, may fail without
# failing the run. Once it passes it must leave the list.

package require Tcl 8.6
package require fileutil

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set root        [file dirname [file dirname [file normalize [info script]]]]
set case_dir    [file join $root tests cases]
set misses_file [file join $root tests known_misses.txt]

# Watchdog only. Every case is bounded by its own analyses, and this lies far
# above any of them.
set time_limit  1800

if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set osdi_dir [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]

set spiceinit [join [list \
    "set num_threads=1" \
    "set ng_nomodcheck" \
    "osdi '[file join $osdi_dir psp103.osdi]'" \
    "osdi '[file join $osdi_dir psp103_nqs.osdi]'" \
    "osdi '[file join $osdi_dir r3_cmc.osdi]'"] "\n"]

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# ---------------------------------------------------------------------------
# Deck preparation
# ---------------------------------------------------------------------------

# Inline every .include of a $ROOT file and put the project root in place of
# $ROOT, as signoff does, so a case reads the same files as the benches.
# $PDK_ROOT becomes the kit's root, for cases that load the kit's models.
proc expand_deck {path depth} {
    global root
    if {$depth > 20} {
        error "includes nested too deep at $path"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set lines {}
    foreach line [split [fileutil::cat $path] "\n"] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(["']?)(\S*\$ROOT\S*?)\1\s*$} \
                $line -> quote target]} {
            set target [string map [list {$ROOT} $root] $target]
            lappend lines "* inlined from $target"
            lappend lines {*}[expand_deck $target [expr {$depth + 1}]]
            continue
        }
        lappend lines [string map [list {$ROOT} $root {$PDK_ROOT} $::pdk_root] $line]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Expectations
# ---------------------------------------------------------------------------

# Returns a list of {value NAME VALUE TOLERANCE}, {fail NAME} and {fail}.
proc read_expectations {path} {
    global number_pattern
    set expectations {}
    foreach line [split [fileutil::cat $path] "\n"] {
        if {![regexp -nocase {^\s*[*#]\s*expect\s*:(.*)$} $line -> body]} {
            continue
        }
        set words [regexp -all -inline {\S+} $body]
        if {[string tolower [lindex $words 0]] eq "fail"} {
            if {[llength $words] == 1} {
                lappend expectations [list fail]
            }
            foreach name [lrange $words 1 end] {
                lappend expectations [list fail $name]
            }
            continue
        }
        lassign $words name value tolerance
        if {[llength $words] != 3
                || ![regexp $number_pattern $value]
                || ![regexp $number_pattern $tolerance]
                || $tolerance <= 0} {
            error "unparsed expect line: [string trim $line]"
        }
        lappend expectations [list value $name $value $tolerance]
    }
    if {[llength $expectations] == 0} {
        error "no expect line"
    }
    return $expectations
}

# ---------------------------------------------------------------------------
# Known misses
# ---------------------------------------------------------------------------

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    foreach line [split [fileutil::cat $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses [file rootname $name] $reason
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Judging a run
# ---------------------------------------------------------------------------

# Returns {} for a pass, or a list of reasons for a failure. command is the
# command that ran, so that a watchdog stop and the program can be named.
proc judge {expectations output status command} {
    global number_pattern time_limit

    # figures printed
    set reasons {}
    set figures [dict create]
    set errors 0
    foreach line $output {
        if {[regexp -nocase {^\s*error\M} $line]} {
            incr errors
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        # Text that is no number is no value, which a fail line accepts.
        if {![regexp $number_pattern $value]} {
            foreach expectation $expectations {
                if {[lindex $expectation 0] eq "value" && [lindex $expectation 1] eq $name} {
                    lappend reasons "unparsed line: [string trim $line]"
                    break
                }
            }
            continue
        }
        dict lappend figures $name $value
    }

    # expectations
    set needs_run 0
    foreach expectation $expectations {
        lassign $expectation kind name expected tolerance
        if {$kind eq "value"} {
            set needs_run 1
            if {![dict exists $figures $name]} {
                lappend reasons "$name: no value"
                continue
            }
            foreach value [dict get $figures $name] {
                if {abs($value - $expected) > $tolerance} {
                    lappend reasons "$name = $value, expected $expected +- $tolerance"
                }
            }
        } elseif {$name ne ""} {
            if {[dict exists $figures $name]} {
                lappend reasons "$name = [join [dict get $figures $name] {, }], expected no value"
            }
        } elseif {$status == 0 && $errors == 0 && [dict size $figures] > 0} {
            lappend reasons "ran without an error and printed [join [dict keys $figures] {, }]"
        }
    }
    set watched [expr {[lindex $command 0] eq "timeout"}]
    set program [lindex $command [expr {$watched ? 2 : 0}]]
    if {$needs_run && $status == 124 && $watched} {
        lappend reasons "$program stopped by the $time_limit s watchdog"
    } elseif {$needs_run && $status != 0} {
        lappend reasons "$program exited with status $status"
    }
    return $reasons
}

# ---------------------------------------------------------------------------
# One case
# ---------------------------------------------------------------------------

# Returns {} for a pass, or a list of reasons for a failure.
proc run_case {path work} {
    global spiceinit time_limit number_pattern

    if {[catch {read_expectations $path} expectations]} {
        return [list $expectations]
    }
    if {[catch {expand_deck $path 0} lines]} {
        return [list $lines]
    }

    # own folder, deck and start-up file
    file mkdir $work
    set deck [file join $work [file tail $path]]
    set log  [file join $work run.log]
    fileutil::writeFile $deck "[join $lines \n]\n"
    fileutil::writeFile [file join $work .spiceinit] "$spiceinit\n"

    # run
    set command [list ngspice -b $deck]
    if {[auto_execok timeout] ne ""} {
        set command [list timeout $time_limit {*}$command]
    }
    # HOME points at the case folder, so no user start-up file is read.
    set home [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) $work
    set here [pwd]
    cd $work
    set status 0
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            fileutil::appendToFile $log "\n$message\n"
        }
    }
    cd $here
    set ::env(HOME) $home
    if {![file exists $log]} {
        return [list "no log from ngspice"]
    }
    set output [split [fileutil::cat $log] "\n"]
    return [judge $expectations $output $status $command]
}

# ---------------------------------------------------------------------------
# One fit case
# ---------------------------------------------------------------------------

# A fit case is a Tcl script that runs the model fits on typed-in data and
# prints figures, with expect lines as in a deck. It gets the project root
# as its argument.
proc run_fit_case {path work} {
    global root time_limit

    if {[catch {read_expectations $path} expectations]} {
        return [list $expectations]
    }
    file mkdir $work
    set log [file join $work run.log]
    set command [list tclsh $path $root]
    if {[auto_execok timeout] ne ""} {
        set command [list timeout $time_limit {*}$command]
    }
    set here [pwd]
    cd $work
    set status 0
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    cd $here
    if {![file exists $log]} {
        return [list "no log from tclsh"]
    }
    set output [split [fileutil::cat $log] "\n"]
    return [judge $expectations $output $status $command]
}

# ---------------------------------------------------------------------------
# One layout case
# ---------------------------------------------------------------------------

# A layout case is a Magic script that draws case.gds in its own folder. Its
# lines "# expect: pass", "# expect: fail RULE ..." or "# expect: error" say
# what layout/rules.tcl must find: every rule met, exactly the rules named
# failing, or a file it cannot measure.
proc run_layout_case {path work} {
    global root pdk_root
    set expected {}
    foreach line [split [fileutil::cat $path] "\n"] {
        if {[regexp {^\s*#\s*expect\s*:\s*(\S+)(.*)$} $line -> kind rules]} {
            if {$kind ni {pass fail error} || ($kind eq "fail") != ([llength $rules] > 0)} {
                return [list "unparsed expect line: [string trim $line]"]
            }
            lappend expected $kind {*}$rules
        }
    }
    if {[llength $expected] == 0} {
        return [list "no expect line"]
    }
    set kind [lindex $expected 0]
    set rules [lrange $expected 1 end]

    # draw
    file mkdir $work
    set log [file join $work run.log]
    set rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $work
    set drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile $path < /dev/null >& magic.log}]
    cd $here
    set gds [file join $work case.gds]
    if {$drawn || ![file exists $gds]} {
        return [list "magic drew no case.gds (see [file join $work magic.log])"]
    }

    # measure
    set status 0
    if {[catch {exec tclsh [file join $root layout rules.tcl] $gds >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set verdicts [dict create]
    foreach line [split [fileutil::cat $log] "\n"] {
        if {[regexp {^(PASS|FAIL|ERROR) \S+ (\S+?):?(\s|$)} $line -> verdict rule]} {
            dict set verdicts $rule $verdict
        }
    }

    set reasons {}
    switch -- $kind {
        pass {
            if {$status != 0} { lappend reasons "exit status $status, expected 0" }
        }
        fail {
            if {$status != 1} { lappend reasons "exit status $status, expected 1" }
        }
        error {
            if {$status != 2} { lappend reasons "exit status $status, expected 2" }
            if {"ERROR" ni [dict values $verdicts]} { lappend reasons "no ERROR line" }
            return $reasons
        }
    }
    if {[dict size $verdicts] < 12} {
        lappend reasons "[dict size $verdicts] rules measured, expected 12"
    }
    dict for {rule verdict} $verdicts {
        set wanted [expr {$rule in $rules ? "FAIL" : "PASS"}]
        if {$verdict ne $wanted} {
            lappend reasons "$rule: $verdict, expected $wanted"
        }
    }
    foreach rule $rules {
        if {![dict exists $verdicts $rule]} {
            lappend reasons "$rule: not measured"
        }
    }
    return $reasons
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

set keep     0
set patterns {}
foreach argument $argv {
    if {$argument eq "-keep"} {
        set keep 1
    } else {
        lappend patterns $argument
    }
}
if {[llength $patterns] == 0} {
    set patterns {*}
}

set cases {}
foreach path [lsort [glob -nocomplain -directory $case_dir *.sp *.tcl *.fit]] {
    set name [file rootname [file tail $path]]
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            lappend cases $path
            break
        }
    }
}

set passed 0
set failed 0
set missed 0
set misses [read_misses $misses_file]
set work   [fileutil::maketempdir -prefix ramsense_tests_]

if {[auto_execok ngspice] eq "" || [auto_execok magic] eq ""} {
    puts "FAIL       ngspice or magic: not found"
    incr failed
} elseif {[llength $cases] == 0} {
    puts "FAIL       no case in $case_dir matches $patterns"
    incr failed
} else {
    foreach path $cases {
        set name    [file rootname [file tail $path]]
        if {[file extension $path] eq ".tcl"} {
            set reasons [run_layout_case $path [file join $work $name]]
        } elseif {[file extension $path] eq ".fit"} {
            set reasons [run_fit_case $path [file join $work $name]]
        } else {
            set reasons [run_case $path [file join $work $name]]
        }
        set listed  [dict exists $misses $name]
        if {$listed && [dict get $misses $name] eq ""} {
            puts "FAIL       $name: listed in known_misses.txt without a reason"
            incr failed
        } elseif {[llength $reasons] == 0 && $listed} {
            puts "FAIL       $name: passes, so it must leave known_misses.txt"
            incr failed
        } elseif {[llength $reasons] == 0} {
            puts "PASS       $name"
            incr passed
        } elseif {$listed} {
            puts "known miss $name: [dict get $misses $name]"
            foreach reason $reasons {
                puts "             $reason"
            }
            incr missed
        } else {
            puts "FAIL       $name"
            foreach reason $reasons {
                puts "             $reason"
            }
            set log [file join $work $name run.log]
            if {[file exists $log]} {
                puts "             log: $log"
                set keep 1
            }
            incr failed
        }
    }
}

# Entries for cases that no longer exist would hide nothing, but they are
# stale, so they count against the run.
if {$patterns eq {*}} {
    foreach name [dict keys $misses] {
        if {![file exists [file join $case_dir $name.sp]]
                && ![file exists [file join $case_dir $name.tcl]]} {
            puts "FAIL       $name: listed in known_misses.txt but no such case"
            incr failed
        }
    }
}

if {!$keep} {
    file delete -force $work
}
if {$missed > 0} {
    puts "known misses: $missed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
