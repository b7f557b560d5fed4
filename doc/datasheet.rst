==================================================
ramsense: differential transimpedance amplifier
==================================================

IHP SG13G2, sg13_hv MOS, 3.0 to 3.6 V, −40 to 125 °C

1. Description
==============

ramsense turns the differential current of a sense-FET mirror (full scale
±100 uA) into ±1 V for a comparator and an ADC in the inductor current-sense
path of a power-management chip. Its transimpedance is set by a 10 kohm rppd
feedback resistor on each side, and its closed-loop bandwidth by 1.5 pF
across each resistor. Its main figure is how little its differential output
shifts when a 200 mVpp tone up to 433 MHz rides on its supply.

Two cascaded source cross-coupled class-AB stages form the amplifier. In
each stage, source followers drive a cross-coupled core whose branch
currents are mirrored onto two push-pull outputs, so the rising and falling
slew come from copies of the same currents. Each stage holds its output
common mode with its own CMFB loop. Stage 2 carries RC Miller compensation.
The bias block mirrors IBIAS to the stages and divides the supply into the
two common-mode references, 0.50·VDD and 0.55·VDD.

.. code-block:: text

                  Cf 1.5 pF            Rf 10 kohm
            +--------||---------+ +-----/\/\/\-----+
            |                   | |                |
   IINP ----+--[ stage1 ]===[ stage2, Rz, Cc ]-----+---- OUTN
   IINN ----+--[        ]===[                ]-----+---- OUTP
            |    CMFB1 (0.50 VDD)   CMFB2 (0.55 VDD)
            +--- mirror image: Rf, Cf from OUTP to IINN
                         |
            [ bias: IBIAS mirrors, common-mode divider ]

The sign convention is V(OUTP) − V(OUTN) = +Rf × (I into IINP − I into
IINN).

2. Pins
=======

The pins are listed below in the order of the subcircuit line.

=====  =====  =========  ===================================================
Pin    Name   Type       Function
=====  =====  =========  ===================================================
1      VDD    supply     3.0 to 3.6 V
2      VSS    ground
3      IINP   input      current input, positive side
4      IINN   input      current input, negative side
5      OUTP   output     voltage output, positive side, at 0.55·VDD + Vod/2
6      OUTN   output     voltage output, negative side, at 0.55·VDD − Vod/2
7      IBIAS  input      bias current of 10 uA into the pin
=====  =====  =========  ===================================================

3. Operating conditions
=======================

Every figure of this datasheet holds under the conditions below, which are
those of every testbench.

===============================  =============================================
Condition                        Value
===============================  =============================================
Supply                           3.0 to 3.6 V, through a pin model of 1 nH,
                                 0.2 ohm and 1 pF
Temperature                      −40 to 125 °C
Input current                    ±100 uA differential, full scale
Input source                     100 kohm ∥ 2 pF to VSS on each input
                                 (sense-FET mirror model)
Input common mode                set by the loop, 0.55·VDD / 1.1
Load                             2 pF on each output, and never less. With a
                                 lighter load, as behind an open sampling
                                 switch, the differential loop can oscillate
                                 at the fast corner.
Bias current                     10 uA, source 1 Mohm ∥ 0.5 pF
===============================  =============================================

The corners are tt (3.3 V, 27 °C), ss_hot (3.0 V, 125 °C), ss_cold
(3.0 V, −40 °C) and ff_cold (3.6 V, −40 °C), with resistors and capacitors
at their worst case on the slow corners and their best case on the fast
one. Mismatch figures are worst of fixed-seed samples at tt. The
crossings of the specification's ranges (18 further corners) are in
doc/records/crossings.csv.

4. Electrical characteristics
=============================

The tables below give every row of the specification at the corners. In
the view column, "extracted" means all six blocks (stage1, stage2, cmfb1,
cmfb2, bias and feedback) simulated from their extracted layouts
(capacitance only). "model against extracted" is the Verilog-A model
compared with that netlist. The rows of the chopper-stabilised mode and
its logic are listed as pending, because that mode is not built. Typical is the tt value (the worse of the two tone frequencies), or
the mean of the samples for a mismatch row. The noise row is an estimate
from .noise.

.. include:: records/characteristics.rst

The closed-loop response at each corner is shown below, from the model
bench's ac runs (doc/records/closed_loop.csv). The model follows the
transistors as dashed lines.

.. image:: pictures/closed_loop.png

5. Interference immunity
========================

A tone on the supply is rectified inside the amplifier and leaves a DC
shift on the differential output. The supply_tone rows hold this shift
below 5 mV for 200 mVpp at the die at 100 and 433 MHz, at every corner and
over the mismatch samples (section 4). The model carries the shift over the
whole band, and the plot below gives it from 1 MHz to 2.4 GHz at each
corner, with the transistor runs that fitted it and the transistor spot
checks at frequencies that the fit did not use (doc/records/supply_tone.csv).

.. image:: pictures/supply_tone.png

The shift grows with the square of the tone amplitude in the model. The
transistors are compared at 0.1 and 0.4 Vpp below
(doc/records/tone_amplitude.csv).

.. image:: pictures/tone_amplitude.png

A 20 uApp common-mode tone at 100 MHz on both inputs leaves the shift given
by the input_tone rows of section 4.

6. Noise
========

The input-referred differential current noise at 1 MHz is the noise row of
section 4, an estimate from .noise on the extracted netlist. It is a stretch
row of the specification, printed and not gating.

7. Offset
=========

The untrimmed differential output offset of the 30 fixed-seed mismatch
samples at tt is shown below, with the magnitude of each sample's Rf
mismatch term beside it, from the same sign-off run as section 4
(doc/records/offset_samples.csv). The worst sample stands in the offset row.
Of each sample's offset, the mismatch of the two Rf carries
I_cm × (Rf_n − Rf_p), 0.12 mV rms and 0.32 mV at worst over the same
samples, where I_cm is the input common-mode current of about 16.5 uA at
3.3 V.

.. image:: pictures/offset.png

8. Start-up
===========

With zero input and the supply ramped from 0 to VDD in 10 us, the output
common mode settles within 20 mV of 0.55·VDD, Vod below 20 mV and both
cores above half their design current within the startup row's time of
section 4, counted from 90 % of VDD. Both CMFB loops hold the common mode
with the cores off, and the start-up row is met at every corner without a
start-up circuit.

9. Full-scale step
==================

The response to full-scale steps of the input, from +100 uA to −100 uA at
1 us and back at 4 us with 10 ns edges, is shown below at tt
(doc/records/step.csv). The model has no slew limit, so its curve shows the
small-signal response alone. The slew_symmetry row of section 4 compares
the rising and falling slew rates on each output.

.. image:: pictures/step.png

10. Layout
==========

Every block is drawn by one Magic script from the kit's device generators,
with common-centroid input and core pairs, mirrors interdigitated with
their copies, and the A half of each block the mirror image of the B half.
Each Rf is four rppd units in one interdigitated row with dummies, each Cf
two cap_cmim units set crosswise, and the bias divider one common-centroid
row of twenty units with dummies. The areas below are those printed by the
blocks' own sign-off runs (signoff run signoff/ramsense_BLOCK.toml), each
with zero DRC errors and an LVS match, stage2, feedback and bias at
commit cf39337 and stage1, cmfb1 and cmfb2 at commit 0984297, which draw the
same layouts. Each of those runs ended in SIGNOFF PASS.

========  ===========  ===========================================
Block     Area (um²)   Picture
========  ===========  ===========================================
stage1    4,356        doc/pictures/ramsense_stage1.png
stage2    41,174       doc/pictures/ramsense_stage2.png
cmfb1     3,587        doc/pictures/ramsense_cmfb1.png
cmfb2     7,667        doc/pictures/ramsense_cmfb2.png
feedback  6,176        doc/pictures/ramsense_feedback.png
bias      12,998       doc/pictures/ramsense_bias.png
========  ===========  ===========================================

.. image:: pictures/ramsense_stage2.png

11. Model agreement
===================

The Verilog-A model (doc/model.rst) takes its gain, poles, offset,
compression and rectification from transistor runs at each corner, and is
compared with the transistors on closed-loop bandwidth (the model_bandwidth
row, at most 10 %).

.. include:: records/model_agreement.rst
