=========================
Feedback network layout
=========================

1. Floorplan
============

The feedback network is drawn by layout/ramsense_feedback.tcl from the
kit's rppd and cap_cmim generators, mirrored about the vertical axis at
x = 0. The Rf row of ten straight rppd units lies at the bottom, 4 um wide
and 38.35 um long at a pitch of 5 um. The four Cf units sit above it in a
two by two array of 22.33 um squares with 3 um between the Metal5 plates.
Between the two lie the Metal3 tracks, two short links across the axis and
one port track for each of OUTN, IINP, IINN and OUTP, from the bottom up.
Metal4 risers bring every cap plate down to its port track. The lower caps
are led out of their bottom edge, the upper caps out of their outer edge
into risers beside the array. A substrate tie ring runs around the block,
and the two dummy resistors are strapped to it on Metal1.

Each side is four units in series, so the chain has six more contact heads
than a single resistor. The unit length was set with the kit model in
ngspice (typical corner, operating point) so that each side keeps the
10.01 kohm of the former 2 um by 77.2 um resistor.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Side
     - Kit model, typical
   * - Former Rf, w = 2 um, l = 77.2 um
     - 1 unit
     - 10011.2 ohm
   * - Four units, w = 4 um, l = 38.5 um
     - 154 um in all
     - 10050.1 ohm
   * - Four units, w = 4 um, l = 38.35 um (drawn)
     - 153.4 um in all
     - 10011.2 ohm

2. Matching
===========

The arrangement of each matched group is listed below, with A for the side
from IINP to OUTN and B for the side from IINN to OUTP.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Arrangement
   * - Rf, XRFP1-4 and XRFN1-4
     - 4 a side, w = 4 um, l = 38.35 um, b = 0
     - D A B B A B A A B D in one row, dummies tied to VSS
   * - Cf, XCFP1-2 and XCFN1-2
     - 2 a side, 22.33 um square, 0.75 pF
     - A B over B A

In both groups every A unit faces a B unit across the axis, and the two
sides share one centroid. The Rf chain of side A runs through the units at
x = −17.5, −2.5, 7.5 and 12.5 um, and side B through their mirror images.
The links that stay on one side of the axis are mirrored exactly (Metal3
for the long and Metal2 for the short bottom links). The two links that
cross the axis cannot share a track, so side A takes the lower one. Both
are 10 um long. Each output track lies beside the input track of its own
side, so the coupling between the tracks adds to both Cf alike.

The kit's first cap_cmim node is the top plate. The schematic lists each
Cf unit from its input to its output, so the Metal5 bottom plates and
their parasitic sit on the outputs.

3. Ports
========

The ports are labelled in the top cell as listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects to
   * - IINP
     - Metal3
     - XRFP1, top plates of XCFP1 and XCFP2
   * - IINN
     - Metal3
     - XRFN1, top plates of XCFN1 and XCFN2
   * - OUTP
     - Metal3
     - XRFN4, bottom plates of XCFN1 and XCFN2
   * - OUTN
     - Metal3
     - XRFP4, bottom plates of XCFP1 and XCFP2
   * - VSS
     - Metal1
     - Substrate tie ring, dummy resistors

4. Results
==========

The block's own figures below come from `signoff run
signoff/ramsense_feedback.toml` at commit 8ec9e4b, which ended in SIGNOFF
PASS, with the block extracted (capacitance only) and the other blocks as
schematics. The rule measures come from `tclsh layout/rules.tcl` on the
GDS of the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (um2)
     - 6175.5
   * - Extracted wiring capacitance (fF)
     - 256.6
   * - DRC errors
     - 0
   * - LVS
     - match
   * - vod_err_pct, tt
     - 0.0282
   * - vod_err_pct, ss_hot
     - 0.0395
   * - vod_err_pct, ss_cold
     - 0.0283
   * - vod_err_pct, ff_cold
     - 0.0214
   * - LU.b
     - met, no N+ area
   * - Wide-metal spacing
     - met on every layer

The function row allows at most 1 %.

The table below compares the closed loop at tt before and after the block
was drawn. The first column comes from `signoff sim signoff/ramsense.toml
ac --corner tt` and the same with the loops bench at commit c8477be, with
the feedback network as a schematic with its estimated wire loads. The
second comes from the same two commands at commit 8ec9e4b, with the block
extracted. In both the core is extracted and the bias block is a
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 2 um by 77.2 um
     - Drawn, 4 um by 153.4 um
   * - bw_mhz
     - 12.554
     - 12.646
   * - pm_dm_deg
     - 68.79
     - 68.50
   * - fc_dm_mhz
     - 26.79
     - 26.48

The drawn block lowers the differential margin by 0.3 degrees and raises
the bandwidth by 0.7 %. Its resistor units carry four times the area
capacitance of the former Rf in the kit model, while the estimated wire
loads of the schematic (15 fF on each input, 10 fF on each output) are
replaced by the extracted wiring, which puts 8.8 fF from each input to VSS.

5. Design failures met
======================

5.1 Contact resistance of the series units
------------------------------------------

Four units of 38.5 um (154 um in all) read 10.05 kohm in the kit model, 0.4 %
above the former Rf, because every unit adds the resistance of two contact
heads. The units are drawn 38.35 um long, which gives 10.01 kohm a side.

5.2 Plate order of cap_cmim
---------------------------

The former schematic listed each Cf from its output to its input, which put
the top plate on the output against its own comment, because the kit's
first cap_cmim node is the top plate (Magic extracts the MIM layer first).
The units now list the input first, and the layout puts the Metal5 bottom
plates on the outputs.

5.3 Largest side of a generated cap
-----------------------------------

Magic's cap_cmim generator cuts a side above 30 um down to 30 um unless
its limit is lifted, so the former 31.6 um square would not have been drawn
at its size. The split units are 22.33 um squares, and the tenfold Cf fault
lifts the limit for its 70.61 um units.

5.4 Tie ring in a fixed place
-----------------------------

The tie ring was first placed at a fixed distance from the axis, where the
larger caps of the tenfold Cf fault would have reached across it. The ring
is now placed from the cap size.
