#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bench.tcl    Model fit and closed-loop bandwidth against the transistors
# ---------------------------------------------------------------------------

package require Tcl 8.6

set root [pwd]
source [file join $root model fit.tcl]
source [file join $root model deck.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# rectification bands, one transistor tone run each
set band_centres {1e6 10e6 100e6 250e6 700e6 2.4e9}
set band_q       0.5

# full-scale differential input, the board's mirror model and bench current
set full_scale   100e-6
set mirror_r     100e3
set mirror_c     2e-12
set bias_current 10e-6

# fixed-seed mismatch samples of the offset
set offset_seeds {1 2 3 4 5 6 7 8 9 10}

# tone run whose model shift must come back within this share
set check_tone      100e6
set check_tolerance 0.1

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        deck::fail "$name is not set"
    }
}
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set env(ROOT) $root
cd $dir
deck::setup $root $header $netlist

# ---------------------------------------------------------------------------
# Model build
# ---------------------------------------------------------------------------

if {[catch {exec openvaf [file join $root model ramsense.va] -o ramsense.osdi >& openvaf.log}]
        || ![file exists ramsense.osdi]} {
    deck::fail "openvaf could not build the model (see openvaf.log)"
}

# ---------------------------------------------------------------------------
# Open-loop gain, input and feedback
# ---------------------------------------------------------------------------

deck::compose open_loop model/open_loop.sp
deck::simulate open_loop {open_loop_vod open_loop_vcm open_loop_idd open_loop_vbias open_loop_points}
if {[catch {fit::read_table open_loop.data 12} rows]} {
    deck::fail $rows
}
set gain {}
set input {}
set transfer {}
set feedback {}
foreach row $rows {
    lassign $row f gain_re gain_im - input_re input_im - y21_re y21_im - y11_re y11_im
    lappend gain     [list $f $gain_re $gain_im]
    lappend input    [list $f $input_re $input_im]
    lappend transfer [list $f $y21_re $y21_im]
    lappend feedback [list $f $y11_re $y11_im]
}

# Rf at 1 kHz, capacitances at 1 MHz, far from the chokes' corner
set omega [expr {2 * $fit::pi * 1e6}]
if {[catch {
    set rf     [expr {1.0 / [fit::at $transfer 1 1e3]}]
    set cf     [expr {[fit::at $transfer 2 1e6] / $omega}]
    set shunt  [expr {([fit::at $feedback 2 1e6] - [fit::at $transfer 2 1e6]) / $omega}]
    set cin    [expr {[fit::at $input 2 1e6] / $omega + $shunt}]
} message]} {
    deck::fail $message
}
if {$rf <= 0 || $cf <= 0 || $cin <= 0} {
    deck::fail "feedback or input admittance out of range: rf $rf, cf $cf, cin $cin"
}

# The second pole is read where the loop gain crosses unity, above the
# feedback zero, where the feedback factor is Cf over the total input
# capacitance.
set beta [expr {$cf / ($cf + $cin + $mirror_c)}]
if {[catch {fit::open_loop $gain $beta} open_loop]} {
    deck::fail $open_loop
}
dict with open_loop {}

# ---------------------------------------------------------------------------
# Compression, supply and bias current
# ---------------------------------------------------------------------------

# The solver tolerances are tightened, because the amplifier input moves
# by tens of microvolts over full scale. reltol stops at 1e-5 and abstol
# at its default of 1e-12, because with the off null loop attached the deck
# gave no operating point at ss_cold with 1e-7 (and at tt with abstol 1e-15).
# At ss_cold the sweep's error and the supply current read the same to six
# digits at 1e-4 and 1e-5. The supply and bias pin are read from the
# checked operating point at zero input, ahead of the sweep, and that
# operating point is written whole, to seed the offset samples.
deck::compose dc_transfer benches/dc.sp -head {
    ".options reltol=1e-5 vntol=1e-10 abstol=1e-12"
    ".save all i(vsup) v(ibias)"
} -tail {
    "wrdata dc_transfer.data v(outp) v(outn) v(iinp) v(iinn)"
    "setplot op1"
    "set filetype=ascii"
    "write nominal_op.raw"
    "let model_supply = i(vsup)"
    "let model_bias = v(ibias)"
    "echo \"model_supply = $&model_supply\""
    "echo \"model_bias = $&model_bias\""
}
set values [deck::simulate dc_transfer {zt_err_pct model_supply model_bias}]
set idd    [expr {-[dict get $values model_supply]}]
set rbias  [expr {[dict get $values model_bias] / $bias_current}]
if {$idd <= 0 || $rbias <= 0} {
    deck::fail "supply current $idd A or bias pin $rbias ohm out of range"
}
if {[catch {fit::read_table dc_transfer.data 8} rows]} {
    deck::fail $rows
}
set sweep {}
foreach row $rows {
    lassign $row current outp - outn - inp - inn
    # Idiff is twice the floating source
    lappend sweep [list [expr {2 * $current}] [expr {$outp - $outn}] [expr {$inp - $inn}]]
}
if {[catch {fit::compression $sweep $a0 $full_scale} vsat]} {
    deck::fail $vsat
}

# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------

# Each sample is the checked operating point of the dc deck at zero input,
# drawn with the kit's mismatch sections, and referred to the input through
# the closed loop. The bench's own guesses, scaled from tt, left samples 3,
# 9 and 10 at ss_cold with no operating point once the null loop was
# attached, so every sample starts from the nominal operating point of its
# corner. Samples 3 and 9 then read the Vod that they read with the null
# port taken out, within 0.1 uV.
deck::nodesets nominal_op.raw nominal_nodeset.sp
set factor [fit::output_factor $a0 $rf $mirror_r]
set operating_point [list {dc IMIR -50u 50u 5u} {} {.include $ROOT/benches/measure/zt.sp} {} \
    {.include $ROOT/benches/measure/nodeset.sp} ".include [file join [pwd] nominal_nodeset.sp]"]
set offsets {}
foreach seed $offset_seeds {
    set name offset_$seed
    deck::sample_header $seed $name.spice
    deck::compose $name benches/dc.sp -header [file join [pwd] $name.spice] \
        -map $operating_point -tail {
        "let model_vod = v(outp) - v(outn)"
        "echo \"model_vod = $&model_vod\""
    }
    set values [deck::simulate $name {model_vod}]
    lappend offsets [expr {[dict get $values model_vod] * $factor}]
}
if {[catch {fit::spread $offsets} vos]} {
    deck::fail $vos
}
set vos_mean [fit::mean $offsets]

# ---------------------------------------------------------------------------
# Rectification
# ---------------------------------------------------------------------------

set tail_shift {
    "let model_shift = on_mean - off_mean"
    "echo \"model_shift = $&model_shift\""
}
set points {}
set transistor_shift [dict create]
set transistor_amplitude [dict create]
foreach centre $band_centres {
    set name [format "tone_%.0f" $centre]
    deck::compose $name benches/supply_tone.sp -head [list ".param ftone = $centre"] -tail $tail_shift
    set values [deck::simulate $name {shift_mv tone_mvpp model_shift}]
    set amplitude [expr {[dict get $values tone_mvpp] / 2e3}]
    lappend points [list $centre $amplitude [dict get $values model_shift]]
    dict set transistor_shift $centre [dict get $values model_shift]
    dict set transistor_amplitude $centre $amplitude
}
if {[catch {fit::rectification $points $band_centres $band_q $factor} weights]} {
    deck::fail $weights
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

set parameters [list a0 $a0 fp1 $fp1 fp2 $fp2 vsat $vsat vos $vos \
    cin $cin rf $rf cf $cf idd $idd rbias $rbias qband $band_q]
set index 1
foreach centre $band_centres weight $weights {
    lappend parameters fr$index $centre kr$index $weight
    incr index
}
set line ".model ramsense_model ramsense_va"
foreach {key value} $parameters {
    append line [format "\n+ %-6s = %.8g" $key $value]
}
set channel [open params.spice w]
puts $channel "* model parameters fitted at corner $env(SIGNOFF_CORNER), generated by model/bench.tcl"
puts $channel $line
close $channel

# ---------------------------------------------------------------------------
# Closed-loop bandwidth, model against transistors
# ---------------------------------------------------------------------------

deck::compose ac_transistor benches/ac.sp -tail {"wrdata ac_transistor.data drop"}
set values [deck::simulate ac_transistor {bw_mhz}]
set bw_transistor [dict get $values bw_mhz]

deck::compose ac_model benches/ac.sp -model 1 -tail {"wrdata ac_model.data drop"}
set values [deck::simulate ac_model {bw_mhz}]
set bw_model [dict get $values bw_mhz]

# The fitted rectification must come back at one of its own tone points.
set name [format "tone_model_%.0f" $check_tone]
deck::compose $name benches/supply_tone.sp -model 1 -head [list ".param ftone = $check_tone"] -tail $tail_shift
set values [deck::simulate $name {shift_mv model_shift}]
set expected [dict get $transistor_shift $check_tone]
set check [expr {abs([dict get $values model_shift] / $expected - 1)}]
if {$check > $check_tolerance} {
    deck::fail [format "model tone shift at %g Hz is %.4g V against %.4g V" \
        $check_tone [dict get $values model_shift] $expected]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

deck::report a0_db        [expr {20 * log10($a0)}]
deck::report fp1_khz      [expr {$fp1 / 1e3}]
deck::report fp2_mhz      [expr {$fp2 / 1e6}]
deck::report gbw_mhz      [expr {$a0 * $fp1 / 1e6}]
deck::report fc_mhz       [expr {$fc / 1e6}]
deck::report vsat_v       $vsat
deck::report vos_mv       [expr {$vos * 1e3}]
deck::report vos_mean_mv  [expr {$vos_mean * 1e3}]
deck::report cin_ff       [expr {$cin * 1e15}]
deck::report rf_kohm      [expr {$rf / 1e3}]
deck::report cf_pf        [expr {$cf * 1e12}]
deck::report idd_ma       [expr {$idd * 1e3}]
deck::report rbias_kohm   [expr {$rbias / 1e3}]
foreach centre $band_centres {
    set amplitude [dict get $transistor_amplitude $centre]
    deck::report [format "krect_%gmhz_mv" [expr {$centre / 1e6}]] \
        [expr {1e3 * [dict get $transistor_shift $centre] / ($amplitude * $amplitude)}]
}
set index 1
foreach weight $weights {
    deck::report kr$index $weight
    incr index
}
deck::report rect_check_pct [expr {100 * $check}]
deck::report bw_transistor_mhz $bw_transistor
deck::report bw_model_mhz      $bw_model
deck::report bw_err_pct        [expr {100 * abs($bw_model / $bw_transistor - 1)}]
