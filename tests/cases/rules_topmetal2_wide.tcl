# ---------------------------------------------------------------------------
# rules_topmetal2_wide.tcl    4.9 um beside a 5.1 um TopMetal2 line
# ---------------------------------------------------------------------------
# expect: fail wide.TopMetal2.5

load case

box 0um 0um 5.1um 50.1um
paint metal7
box 10um 0um 15.1um 50.1um
paint metal7

gds write case.gds
quit -noprompt
