# ---------------------------------------------------------------------------
# rules_clean.tcl    Every measured rule met, each at its edge
# ---------------------------------------------------------------------------
# expect: pass

load case

# N+ area 19.9 um from its tie
box 0um 0um 2um 1um
paint ndiff
box 19.9um -1um 20.9um 2um
paint psubdiff

# Metal1: wide line at 0.22 um, and below it only where the rule allows
box 0um 10um 0.31um 15um
paint metal1
box 0.53um 10um 0.83um 15um
paint metal1
box 3um 10um 3.3um 15um
paint metal1
box 3.5um 10um 3.8um 15um
paint metal1
box 6um 10um 6.31um 15um
paint metal1
box 6.51um 10um 6.81um 11um
paint metal1

# Metal3 at 0.24 um
box 10um 10um 10.4um 15um
paint metal3
box 10.64um 10um 10.94um 15um
paint metal3

# Metal2: 10.1 um square at 0.6 um
box 20um 10um 30.1um 20.1um
paint metal2
box 30.7um 10um 31um 20.1um
paint metal2

# TopMetal2: 5.1 um line at 5 um over 50.1 um
box 40um 0um 45.1um 50.1um
paint metal7
box 50.1um 0um 55.2um 50.1um
paint metal7

gds write case.gds
quit -noprompt
