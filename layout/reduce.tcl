# ---------------------------------------------------------------------------
# reduce.tcl    Merged-finger netlist from a flat extraction
# ---------------------------------------------------------------------------

# tclsh layout/reduce.tcl FLAT SCHEMATIC OUT
#
# Fingers of one MOS with the same gate, bulk, drain and source nets, w and
# l become one device with w summed, ng the finger count, and junction areas
# and perimeters summed. Shorted dummies (all four terminals on one net) are
# dropped. Every capacitor and resistor is kept as extracted, so the netlist
# holds all of the extraction's capacitance, except that a bent resistor
# takes its generator's l, b and ps (see Bent resistors). Internal nets
# take the schematic's names where the MOS devices identify them, because
# the benches seed and probe internal nets by name.

set mos_models {sg13_hv_nmos sg13_hv_pmos}

# Kit defaults for a finger whose source area is zero
# The kit's subcircuit ignores every given junction value when as is zero
# and computes all four from w, so the per-finger netlist simulates those.
set z1   0.34e-6
set wmin 0.15e-6

proc fail {message} {
    puts stderr "reduce: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# SPICE value with an engineering suffix
proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?} $text -> number suffix]} {
        fail "no number in '$text'"
    }
    if {$suffix eq ""} {return [expr {double($number)}]}
    return [expr {$number * [dict get $scale $suffix]}]
}

# lines of a SPICE file with continuations joined and comments dropped
proc spice_lines {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path"}
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s*\$.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {fail "$path starts with a continuation"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# subcircuit of a file, or its first with no name given: ports, and its
# element lines
proc subcircuit {path name} {
    set ports {}
    set body {}
    set inside 0
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && ($name eq "" || [string equal -nocase [lindex $words 1] $name])} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            return [list $ports $body]
        } elseif {$inside && $first ne ".include"} {
            lappend body $words
        }
    }
    fail "no complete subcircuit $name in $path"
}

# parameters name=value of an element line
proc parameters {words} {
    set result {}
    foreach word $words {
        if {[regexp {^([A-Za-z_]+)=(.+)$} $word -> key text]} {
            dict set result [string tolower $key] $text
        }
    }
    return $result
}

# MOS element of a kit model: name, nets, model, parameters
proc mos {words} {
    global mos_models
    set model [string tolower [lindex $words 5]]
    if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {return ""}
    if {[lsearch -exact $mos_models $model] < 0} {return ""}
    return [dict create name [lindex $words 0] nets [lrange $words 1 4] \
        model $model params [parameters [lrange $words 6 end]]]
}

# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

# junction values that the kit simulates for one finger
proc junctions {params} {
    global z1 wmin
    foreach key {w l} {
        if {![dict exists $params $key]} {fail "a finger without $key"}
    }
    set w [expr {max([value [dict get $params w]], $wmin)}]
    set as 0.0
    if {[dict exists $params as]} {set as [value [dict get $params as]]}
    if {$as <= 1e-50} {
        set area [expr {$w * $z1}]
        set perimeter [expr {2 * ($w + $z1)}]
        return [list $area $area $perimeter $perimeter]
    }
    set result {}
    foreach key {ad as pd ps} {
        lappend result [expr {[dict exists $params $key] ? [value [dict get $params $key]] : 0.0}]
    }
    return $result
}

# fingers grouped by model, gate, bulk, w, l and the drain-source pair
proc merge {elements} {
    set groups {}
    set order {}
    set dropped 0
    foreach finger $elements {
        lassign [dict get $finger nets] drain gate source bulk
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        set params [dict get $finger params]
        set w [value [dict get $params w]]
        set l [value [dict get $params l]]
        set pair [lsort [list $drain $source]]
        set key [list [dict get $finger model] $gate $bulk $pair [format %.4g $w] [format %.4g $l]]
        lassign [junctions $params] ad as pd ps
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create drain $drain source $source gate $gate \
                bulk $bulk model [dict get $finger model] w 0.0 l $l count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        if {$drain ne [dict get $group drain]} {
            lassign [list $as $ad $ps $pd] ad as pd ps
        }
        dict set group w [expr {[dict get $group w] + $w}]
        dict incr group count
        foreach name {ad as pd ps} {
            dict set group $name [expr {[dict get $group $name] + [set $name]}]
        }
        dict set groups $key $group
    }
    set merged {}
    foreach key $order {lappend merged [dict get $groups $key]}
    return [list $merged $dropped]
}

# ---------------------------------------------------------------------------
# Net names from the schematic
# ---------------------------------------------------------------------------

# Parallel schematic devices with the same nets count as one, as in the
# layout. A schematic device and a merged group match when model, l and
# total w agree within 1 % and every net already named agrees, with drain
# and source in either order. A match that is the only candidate names the
# group's other nets; the passes repeat until nothing new is named.
proc schematic_devices {body} {
    set devices {}
    foreach words $body {
        set device [mos $words]
        if {$device eq ""} continue
        set params [dict get $device params]
        set ng 1
        if {[dict exists $params ng]} {set ng [dict get $params ng]}
        lassign [dict get $device nets] drain gate source bulk
        set key [list [dict get $device model] $gate $bulk [lsort [list $drain $source]] \
            [format %.4g [value [dict get $params l]]]]
        if {[dict exists $devices $key]} {
            dict set devices $key w [expr {[dict get $devices $key w] + [value [dict get $params w]]}]
        } else {
            dict set devices $key [dict create model [dict get $device model] \
                nets [list $drain $gate $source $bulk] w [value [dict get $params w]] \
                l [value [dict get $params l]]]
        }
    }
    return [dict values $devices]
}

proc name_nets {merged devices ports} {
    set names {}
    foreach port $ports {dict set names [string tolower $port] $port}
    set known_schematic {}
    foreach device $devices {
        foreach net [dict get $device nets] {dict set known_schematic [string tolower $net] $net}
    }
    set naming {}
    foreach group $merged {
        foreach net [list [dict get $group drain] [dict get $group gate] \
                         [dict get $group source] [dict get $group bulk]] {
            set lower [string tolower $net]
            if {[dict exists $names $lower]} {
                dict set naming $net [dict get $names $lower]
            } elseif {[dict exists $known_schematic $lower]} {
                dict set naming $net [dict get $known_schematic $lower]
            }
        }
    }

    set reverse {}
    dict for {layout schematic} $naming {dict set reverse [string tolower $schematic] $layout}

    set open_devices $devices
    set open_groups  $merged
    set progress 1
    while {$progress} {
        set progress 0
        set still {}
        foreach device $open_devices {
            # A group that fits in either order of drain and source names
            # nothing yet, so it counts as a second candidate.
            set candidates {}
            set fits 0
            foreach index [lsearch -all $open_groups *] {
                set orders [consistent $device [lindex $open_groups $index] $naming $reverse]
                incr fits [llength $orders]
                if {[llength $orders] == 1} {lappend candidates [list $index [lindex $orders 0]]}
            }
            if {$fits != 1} {
                lappend still $device
                continue
            }
            lassign [lindex $candidates 0] index layout_nets

            foreach layout $layout_nets schematic [dict get $device nets] {
                if {![dict exists $naming $layout]} {
                    dict set naming $layout $schematic
                    dict set reverse [string tolower $schematic] $layout
                }
            }
            set open_groups [lreplace $open_groups $index $index]
            set progress 1
        }
        set open_devices $still
    }
    return [list $naming [llength $open_devices]]
}

# layout nets of a group in the schematic device's order, for each order
# of drain and source that agrees with the names known so far
proc consistent {device group naming reverse} {
    if {[dict get $device model] ne [dict get $group model]} {return {}}
    foreach key {w l} {
        set a [dict get $device $key]
        set b [dict get $group $key]
        if {abs($a - $b) > 0.01 * max($a, $b)} {return {}}
    }
    set result {}
    set gate [dict get $group gate]
    set bulk [dict get $group bulk]
    foreach order [list [list [dict get $group drain] [dict get $group source]] \
                        [list [dict get $group source] [dict get $group drain]]] {
        lassign $order drain source
        set ok 1
        set seen {}
        set taken {}
        foreach layout [list $drain $gate $source $bulk] schematic [dict get $device nets] {
            set schematic [string tolower $schematic]
            if {[dict exists $naming $layout]} {
                if {![string equal -nocase [dict get $naming $layout] $schematic]} {set ok 0}
            } elseif {[dict exists $reverse $schematic]} {
                set ok 0
            }
            if {[dict exists $seen $layout] && [dict get $seen $layout] ne $schematic} {set ok 0}
            if {[dict exists $taken $schematic] && [dict get $taken $schematic] ne $layout} {set ok 0}
            dict set seen $layout $schematic
            dict set taken $schematic $layout
        }
        if {$ok} {lappend result [list $drain $gate $source $bulk]}
    }
    return $result
}

# ---------------------------------------------------------------------------
# Bent resistors
# ---------------------------------------------------------------------------

# Magic measures a bent rppd or rhigh along its centre line and writes one
# straight length, about 0.45 um a bend longer than the kit's model reads
# the same body. A bent resistor is therefore given the parameters that the
# layout script passed its generator, which are the schematic's: a kept
# resistor whose two nets name exactly one schematic resistor of the same
# model and width, with b bends, takes that l, b and ps when its straight
# length lies within 2 % of the generator's centre line.
proc schematic_resistors {body} {
    set resistors {}
    foreach words $body {
        set model [string tolower [lindex $words 4]]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
        if {$model ni {rppd rhigh}} continue
        set params [parameters [lrange $words 5 end]]
        if {![dict exists $params b] || [dict get $params b] == 0} continue
        lappend resistors [dict create model $model nets [lsort [string tolower [lrange $words 1 2]]] \
            params $params]
    }
    return $resistors
}

proc bent_resistor {words naming resistors} {
    set model [string tolower [lindex $words 4]]
    if {$model ni {rppd rhigh}} {return $words}
    set params [parameters [lrange $words 5 end]]
    if {[dict exists $params b] || ![dict exists $params l] || ![dict exists $params w]} {return $words}
    set nets [lsort [string tolower [list [net_name [lindex $words 1] $naming] [net_name [lindex $words 2] $naming]]]]
    set w [value [dict get $params w]]
    set found {}
    foreach resistor $resistors {
        set known [dict get $resistor params]
        if {[dict get $resistor model] ne $model || [dict get $resistor nets] ne $nets} continue
        if {abs([value [dict get $known w]] - $w) > 0.01 * $w} continue
        lappend found $known
    }
    if {[llength $found] != 1} {return $words}
    set known [lindex $found 0]
    set b [dict get $known b]
    set l [value [dict get $known l]]
    set ps [expr {[dict exists $known ps] ? [value [dict get $known ps]] : 0.18e-6}]
    set centre [expr {($b + 1) * $l + $b * (2 * $w + $ps)}]
    set straight [value [dict get $params l]]
    if {abs($straight - $centre) > 0.02 * $centre} {return $words}
    return [list {*}[lrange $words 0 4] [format "l=%.6gu" [expr {$l * 1e6}]] \
        [format "w=%.6gu" [expr {$w * 1e6}]] "b=$b" [format "ps=%.6gu" [expr {$ps * 1e6}]]]
}

# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

proc net_name {net naming} {
    if {[dict exists $naming $net]} {return [dict get $naming $net]}
    regsub -all {[^A-Za-z0-9_]} $net _ clean
    return "n_$clean"
}

lassign $argv flat schematic out
if {$out eq ""} {fail "usage: reduce.tcl FLAT SCHEMATIC OUT"}
set cell [file rootname [file tail $schematic]]

lassign [subcircuit $schematic $cell] schematic_ports schematic_body
lassign [subcircuit $flat ""] flat_ports flat_body
# Magic writes no ports where the GDS marks none, and the labels then
# only name the nets.
if {[llength $flat_ports] > 0 && [lsort -dictionary [string tolower $flat_ports]] ne [lsort -dictionary [string tolower $schematic_ports]]} {
    fail "ports differ: layout {$flat_ports}, schematic {$schematic_ports}"
}
if {[lsearch -exact -nocase $schematic_ports VSS] < 0} {fail "$cell has no port VSS"}

set fingers {}
set others {}
foreach words $flat_body {
    set device [mos $words]
    if {$device eq ""} {lappend others $words} else {lappend fingers $device}
}
if {[llength $fingers] == 0 && [llength [schematic_devices $schematic_body]] > 0} {
    fail "$flat holds no MOS finger of a kit model"
}

lassign [merge $fingers] merged dropped
lassign [name_nets $merged [schematic_devices $schematic_body] $schematic_ports] naming unnamed

foreach port $schematic_ports {
    if {![dict exists $naming $port]} {dict set naming $port $port}
}

set channel [open $out w]
puts $channel "* $cell, Magic's capacitance-only extraction with its fingers merged"
puts $channel "* written by layout/reduce.tcl from $flat"
puts $channel "* [llength $fingers] fingers into [llength $merged] devices, $dropped shorted dummies dropped"
puts $channel ".subckt $cell $schematic_ports"
set index 0
foreach group $merged {
    set nets {}
    foreach key {drain gate source bulk} {lappend nets [net_name [dict get $group $key] $naming]}
    puts $channel [format "XM%d %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=0" \
        $index [join $nets] [dict get $group model] \
        [expr {[dict get $group w] * 1e6}] [expr {[dict get $group l] * 1e6}] [dict get $group count] \
        [expr {[dict get $group ad] * 1e12}] [expr {[dict get $group as] * 1e12}] \
        [expr {[dict get $group pd] * 1e6}] [expr {[dict get $group ps] * 1e6}]]
    incr index
}
# nets of a kept element: a subcircuit call up to its model, or the two
# ends of a capacitor or resistor
proc element_nets {words} {
    set kind [string toupper [string index [lindex $words 0] 0]]
    if {$kind eq "C" || $kind eq "R"} {return [list 1 2]}
    if {$kind ne "X"} {fail "no rule for the element [lindex $words 0]"}
    set model [llength $words]
    while {$model > 1 && [string match *=* [lindex $words $model-1]]} {incr model -1}
    incr model -1
    if {$model < 2} {fail "no nets in [lindex $words 0]"}
    set indices {}
    for {set i 1} {$i < $model} {incr i} {lappend indices $i}
    return $indices
}

# Nets that only capacitors reach float at DC and leave the matrix singular,
# so each gets 1e15 ohm to VSS.
set device_nets {}
foreach group $merged {
    foreach key {drain gate source bulk} {dict set device_nets [net_name [dict get $group $key] $naming] 1}
}
set capacitor_nets {}
set resistors [schematic_resistors $schematic_body]
set bent 0
foreach words $others {
    set fixed [bent_resistor $words $naming $resistors]
    if {$fixed ne $words} {incr bent}
    set words $fixed
    set line [lindex $words 0]
    set kind [string toupper [string index $line 0]]
    set indices [element_nets $words]
    for {set i 1} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$i in $indices} {
            set word [net_name $word $naming]
            if {$kind eq "C"} {
                dict set capacitor_nets $word 1
            } else {
                dict set device_nets $word 1
            }
        }
        lappend line $word
    }
    puts $channel [join $line]
}
foreach port $schematic_ports {
    if {![dict exists $device_nets $port] && ![dict exists $capacitor_nets $port]} {
        fail "the port $port reaches no element"
    }
    dict set device_nets $port 1
}
set floating 0
foreach net [dict keys $capacitor_nets] {
    if {[dict exists $device_nets $net]} continue
    puts $channel "RFLOAT$floating $net [lindex $schematic_ports [lsearch -exact -nocase $schematic_ports VSS]] 1e15"
    incr floating
}
puts $channel ".ends $cell"
close $channel

puts "reduce: $cell, [llength $fingers] fingers into [llength $merged] devices, $dropped dummies dropped, [dict size $naming] nets named, $unnamed schematic devices unmatched, $bent bent resistors"
