============================
Bias block layout, first cut
============================

1. Floorplan
============

The bias block is drawn in two bands. The lower band holds, from left to
right, the VOCM filter resistor XRFOCM, the divider row, the VCM1 filter
resistor XRFCM1, the IBIAS strap XRSTRAP, the NB mirror row and the PB diode
XMPREF in its own n-well. The upper band holds the four capacitors as 2 x 2
blocks of cap_cmim units: XCNB and XCPB above the lower band, XCFOCM and
XCFCM1 above them. Every joint of the divider runs on a Metal3 track above
or below the row, and vertical Metal4 risers carry the ports, the gate lines
and the supplies up to the capacitor plates. The top plates of each block
are joined by a TopMetal1 cross over the gaps between its units, and the
bottom plates share one Metal5 sheet. A substrate tie strip runs along the
bottom edge of the block.

The kit's generator draws cap_cmim up to 30 um a side, so each capacitor of
the schematic is four square units in parallel. XCPB and XCNB are four
22.4 um units (3.1 pF), and XCFOCM and XCFCM1 four 18.1 um units (2.0 pF).
Every other device keeps its schematic size.

2. Matching
===========

The twenty divider units sit in one row of 25 slots at a pitch of 2 um,
numbered from -12 to 12 about the middle unit XRM1. The slots of each group
are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Slots
     - Sum
   * - Middle XRM1
     - 0
     - 0
   * - Upper XRU1 to XRU9
     - 11, 7, 6, 3, 2, -2, -6, -10, -11
     - 0
   * - Lower XRL1 to XRL10
     - 9, 8, 5, 4, 1, -1, -4, -5, -8, -9
     - 0
   * - Dummies, tied to VSS
     - -12, -7, -3, 10, 12
     - 0

Each group sums to zero, so the upper, middle and lower groups share the
centroid of XRM1, and a linear gradient along the row leaves both taps at
exactly 0.55 and 0.50 of VDD. The nine upper units are an odd group, which
cannot be mirrored about a slot that XRM1 already holds, so the row is not
mirror-symmetric. Three inner dummies fill the spare slots, and every unit
has a neighbour on both sides. The chain turns over at each unit, so each
joint lies on one side of the row only.

The mirror diodes are placed as listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - NB mirror XMNREF/XMNCOPY
     - Side by side in one row, gates on one Metal1 bar, shorted dummies at both ends
   * - PB diode XMPREF
     - Beside the NB row in its own n-well, tied to VDD
   * - Filter resistors XRFOCM/XRFCM1
     - Same snake at both ends of the divider row

3. Ports
========

The ports are labelled on Metal4 risers in the top cell, in the order of the
subcircuit line.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
   * - VDD
     - Top of the divider, XMPREF source and n-well tie, XCPB bottom plates
   * - VSS
     - Substrate tie strip, bottom of the divider, divider and NMOS dummies, XMNREF and XMNCOPY sources, XCNB, XCFOCM and XCFCM1 bottom plates
   * - IBIAS
     - Upper head of XRSTRAP
   * - PB
     - XMNCOPY drain, XMPREF drain and gate, XCPB top plates
   * - NB
     - Lower head of XRSTRAP, XMNREF drain, both NMOS gates, XCNB top plates
   * - VCM1
     - XRFCM1 output head, XCFCM1 top plates
   * - VOCM
     - XRFOCM output head, XCFOCM top plates

4. Results
==========

The block's own configuration was run in full with the sign-off tool at
commit e54734a (``signoff run signoff/ramsense_bias.toml``), with the block
extracted (capacitance only) and the other blocks as schematics. It ended in
SIGNOFF PASS. The figures are listed below, and the function row allows at
most 1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (um2)
     - 12998
   * - DRC errors
     - 0
   * - LVS
     - match
   * - vod_err_pct, tt
     - 0.0281
   * - vod_err_pct, ss_hot
     - 0.0396
   * - vod_err_pct, ss_cold
     - 0.0282
   * - vod_err_pct, ff_cold
     - 0.0214
   * - Worst tie distance, LU.b (um)
     - 10.2, against 20

The tie distance comes from ``tclsh layout/rules.tcl`` on the same GDS, which
also found every wide-metal space within its limit.

The start-up and idle benches of the main configuration were run at tt with
``signoff sim signoff/ramsense.toml BENCH --corner tt``, once with the bias
block drawn and once at commit c8477be, where it was a schematic with its
estimated wire loads. The core was extracted in both runs. The figures are
compared below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic bias, c8477be
     - Drawn bias
   * - settle_us
     - 2.76
     - 2.75
   * - idd_ma
     - 1.2307
     - 1.2307
   * - Stage-1 core branch (uA)
     - 38.645
     - 38.645
   * - Stage-2 core branch (uA)
     - 54.637
     - 54.637

5. Design failures met
======================

5.1 TopMetal1 between capacitor units
-------------------------------------

Each top plate first left its block on a 2 um TopMetal1 strip through the
gap between two units. That strip lay 0.2 um from the MIM edge of both
units, and KLayout reported eight MIM.e and eight TM1.b errors. The strip
along the block axis is now as wide as the cross (3.8 um) and overlaps both
units, as the cross does.

5.2 Bent resistor length
------------------------

Drawn with the schematic's l of 21 um, both filter resistors extracted at
l = 19.65 um with b = 5, because Magic measures a snake along its centre
line. Each stripe is drawn 1.35 um longer, and both now extract at exactly
l = 21 um with b = 5.
