# ---------------------------------------------------------------------------
# ramsense_cmfb1.tcl    Layout of the stage-1 common-mode feedback
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

set top ramsense_cmfb1
load $top
snap internal
box 0 0 0 0

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# rlength extracts as the schematic's l=45.7u
set plan {
    ytail         -11.5
    ypair         0
    yload         10.5
    yres          39.9
    ycap          72.2
    xvss          -18.5
    xvdd          18.5
    xnb           -3.3
    xcmc          5
    pair          4.76
    load          3.18
    side_pair_x   {-8.62 8.62}
    ref_pair_x    {-3.86 3.86}
    tail_pair_x   {-7.24 7.24}
    vss_pair_x    13.38
    tail_row_x    {-5.7 2.48}
    cmc_row_x     {4.8 5.91}
    vss_row_x     8.29
    nb_bus        -3.6
    cmc_bus       4.7
    well_x        -13.5
    well_top      14.6
    vdd_load_x    -11.92
    side_load_x   {-8.74 7.56}
    ref_load_x    {-5.56 4.38}
    cmc_load_x    {-2.38 5.2}
    resistor      rhigh
    rlength       46.29
    rsense        15
    vss_tap_x     {13.5 10}
}
dict with plan {}

# ---------------------------------------------------------------------------
# Error pair, ABBA with dummies
# ---------------------------------------------------------------------------

mos DL  sg13_hv_nmos [expr {-2.5 * $pair}] $ypair 10 1 2 top
mos MS1 sg13_hv_nmos [expr {-1.5 * $pair}] $ypair 10 1 2 top
mos MR1 sg13_hv_nmos [expr {-0.5 * $pair}] $ypair 10 1 2 bottom
mos MR2 sg13_hv_nmos [expr { 0.5 * $pair}] $ypair 10 1 2 bottom
mos MS2 sg13_hv_nmos [expr { 1.5 * $pair}] $ypair 10 1 2 top
mos DR  sg13_hv_nmos [expr { 2.5 * $pair}] $ypair 10 1 2 top

set plan [pair_wiring $plan]

# ---------------------------------------------------------------------------
# Tail and control line
# ---------------------------------------------------------------------------

mos MT  sg13_hv_nmos 0 $ytail 5 2 2 bottom
mos NC  sg13_hv_nmos 7 $ytail 5 2 1 top

set plan [tail_wiring $plan]

# ---------------------------------------------------------------------------
# Pair loads, interdigitated in one VDD well
# ---------------------------------------------------------------------------

mos PL  sg13_hv_pmos [expr {-3.5 * $load}] $yload 2 0.8 1 top
mos PS1 sg13_hv_pmos [expr {-2.5 * $load}] $yload 2 0.8 1 top
mos PR1 sg13_hv_pmos [expr {-1.5 * $load}] $yload 2 0.8 1 bottom
mos PM1 sg13_hv_pmos [expr {-0.5 * $load}] $yload 2 0.8 1 top
mos PM2 sg13_hv_pmos [expr { 0.5 * $load}] $yload 2 0.8 1 top
mos PR2 sg13_hv_pmos [expr { 1.5 * $load}] $yload 2 0.8 1 bottom
mos PS2 sg13_hv_pmos [expr { 2.5 * $load}] $yload 2 0.8 1 top
mos PH  sg13_hv_pmos [expr { 3.5 * $load}] $yload 2 0.8 1 top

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

pin VDD  metal4 $xvdd 12.3 power
pin VSS  metal4 $xvss 0 ground
pin OUTP metal4 -16.5 40
pin OUTN metal4 16.5 40
pin VCM1 metal4 0 -15
pin NB   metal4 $xnb -15.5
pin CMC  metal4 $xcmc -5

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds $top -markers
quit -noprompt
