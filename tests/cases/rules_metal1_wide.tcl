# ---------------------------------------------------------------------------
# rules_metal1_wide.tcl    0.21 um beside a 0.31 um Metal1 line
# ---------------------------------------------------------------------------
# expect: fail wide.Metal1.0.22

load case

box 0um 0um 0.31um 1.1um
paint metal1
box 0.52um 0um 0.82um 1.1um
paint metal1

gds write case.gds
quit -noprompt
