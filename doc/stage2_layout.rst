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
Metal2 stubs into a channel of its own row. The channels hold one Metal3
track for each net, and paired nets take neighbouring tracks. Nets that meet
in more than one channel are joined by Metal4 trunks beside the rows, with
the A net of each pair left of the block and the B net at the mirrored
place on the right. The cascode gate line VNC has no partner, and its trunk
runs on the axis. Units right of the axis are wired as the mirror image of
those left of it, and the two tracks of a pair in one channel are stretched
to mirror images of each other.

Ports are labelled on Metal4 or Metal3 in the order of the subcircuit. The
mirror gate nets TA, TB, BA and BB carry plain labels, so the testbenches
can probe them by name after extraction.

3. Sign-off results
===================

The block's own configuration was run in full (DRC, LVS, extraction and the
function row on the extracted netlist). Its results are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC (kit deck)
     - 0 errors
   * - LVS
     - match
   * - Area
     - 35,633 um² (137.2 um x 259.8 um)
   * - Extracted wiring capacitance
     - 1,076 fF
   * - Function, settled error at tt
     - 0.028 %
   * - Function at ss_hot
     - 0.040 %
   * - Function at ss_cold
     - 0.028 %
   * - Function at ff_cold
     - 0.021 %

The extracted capacitance of each differential net pair is given below, as
the sum of its capacitance to every other net.

.. list-table::
   :header-rows: 1

   * - Pair
     - A (fF)
     - B (fF)
   * - TA, TB
     - 53.0
     - 52.3
   * - BA, BB
     - 56.7
     - 56.4
   * - OUTP, OUTN
     - 153.3
     - 146.1
   * - UP, UN
     - 54.4
     - 51.5
   * - DP, DN
     - 43.9
     - 41.9
   * - SA, SB
     - 36.2
     - 32.4
   * - YA, YB
     - 22.4
     - 22.0
   * - ZA, ZB
     - 45.7
     - 45.7
   * - INP, INN
     - 64.4
     - 62.9
   * - MA, MB
     - 19.1
     - 19.1

Every A net comes out between 0 and 12 % above its B partner. The largest
difference is on SA and SB. SA couples 5.3 fF to VDD and SB 0.8 fF, and the
SA track lies next to the VDD track in the core PMOS source channel.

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
