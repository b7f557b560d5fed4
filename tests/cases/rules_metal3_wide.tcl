# ---------------------------------------------------------------------------
# rules_metal3_wide.tcl    0.23 um beside a 0.4 um Metal3 line
# ---------------------------------------------------------------------------
# expect: fail wide.Metal3.0.24

load case

box 0um 0um 1.1um 0.4um
paint metal3
box 0um 0.63um 1.1um 0.93um
paint metal3

gds write case.gds
quit -noprompt
