# ---------------------------------------------------------------------------
# fit.tcl    Model parameters from transistor runs
# ---------------------------------------------------------------------------

namespace eval fit {
    variable pi [expr {acos(-1)}]
}

# ---------------------------------------------------------------------------
# Tables and helpers
# ---------------------------------------------------------------------------

# Rows of a wrdata file, each with exactly the given number of numbers.
proc fit::read_table {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $columns} {
            error "$path: [llength $words] columns in place of $columns: [string trim $line]"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "$path: not a number: $word"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# Value of column at frequency f, linear between the rows around it.
proc fit::at {rows column f} {
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        if {$x >= $f} {
            if {$previous eq {}} {
                if {$x == $f} {
                    return [lindex $row $column]
                }
                break
            }
            set x0 [lindex $previous 0]
            set y0 [lindex $previous $column]
            set y1 [lindex $row $column]
            return [expr {$y0 + ($y1 - $y0) * ($f - $x0) / ($x - $x0)}]
        }
        set previous $row
    }
    error "frequency $f lies outside the table"
}

# First frequency where a falling magnitude crosses level, log-interpolated.
proc fit::crossing {frequencies magnitudes level} {
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 >= $level && $m1 < $level} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set share [expr {log($m0 / $level) / log($m0 / $m1)}]
            return [list [expr {$f0 * pow($f1 / $f0, $share)}] [expr {$i - 1}] $share]
        }
    }
    error "magnitude never falls through $level"
}

# ---------------------------------------------------------------------------
# Open-loop gain
# ---------------------------------------------------------------------------

# Rows are {f re im} of Vod / Vid. beta is the feedback factor above the
# feedback zero, which sets where the second pole is read. Returns a dict
# of a0, fp1 and fp2 with the crossover fc and its phase.
proc fit::open_loop {rows beta} {
    variable pi
    set frequencies {}
    set magnitudes {}
    set phases {}
    set turn 0.0
    set last 0.0
    foreach row $rows {
        lassign $row f re im
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        # unwrap
        if {$phase - $last > 180} {
            set turn [expr {$turn - 360}]
        } elseif {$phase - $last < -180} {
            set turn [expr {$turn + 360}]
        }
        set last $phase
        lappend frequencies $f
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases [expr {$phase + $turn}]
    }

    # flat band and dominant pole
    set a0 [lindex $magnitudes 0]
    if {abs([lindex $magnitudes 1] / $a0 - 1) > 1e-3} {
        error "open-loop gain is not flat at the first frequency"
    }
    if {abs([lindex $phases 0]) > 5} {
        error "open-loop gain is not in phase at the first frequency"
    }
    set fp1 [lindex [fit::crossing $frequencies $magnitudes [expr {$a0 / sqrt(2)}]] 0]

    # second pole from the excess phase at the loop crossover
    lassign [fit::crossing $frequencies $magnitudes [expr {1.0 / $beta}]] fc i share
    set p0 [lindex $phases $i]
    set p1 [lindex $phases [expr {$i + 1}]]
    set phase_fc [expr {$p0 + ($p1 - $p0) * $share}]
    set excess [expr {-$phase_fc - atan($fc / $fp1) * 180 / $pi}]
    if {$excess >= 89} {
        error "excess phase of $excess deg at the crossover"
    }
    if {$excess <= 0.01} {
        set fp2 1e12
    } else {
        set fp2 [expr {$fc / tan($excess * $pi / 180)}]
    }
    return [dict create a0 $a0 fp1 $fp1 fp2 $fp2 fc $fc phase_fc $phase_fc]
}

# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

# Rows are {idiff vod vid} of a closed-loop DC sweep. The static gain of the
# model is vod = vsat * tanh(a0 * vid / vsat), so vsat follows from the
# mean swing of both ends against zero input. Returns 1e3 V, the bound, when
# the sweep shows no compression.
proc fit::compression {rows a0 full_scale} {
    set found [dict create]
    foreach row $rows {
        lassign $row current vod vid
        foreach {key target} [list low [expr {-$full_scale}] zero 0.0 high $full_scale] {
            if {abs($current - $target) < 1e-6 * $full_scale} {
                dict set found $key [list $vod $vid]
            }
        }
    }
    foreach key {low zero high} {
        if {![dict exists $found $key]} {
            error "DC sweep has no point at the $key end"
        }
    }
    lassign [dict get $found zero] vod0 vid0
    lassign [dict get $found low]  vod_low vid_low
    lassign [dict get $found high] vod_high vid_high
    if {($vod_high - $vod0) <= 0 || ($vod_low - $vod0) >= 0} {
        error "DC sweep output does not follow the input"
    }
    set swing [expr {(($vod_high - $vod0) - ($vod_low - $vod0)) / 2}]
    set drive [expr {$a0 * (($vid_high - $vid0) - ($vid_low - $vid0)) / 2}]
    if {$drive <= 0} {
        error "DC sweep input moves against the output"
    }
    set bound 1e3
    if {$drive <= $swing || $bound * tanh($drive / $bound) <= $swing} {
        return $bound
    }
    set low $swing
    set high $bound
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {$middle * tanh($drive / $middle) < $swing} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# ---------------------------------------------------------------------------
# Offset and rectification
# ---------------------------------------------------------------------------

# An input-referred shift vid leaves vod = vid / factor at the output of the
# closed loop, with rin the mirror model on each input.
proc fit::output_factor {a0 rf rin} {
    return [expr {1.0 / $a0 + $rin / ($rin + $rf)}]
}

proc fit::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation of the offsets, with the sign of their mean.
proc fit::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count offset samples, at least two needed"
    }
    set mean [fit::mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [expr {$mean < 0 ? -$sigma : $sigma}]
}

# Squared magnitude of a unity-peak band-pass at f.
proc fit::band_gain {f centre q} {
    set x [expr {double($f) / $centre}]
    set damping [expr {$x / $q}]
    return [expr {$damping * $damping / ((1 - $x * $x) ** 2 + $damping * $damping)}]
}

# Points are {f amplitude shift}: output shift for a supply tone of that
# peak amplitude. Solves for the band weights of the model, one band for
# each point, so that the model meets every point.
proc fit::rectification {points centres q factor} {
    if {[llength $points] != [llength $centres]} {
        error "[llength $points] tone points for [llength $centres] bands"
    }
    set matrix {}
    set vector {}
    foreach point $points {
        lassign $point f amplitude shift
        if {$amplitude <= 0} {
            error "tone amplitude $amplitude at $f Hz"
        }
        set row {}
        foreach centre $centres {
            lappend row [expr {[fit::band_gain $f $centre $q] * $amplitude * $amplitude / 2}]
        }
        lappend matrix $row
        lappend vector [expr {$shift * $factor}]
    }
    return [fit::solve $matrix $vector]
}

# Gaussian elimination with partial pivoting (tcllib's solveGauss does not
# pivot, and stops on a zero leading entry of a matrix that is not singular).
proc fit::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "singular band matrix"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set scale [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $scale * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}
