==============
Stage-2 layout
==============

1. Floorplan
============

Stage 2 is drawn from the kit's sg13_hv, rppd and cap_cmim generators in
eight device rows above the two Miller branches. The A half lies left of the
vertical axis and the B half right of it. Every device is split into unit
devices of its own finger width and length. Each row ends in a dummy unit
(D) with the finger width and length of the unit beside it, and with gate,
source, drain and bulk on the rail. The rows are listed below from top to
bottom, each pattern read from left to right, with a bar at the axis where
it falls between two units.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit pattern
     - Well
   * - PMOS mirrors
     - D M9A M9A M7A M9A | M9B M7B M9B M9B D
     - one VDD well, tied along its bottom and top
   * - PMOS bias
     - D M11A M11A M5A M15 M5B M11B M11B D
     - one VDD well, tied along its bottom and top
   * - Followers M1
     - D M1A M1B | M1B M1A D
     - one well per unit, tied to UP or UN
   * - Core PMOS M4
     - D M4A M4B | M4B M4A D
     - one well per unit, tied to SB or SA
   * - Core NMOS
     - D M2A M2B M3A M3B | M3B M3A M2B M2A D
     - substrate
   * - NMOS cascodes
     - D M14A M13A M14A M14A | M14B M14B M13B M14B D
     - substrate
   * - NMOS mirrors and bias
     - D M6A M10A M10A M8A M10A M16 M10B M8B M10B M10B M6B D
     - substrate
   * - NMOS pull-downs
     - D M12A | M12B D
     - substrate

The pairs M1, M2, M3 and M4 are common-centroid (ABBA). M1 and M4 are drawn
one unit to a well, so their wells are common-centroid as well, and each well
is tied to its own source net. The mirrors M7 with M9 and M8 with M10 and the
cascodes M13 with M14 are interdigitated. Every unit has its own tie strip
below it (n+ in a well, p+ on the substrate), which keeps every N+ area well
within the 20 um of rule LU.b. Each Miller branch places its 36.5 um cap_cmim
next to the axis and its rppd (w = 2 um, l = 9.8 um, no bends) outside it.

2. Routing
==========

Each unit brings its drain and gate up, and its source and tie down, on
Metal2 stubs into a channel of its own row. The channels hold Metal3
tracks at a pitch of 1 um. The common nets (VDD, VSS, PB, NB, CMC and VNC)
come first, nearest the row, and every stub ends on that track. Where a
channel also holds pairs, the A nets follow in the order of the pair list,
the B nets come back in the reverse order, and the common nets are repeated
in the reverse order on the far edge. Both nets of a pair thus have the
same neighbours at the same distances, and the far tracks shield the pairs
from the next channel. The tracks of a channel are listed below, from the
row outwards.

.. list-table::
   :header-rows: 1

   * - Channel
     - Tracks
   * - Above PMOS mirrors
     - VDD OUTP TA TB OUTN VDD
   * - Below PMOS mirrors
     - VDD
   * - Above PMOS bias
     - VDD PB VNC OUTP UP UN OUTN VNC PB VDD
   * - Below PMOS bias
     - VDD
   * - Above followers M1
     - VDD VSS INP INN VSS VDD
   * - Below followers M1
     - VDD UP UN VDD
   * - Above core PMOS
     - VDD DP BA BB DN VDD
   * - Below core PMOS
     - VDD SA SB VDD
   * - Above core NMOS
     - VDD VSS INP UP TA TB UN INN VSS VDD
   * - Below core NMOS
     - VSS DP SA SB DN VSS
   * - Above NMOS cascodes
     - VSS VNC OUTP BA BB OUTN VNC VSS
   * - Below NMOS cascodes
     - VSS YA ZA ZB YB VSS
   * - Above NMOS mirrors
     - VSS NB VNC DP BA YA ZA ZB YB BB DN VNC NB VSS
   * - Below NMOS mirrors
     - VSS
   * - Above NMOS pull-downs
     - VSS CMC OUTP OUTN CMC VSS
   * - Below NMOS pull-downs
     - VSS
   * - Above Miller branches
     - VSS INP OUTP OUTN INN VSS

Nets that meet in more than one channel, and the common nets that run twice
in one channel, are joined by Metal4 trunks beside the rows. Every common
net except VNC has a trunk on each side of the block, inside the pair
trunks, so a pair track crosses the same rails on its way out on either
side. The A net of each pair has its trunk left of the block and the B net
at the mirrored place on the right. The cascode gate line VNC has no
partner, and its trunk runs on the axis. Units right of the axis are wired
as the mirror image of those left of it, and the two tracks of a pair in one
channel are stretched to mirror images of each other.

Ports are labelled on Metal4 or Metal3 in the order of the subcircuit. The
mirror gate nets TA, TB, BA and BB carry plain labels, so the testbenches
can probe them by name after extraction.

3. Sign-off results
===================

The block's own configuration was run in full with `signoff run
signoff/ramsense_stage2.toml` (DRC, LVS, extraction and the function row on
the extracted netlist). Its results are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC (kit deck)
     - 0 errors
   * - LVS
     - match, 34 devices and 9 ports
   * - Area
     - 41,174 um² (147.2 um x 279.8 um)
   * - Extracted wiring capacitance
     - 1,308 fF
   * - Function, settled error at tt
     - 0.028 %
   * - Function at ss_hot
     - 0.040 %
   * - Function at ss_cold
     - 0.028 %
   * - Function at ff_cold
     - 0.021 %

The rule script (`tclsh layout/rules.tcl
build/layout/ramsense_stage2/ramsense_stage2.gds`) passes, with a worst tie
distance of 11.83 um against 20 um.

The extracted capacitance of each differential net pair is given below,
from the netlist that `signoff extract signoff/ramsense_stage2.toml` writes.
The total is the sum of the net's capacitance to every other net.

.. list-table::
   :header-rows: 1

   * - Pair
     - A total (fF)
     - B total (fF)
     - A to VDD (fF)
     - B to VDD (fF)
     - A to VSS (fF)
     - B to VSS (fF)
   * - TA, TB
     - 58.9
     - 58.9
     - 22.2
     - 22.3
     - 11.1
     - 11.3
   * - BA, BB
     - 66.3
     - 67.7
     - 1.0
     - 1.3
     - 20.9
     - 22.0
   * - OUTP, OUTN
     - 162.8
     - 164.5
     - 37.8
     - 37.7
     - 28.4
     - 30.3
   * - UP, UN
     - 62.3
     - 63.0
     - 10.6
     - 10.4
     - 12.0
     - 12.6
   * - DP, DN
     - 52.1
     - 53.1
     - 6.0
     - 5.8
     - 14.4
     - 15.2
   * - SA, SB
     - 39.9
     - 39.9
     - 6.3
     - 6.5
     - 5.5
     - 5.7
   * - YA, YB
     - 31.9
     - 31.1
     - 0
     - 0
     - 9.4
     - 9.5
   * - ZA, ZB
     - 52.5
     - 52.5
     - 0
     - 0
     - 20.3
     - 20.5
   * - INP, INN
     - 72.8
     - 73.6
     - 1.9
     - 1.9
     - 33.1
     - 34.1
   * - MA, MB
     - 19.1
     - 19.1
     - 0
     - 0
     - 15.2
     - 15.2

The two nets of every pair now lie within 2.4 % of each other in total, and
within 0.35 fF of each other to VDD. The wiring capacitance grew by 232 fF
and the area by 5,541 um², because of the repeated common tracks and the
second set of common trunks.

The supply-tone shift of the amplifier was simulated with the four core
blocks extracted and the bias and feedback blocks as schematics (`signoff
sim signoff/ramsense.toml supply_tone --corner CORNER`, with `--samples 0`
at every corner but tt). The figures before the change come from the same command run
on the previous stage-2 layout. They are listed below.

.. list-table::
   :header-rows: 1

   * - Corner and tone
     - Previous layout (mV)
     - This layout (mV)
   * - tt, 100 MHz
     - 0.025
     - 0.0022
   * - tt, 433 MHz
     - 0.093
     - 0.090
   * - ss_hot, 100 MHz
     - 0.0022
     - 0.0079
   * - ss_hot, 433 MHz
     - 0.092
     - 0.090
   * - ss_cold, 100 MHz
     - 0.029
     - 0.0072
   * - ss_cold, 433 MHz
     - 0.099
     - 0.095
   * - ff_cold, 100 MHz
     - 0.0068
     - 0.0047
   * - ff_cold, 433 MHz
     - 0.090
     - 0.086
   * - 10 samples at tt, worst
     - 0.095
     - 0.092

The 433 MHz figure is set by stage 1 and does not depend on this block
(section 4.4). At ss_hot the 100 MHz figure rose, because the previous
imbalance of stage 2 had cancelled a shift of the opposite sign from stage
1. With stage 2 the only drawn block, the 100 MHz shift at ss_hot is
0.0037 mV against 0.0039 mV on the schematic, where the previous layout
gave 0.0087 mV. Stage 1 drawn alone gives 0.0070 mV. The slew asymmetry at tt (`signoff sim signoff/ramsense.toml
slew --corner tt`) rose from 7.90 % to 8.07 % against 10 %, with the added
wiring capacitance.

4. Failures met while drawing
=============================

4.1 Miller resistor without EXTBlock
------------------------------------

The first LVS run reported that both rppd had no EXTBlock (111/0) and were
therefore no devices, and that VSS was shorted to INN, OUTP and OUTN through
the substrate. Magic writes no EXTBlock over an rppd. The layout now writes
that layer over each resistor body, 0.18 um beyond its poly, as a mask hint
of the top cell. In the same run the Miller branches overlapped the NMOS
bias row, because they were placed only 30 um below its channel, and they
were moved to 50 um. The next run matched.

4.2 Well enclosure of the tie strips
------------------------------------

The kit's DRC reported NW.e1 (0.62 um of NWell around an n+ tie in
ThickGateOx) at every own-well unit. The well was drawn 0.62 um beyond the
device diffusion, but the tie strip reaches 0.07 um further. The well now
extends 0.7 um beyond the diffusion on that side.

4.3 Latch-up distance in the mirror row
---------------------------------------

With 19.5 um fingers, the top of the PMOS mirror diffusion lay more than
20 um from the tie strip below it (LU.a). Each shared VDD well now has a
second tie strip along its top, joined to VDD at both row ends.

4.4 Supply tone turned into a differential shift
------------------------------------------------

With the core extracted, the supply-tone shift at 100 MHz and tt was
0.025 mV, against 0.0037 mV with every block a schematic. Copies of the
main configuration with one drawn block each were run with `signoff sim
CONFIG supply_tone --corner tt --at ftone=1e8,433e6 --samples 0`. Stage 2
alone gave 0.019 mV at 100 MHz, stage 1 alone gave 0.092 mV at 433 MHz,
and either CMFB block alone left both tones at their schematic figures. In the stage-2 netlist, UP coupled
10.1 fF to VDD against 4.6 fF on UN, and DP 6.1 fF against 1.2 fF on DN.
When every cap to VDD was set to the mean of its own and its mirror's value
in a copy of the netlist, the 100 MHz shift at tt fell back to 0.0036 mV,
and equalising the caps to VSS alone left it at 0.019 mV.

The rail tracks led each channel, so the first A track ran beside VDD while
its B partner did not, and the single VDD trunk on the left was crossed by
every A track on its way out, while the B tracks crossed the VSS trunk on
the right. The common nets now run on both edges of each channel with the
pairs nested between them, and they have trunks on both sides of the block
(section 2). The 100 MHz shift of stage 2 alone dropped to 0.0064 mV, and
setting every cap of the new netlist to the mean with its mirror moves it
only to 0.0062 mV, so what is left comes from the added capacitance and not
from an imbalance. The 433 MHz shift comes from the stage-1 layout, which
is not changed here.
