==============
Stage-1 layout
==============

1. Design
=========

Stage 1 is drawn as eight rows of unit transistors from the kit's
sg13_hv_nmos and sg13_hv_pmos generators. Every unit has its own guard
ring. NMOS rings and the rings of the PMOS in the shared VDD well abut
between units, while the PMOS that the schematic puts in a well of its own
(M1A, M1B, M4A, M4B) get one n-well for every unit, tied to that device's
source through its ring. The schematic keeps its devices as they are,
because LVS merges the parallel units back into one device.

The rows are listed below from bottom to top. The fingers are given per
unit, and D marks a dummy with gate, source and drain on its guard ring.

=====  ===================  ====================  ==================================
Row    Devices              Unit W/L, fingers     Order from left to right
=====  ===================  ====================  ==================================
1      M8A/B, M10A/B        13.5/1 um, 1          D 10A 8A 8A 10A 10B 8B 8B 10B D
2      M6A/B, M12A/B        5/2 um, 1             D 12A 6A 6A 6B 6B 12B D
3      M2A/B                4/1 um, 1             D A B B A D
4      M3A/B                3/0.5 um, 2           D A B B A D
5      M4A/B, own wells     8/0.5 um, 2           D A B B A D
6      M1A/B, own wells     6.5/1 um, 2           D A B B A D
7      M7A/B, M9A/B         13/1 um, 2            D 9A 7A 7A 9A 9B 7B 7B 9B D
8      M5A/B, M11A/B        15/2 um, 1            D 11A 5A 5A 5B 5B 11B D
=====  ===================  ====================  ==================================

The four matched pairs are common-centroid ABBA. Each mirror is
interdigitated with its copy inside its own half, and the A half is the
mirror image of the B half about the vertical axis of the cell. Source and
drain nets run on Metal3 tracks across each row, gate nets on Metal2 tracks
above it, and Metal4 columns join the rows. The columns of an A net and its
B partner sit at mirrored positions, with VDD and VSS at both edges.

2. Ports and probes
===================

Every port is labelled on Metal4 in the top cell, in the order of the
subcircuit line shown below.

=====  =====  ======
Index  Port   Use
=====  =====  ======
1      VDD    power
2      VSS    ground
3      INP    signal
4      INN    signal
5      OUTP   signal
6      OUTN   signal
7      PB     signal
8      NB     signal
9      CMC    signal
=====  =====  ======

The mirror diode gates TA, TB, BA and BB carry plain labels of the same
names, so the testbenches find them in the extracted netlist.

3. Results
==========

The following figures come from the sign-off run of the block's own
configuration, with the other blocks as transistors.

==========================  ==================
Item                        Result
==========================  ==================
Cell outline                41.5 x 105.1 um
Area                        4356 um2
DRC                         0 errors
LVS                         match
Extracted wiring            563 fF
vod_err_pct at tt           0.028 %
vod_err_pct at ss_hot       0.040 %
vod_err_pct at ss_cold      0.028 %
vod_err_pct at ff_cold      0.021 %
==========================  ==================

4. Generator spacing failure
============================

4.1 Failure
-----------

The first trial units, drawn with the generator's default via coverage,
failed M2.b of the kit's DRC deck. The Metal2 of every source and drain via
column ended 0.15 um from the Metal2 of the gate contact strip, where the
rule asks for 0.21 um.

4.2 Cause
---------

With the default via coverage of 100 %, the via column runs the full width
of the finger, and the gate strip sits right at the finger end.

4.3 Fix
-------

Every unit is drawn with viasrc and viadrn at 90 %, which shortens the via
columns and clears the rule for every finger width used here, down to 3 um.

5. Follower tracks beside the rails
===================================

5.1 Failure
-----------

With stage 1 drawn, the supply-tone shift at 433 MHz and tt grew from
0.000023 mV with every block a schematic to 0.092 mV with stage 1 alone
extracted (`signoff sim` of the supply_tone bench on a copy of the main
configuration that carried the stage-1 layout key alone).

5.2 Cause
---------

In the follower rows the Metal3 tracks ran {UP VSS VDD UN} (M1) and
{DP VDD VSS DN} (M2). UP lay beside VSS and UN beside VDD, and DP beside
VDD and DN beside VSS, so the follower outputs of the two halves coupled
to opposite rails. In a copy of the extracted netlist with every capacitance
of UP and UN, and of DP and DN, replaced by the mean of the pair, the shift
at 433 MHz fell to 0.00023 mV.

5.3 Fix
-------

The rows now run {VDD UP VSS UN VDD} and {VSS DP VDD DN VSS}, so each
follower track lies between the same two rails as its partner. A net may
now have two tracks in a row, joined by the same Metal4 column. The block's
area is unchanged at 4,356 um², its own configuration gives SIGNOFF PASS,
and layout/rules.tcl passes on it. With stage 1 alone extracted the shift
at 433 MHz is 0.0023 mV. The stage-2 layout note gives the same kind of
fault in stage 2 and the figures of the whole amplifier.
