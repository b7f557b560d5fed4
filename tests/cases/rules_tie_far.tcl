# ---------------------------------------------------------------------------
# rules_tie_far.tcl    N+ area 20.1 um from its substrate tie
# ---------------------------------------------------------------------------
# expect: fail LU.b

load case

box 0um 0um 2um 1um
paint ndiff
box 20.1um -1um 21.1um 2um
paint psubdiff

gds write case.gds
quit -noprompt
