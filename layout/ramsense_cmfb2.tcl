# ---------------------------------------------------------------------------
# ramsense_cmfb2.tcl    Layout of the stage-2 common-mode feedback
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set top ramsense_cmfb2
load $top
snap internal
box 0 0 0 0

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# rlength extracts as the schematic's l=19u
set plan {
    ytail         -11.5
    ypair         0
    yload         11.5
    yres          28.85
    ycap          48
    xvss          -54
    xvdd          54
    xnb           -46.5
    xcmc          1
    pair          24.08
    load          6.72
    side_pair_x   {-47.26 47.26}
    ref_pair_x    {-23.18 23.18}
    tail_pair_x   {-45.88 45.88}
    vss_pair_x    52.02
    tail_row_x    {-45.14 -5.3}
    cmc_row_x     {0.8 49.9}
    vss_row_x     49.9
    nb_bus        -46.7
    cmc_bus       0.8
    well_x        -23.5
    well_top      16.6
    vdd_load_x    -22.54
    side_load_x   {-19.36 19.36}
    ref_load_x    {-12.64 12.64}
    cmc_load_x    {-5.92 5.92}
    resistor      rppd
    rlength       19.59
    rsense        16.75
    vss_tap_x     {53 50}
}
dict with plan {}

# ---------------------------------------------------------------------------
# Error pair, ABBA with dummies
# ---------------------------------------------------------------------------

mos DL  sg13_hv_nmos -50.54                  $ypair 10 1 2  top
mos MS1 sg13_hv_nmos [expr {-1.5 * $pair}] $ypair 10 1 16 top
mos MR1 sg13_hv_nmos [expr {-0.5 * $pair}] $ypair 10 1 16 bottom
mos MR2 sg13_hv_nmos [expr { 0.5 * $pair}] $ypair 10 1 16 bottom
mos MS2 sg13_hv_nmos [expr { 1.5 * $pair}] $ypair 10 1 16 top
mos DR  sg13_hv_nmos 50.54                   $ypair 10 1 2  top

set plan [pair_wiring $plan]

# ---------------------------------------------------------------------------
# Tail and control line
# ---------------------------------------------------------------------------

mos MT  sg13_hv_nmos -26 $ytail 5 2 16 bottom
mos NC  sg13_hv_nmos  26 $ytail 5 2 20 top

set plan [tail_wiring $plan]

# ---------------------------------------------------------------------------
# Pair loads, interdigitated in one VDD well
# ---------------------------------------------------------------------------

mos PL  sg13_hv_pmos -21.75                  $yload 4 0.8 1 top
mos PS1 sg13_hv_pmos [expr {-2.5 * $load}] $yload 4 0.8 4 top
mos PR1 sg13_hv_pmos [expr {-1.5 * $load}] $yload 4 0.8 4 bottom
mos PM1 sg13_hv_pmos [expr {-0.5 * $load}] $yload 4 0.8 4 top
mos PM2 sg13_hv_pmos [expr { 0.5 * $load}] $yload 4 0.8 4 top
mos PR2 sg13_hv_pmos [expr { 1.5 * $load}] $yload 4 0.8 4 bottom
mos PS2 sg13_hv_pmos [expr { 2.5 * $load}] $yload 4 0.8 4 top
mos PH  sg13_hv_pmos 21.75                   $yload 4 0.8 1 top

set plan [load_wiring $plan]

# ---------------------------------------------------------------------------
# Divider, caps, risers and supplies
# ---------------------------------------------------------------------------

set plan [divider $plan]
risers $plan
supplies $plan

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin VDD  metal4 $xvdd 13.5 power
pin VSS  metal4 $xvss 0 ground
pin OUTP metal4 -16.5 30
pin OUTN metal4 16.5 30
pin VOCM metal4 0 -15
pin NB   metal4 $xnb -15.5
pin CMC  metal4 $xcmc -5

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds $top -markers
quit -noprompt
