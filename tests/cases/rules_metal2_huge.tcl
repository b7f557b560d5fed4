# ---------------------------------------------------------------------------
# rules_metal2_huge.tcl    0.59 um beside a 10.1 um Metal2 plate
# ---------------------------------------------------------------------------
# expect: fail wide.Metal2.0.6

load case

box 0um 0um 10.1um 10.1um
paint metal2
box 10.69um 0um 11um 10.1um
paint metal2

gds write case.gds
quit -noprompt
