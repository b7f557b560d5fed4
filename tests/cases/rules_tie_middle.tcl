# ---------------------------------------------------------------------------
# rules_tie_middle.tcl    Middle of an N+ strip 20.1 um from both ties
# ---------------------------------------------------------------------------
# expect: fail LU.b

# Both ends of the strip touch a tie, so every corner is clean and only a
# measure of every part of the area finds the middle.
load case

box 0um 0um 40.2um 1um
paint ndiff
box -1um 0um 0um 1um
paint psubdiff
box 40.2um 0um 41.2um 1um
paint psubdiff

gds write case.gds
quit -noprompt
