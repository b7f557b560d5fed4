==================================
CMFB1 and CMFB2 layout, first cut
==================================

1. Floorplan
============

Both common-mode feedback blocks share one floorplan, mirrored about the
vertical axis at x = 0. From the bottom up it holds the tail and control-line
row (XMT, XNC), the error-pair row, the pair loads in one VDD n-well, the two
sense resistors and the two feed-forward caps. Source and drain stripes of
every transistor rise on Metal2 to horizontal Metal3 tracks over their own
row, one track per net. Metal4 risers join the rows, and gates are joined by
Metal1 bars over the gate contacts. CMFB2 uses the same rows with its larger
devices and rppd resistors in place of rhigh.

2. Matching
===========

The arrangement of each matched group is listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Error pair XMS/XMR
     - ABBA in one row, two units a side, shorted dummies at both row ends
   * - Loads XPS/XPR/XPM
     - S R M M R S in one row, two units each, shorted dummies at both ends
   * - Sense resistors XRP/XRN
     - Side by side, mirrored about the block axis, SENSE taken between them
   * - Caps XCP/XCN
     - Side by side, mirrored about the block axis, top plates joined on the axis

The unit split keeps every total W, L and finger width of the schematic.
The differential tracks (SIDE and REF) share one layer and one row, but their
lengths are not equalised in this cut.

3. Ports
========

The ports are labelled on Metal4 in the top cell, in the order of the
subcircuit line.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
   * - VDD
     - Load sources, dummy loads, n-well tie strip
   * - VSS
     - Substrate tie strips, XMT and XNC sources, pair dummies
   * - OUTP, OUTN
     - Resistor ends and cap bottom plates
   * - VCM1 (CMFB2: VOCM)
     - Gates of the XMR units
   * - NB
     - Gate of XMT
   * - CMC
     - Drains of the XPM units, drain and gate of XNC

4. Results
==========

Each configuration was run in full with the sign-off tool, with the block
extracted (capacitance only) and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - CMFB1
     - CMFB2
   * - Area (um2)
     - 3587.4
     - 7666.5
   * - DRC errors
     - 0
     - 0
   * - LVS
     - match
     - match
   * - vod_err_pct, tt
     - 0.0281
     - 0.0281
   * - vod_err_pct, ss_hot
     - 0.0396
     - 0.0396
   * - vod_err_pct, ss_cold
     - 0.0282
     - 0.0282
   * - vod_err_pct, ff_cold
     - 0.0214
     - 0.0213

The function row allows at most 1 %.

5. Design failures met
======================

5.1 Open last head of a bent resistor
-------------------------------------

The kit's Magic generator draws a snake rppd or rhigh with a 0.13 um gap in
the poly between the last stripe and its contact head, so that terminal is
open and KLayout reports Rhi.a and Rhi.f there. The script paints the missing
poly into the generated cell. The patch ends exactly on the resistor body,
because Rhi.d holds the SalBlock edge at exactly 0.20 um from the contact.

5.2 Resistor markers missing from the GDS
-----------------------------------------

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
(7/0), so LVS finds no resistor. After the GDS is written, both layers are
copied from the pSD of each resistor cell by layout/markers.tcl, which
rewrites the GDS record by record.
With the generator's guard ring, its pSD sat 0.20 um from that EXTBlock
against 0.31 um in EXTB.c, so the resistors are drawn without the ring and a
substrate tie strip runs below them.

5.3 Bent resistor length
------------------------

Magic measures a snake along its centre line, with every bend inside the
stripes, and drawn with the schematic's l the resistors extracted 1.3 %
(rhigh) and 3.1 % (rppd) short. Each stripe is drawn 0.59 um longer, and
both blocks now extract at exactly l = 45.7 um and 19 um with b = 9.

5.4 One-sided gate contacts
---------------------------

A transistor generated with its gate contact on one side only has its channel
0.095 um off the cell origin, towards the missing contact. The placement
corrects for it, because every via onto a stripe is placed from the channel
centre.

5.5 Integer division in Tcl
---------------------------

A gate bar placed at half the width of a 5 um finger landed 0.5 um too high,
because Tcl divided the integer 5 by 2 as an integer. The bar then touched the
source stripe of XMT and shorted NB to VSS in LVS. Every half width is now
divided by 2.0.
