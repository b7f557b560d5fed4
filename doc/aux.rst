==========================================
Input modulator and chopped auxiliary path
==========================================

1. Circuit
==========

The modulator (ramsense_modulator) connects the virtual grounds IINP and IINN
to the aux inputs through four transmission gates, straight while PHA is high
and crossed while PHB is high. Each gate is an sg13_hv NMOS of 2u/0.5u beside a
PMOS of 4u/0.5u. A half-size dummy on the virtual-ground side of each gate,
with drain and source shorted and driven by the complement, takes back the
channel charge that its gate leaves there.

The aux block (ramsense_aux) is a folded-cascode transconductor. An NMOS pair
of 20u/1u runs in weak inversion at 5 uA a side from one NB unit. Its drains
fold into PMOS sources of 7.5 uA whose common gate line PF is driven by the
common-mode loop, and 2.5 uA a side leaves through PMOS cascodes to the output
nodes XP and XN. Cascoded NMOS sinks of 2.5 uA from NB pull the same nodes
down. The common-mode loop senses XP and XN on two small NMOS gates against VCM
and steers its 5 uA tail into the diode that sets PF. The folding sources are
therefore the loads ahead of the demodulator, and their mismatch is chopped
with the pair.

The demodulator connects XP and XN to the integrator nodes OUTP and OUTN
straight while DMA is high and crossed while DMB is high. While both are low,
two series switch pairs tie XP and XN to a dump node of 1 pF, which the
common-mode loop holds at the integrator common mode, so the differential
current circulates and nothing winds up. Each integrator node carries 2 pF of
cap_cmim to VSS. While EN is low, OUTP and OUTN are shorted to each other and
to the dump node. A single NMOS between OUTP and OUTN clamps the differential
voltage. Its gate line comes from a follower on VCM and a replica stack that
puts the clamp threshold about 0.2 V below VCM on the lower node.

The ports are listed below. VCM is used, so it is the last port.

+---------+-----------------------------------------------------------------+
| Port    | Use                                                             |
+=========+=================================================================+
| INP INN | modulator outputs, gates of the pair                            |
+---------+-----------------------------------------------------------------+
| OUTP    | integrator nodes, 2 pF each, to the hold switches               |
| OUTN    |                                                                 |
+---------+-----------------------------------------------------------------+
| DMA DMB | demodulator windows and complements, 0 / VDD                    |
| DMAN    |                                                                 |
| DMBN    |                                                                 |
+---------+-----------------------------------------------------------------+
| EN ENN  | integrator reset while EN is low                                |
+---------+-----------------------------------------------------------------+
| PB NB   | amplifier bias gate lines, mirrored only                        |
+---------+-----------------------------------------------------------------+
| VCM     | VCM1, gates only (common-mode loop and clamp follower)          |
+---------+-----------------------------------------------------------------+

2. Sizes
========

The sizes that are not routine are listed below with their reasons.

+-----------------------+-------------+------------------------------------------------+
| Device                | Size        | Reason                                         |
+=======================+=============+================================================+
| M1P, M1N              | 20u/1u      | 91 uS at 5 uA, ramp about 5.6 per period       |
+-----------------------+-------------+------------------------------------------------+
| MFP, MFN              | 3u/4u       | low gm/Id, so the folding noise stays small    |
+-----------------------+-------------+------------------------------------------------+
| MCP, MKP, switches    | 2u, 1u,     | small capacitance on XP and XN (Section 5)     |
| on XP and XN          | 0.3u        |                                                |
+-----------------------+-------------+------------------------------------------------+
| MQP, MQN, MRP, MRN    | 0.5u/2u     | strong inversion, so the sensed common mode    |
|                       |             | moves about 0.1 V at 0.4 V differential        |
+-----------------------+-------------+------------------------------------------------+
| MPC                   | 1u/6u       | folding node 0.5 V below VDD, MCP saturated    |
|                       |             | at ss, 3.0 V, 125 °C                           |
+-----------------------+-------------+------------------------------------------------+
| MLF                   | 1u/3u       | sets the clamp level                           |
+-----------------------+-------------+------------------------------------------------+
| modulator dummies     | half switch | cancel the channel charge on the virtual       |
|                       |             | grounds                                        |
+-----------------------+-------------+------------------------------------------------+

3. Figures
==========

The figures below come from benches/blocks/aux.sp, run standalone in one
ngspice process with the slot table at 32 MHz (chop period 250 ns). The ramp is
the change of V(OUTP) − V(OUTN) from slot 7 of period 1 to slot 7 of period 5,
divided by four and by e. Gain, gm and bandwidth are taken from .ac in phase A
with the DMA window open, relative to V(IINP) − V(IINN), so the modulator is
included. The noise is .noise in the same phase at 1 MHz with the 1 kohm
source resistors noiseless.

+----------------------------------+---------+---------+---------+-------------+
| Quantity                         | tt      | ss_hot  | ff_cold | Target (tt) |
+==================================+=========+=========+=========+=============+
| ramp per period over e, e = +1mV | 5.56    | 3.97    | 7.39    | 4 to 8      |
+----------------------------------+---------+---------+---------+-------------+
| ramp per period over e, e = −1mV | 5.56    | 3.97    | 7.39    | 4 to 8      |
+----------------------------------+---------+---------+---------+-------------+
| ramp with e = 0                  | < 1 nV  | < 1 nV  | < 1 nV  | near zero   |
+----------------------------------+---------+---------+---------+-------------+
| gm                               | 91 uS   | 65 uS   | 122 uS  |             |
+----------------------------------+---------+---------+---------+-------------+
| DC gain to Cint                  | 85.0 dB | 80.4 dB | 86.8 dB | ≥ 80 dB     |
+----------------------------------+---------+---------+---------+-------------+
| gm bandwidth                     | 181 MHz | 132 MHz | 233 MHz | ≥ 40 MHz    |
+----------------------------------+---------+---------+---------+-------------+
| input noise at 1 MHz             | 21.5 nV | 29.1 nV | 17.0 nV | ≤ 25 nV/√Hz |
+----------------------------------+---------+---------+---------+-------------+
| integrator common mode − VCM1    | −24 mV  | −37 mV  | −30 mV  | ±150 mV     |
+----------------------------------+---------+---------+---------+-------------+
| VDD current, modulator and aux   | 27.8 uA | 27.3 uA | 28.7 uA | ≤ 100 uA    |
+----------------------------------+---------+---------+---------+-------------+
| largest charge per edge, each    | 0.32 fC | 0.12 fC | 0.70 fC | ≤ 1.5 fC    |
| virtual ground                   |         |         |         |             |
+----------------------------------+---------+---------+---------+-------------+

The corners are tt (27 °C, 3.3 V), ss_hot (mos_ss, res_wcs, cap_wcs, 125 °C,
3.0 V) and ff_cold (mos_ff, res_bcs, cap_bcs, −40 °C, 3.6 V). The bandwidth
seen from the bench sources is about 37 MHz at tt, because the 1 kohm and 4 pF
that stand for the virtual ground form a pole at 40 MHz ahead of the
modulator. The charge into IINP and IINN is equal at every edge, because the
schematic has no mismatch, so the charge mismatch must come from a mismatch
run. The current through the 1 kohm source resistor also carries the
demodulator edges that coincide with the PHA and PHB falling edges.

Further runs from copies of the bench in the build folder are listed below.

+---------------------------------------------+----------------------------------+
| Run (tt unless named)                       | Result                           |
+=============================================+==================================+
| 5 mV source in series with the M1P gate,    | 0.039 mV a period over 8         |
| e = 0                                       | periods, against 27.8 mV         |
|                                             | uncancelled; the swing inside a  |
|                                             | period is 14 mV                  |
+---------------------------------------------+----------------------------------+
| integrator started at 0.3 V, e = 0, EN high | 0.94 % decay a period            |
+---------------------------------------------+----------------------------------+
| e = +30 mV, EN high                         | clamp holds 0.48 V, peak 0.55 V  |
+---------------------------------------------+----------------------------------+
| op with 0.4 V forced across OUTP and OUTN,  | every device saturated, least    |
| ss, 3.0 V, −40 °C and 125 °C                | margin Vds − Vdsat 0.14 V (MSP,  |
|                                             | MSN)                             |
+---------------------------------------------+----------------------------------+
| op with 0.4 V forced, tt                    | common mode 114 mV below VCM1    |
+---------------------------------------------+----------------------------------+

4. Operating notes
==================

The bench sets .option rshunt=1e12, because the dump node and the switch
midpoints float at the operating point while EN is high and no window is
open, and the operating point did not converge without it. The shunt puts
about 1.6 pA on each integrator node.

5. Design failures
==================

The first common-mode sense pair (1u/1u) ran in weak inversion. At 0.4 V
across the integrator the higher node took almost all of its tail, so the
loop settled the common mode 149 mV below VCM1. Longer sense devices in
strong inversion brought this to 114 mV.

The first clamp (onset about 50 nA at 0.44 V) drew about 25 nA at 0.29 V and
decayed the integrator by 3.1 % a period there. The follower MLF was made
longer to raise the threshold, so the clamp now holds 0.48 V and adds little
leakage inside ±0.3 V.

With the folding node set by a 1u/8u diode, the PMOS cascodes left
saturation by 27 mV at ss, 3.0 V, 125 °C with 0.4 V across the integrator.
The diode was shortened to 1u/6u, which raised the folding node.

The integrator loses charge at every window because XP and XN are charged to
the dump voltage while blanked and then shared with Cint. This acts as a leak
of 2·Cpar/Cint a period, 1.0 % with the first sizes. Smaller cascodes, sense
gates and minimum-width switches brought it to 0.6 to 0.9 %. It is not fixed
(Section 6).

6. Changes in the null loop
===========================

Two changes were made when the block went into the amplifier, and the
figures of Section 3 are from the block before them.

* Each integrator node carries 1.4 pF (two 0.7 pF units) in place of 2 pF.
  The loop gain a sample rose from about 0.5 to 0.69 at tt (nullstep bench,
  ``signoff sim signoff/ramsense.toml nullstep --corner tt``), so the null
  settles within six chop periods. The leak of Section 5 and the ramp both
  scale with 1/Cint, so the residual it leaves is unchanged.
* While EN is low, the pair gates INP and INN are held at VCM by minimum
  transmission gates. With CHOP low and no clock the modulator leaves them
  open for good, and the operating point of the whole amplifier did not
  converge with them floating. The block bench's rshunt of Section 4 is not
  used in the amplifier's benches.

7. Integrator leak
==================

With the estimated wire loads of cells/wires/, the demodulator's output
nodes XP and XN, reset to the dump level while blanked and shared with
Cint at every window, leak 1.95 % of the integrated voltage a period in the
block bench. In the loop, nullstep left 1,050 uV after its 10.2 uA a side
step at tt, about 1/32 of the continuous shift. The plan asks for at most
1/1000 of the error that the null removes.

A redesign steered the currents at the low-impedance folding and sink
nodes, each node feeding three cascodes (own side, crossed side and dump)
through its own switch, so that no cascode drain moved between nodes, and
raised the block's DC gain from 85 to 98.4 dB. Its null residual was
measured by nullstep with the second step set to 20 mV at the input at
every corner and the remaining Vod scaled to exactly 20 mV. The attempts
below are ``signoff sim signoff/ramsense.toml nullstep --corner tt`` runs
(per-finger extraction, runs not kept).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Residual for 20 mV, uV
     - Note
   * - 1, currents steered at the folding nodes
     - 52.1
     - the null port's T-switch middle node then took its charge from Cint
   * - 2, followers drive the null port
     - 25.0
     - the T-switch pulled the follower 1.7 % down in slot 7, and overshoot rose to 1.9 %
   * - 3, followers at 10 uA with 1 pF, wider dump switches
     - 6.66
     - ss_hot 9.85, ss_cold 4.73, ff_cold 34.7 uV

At ff_cold the 20 mV step needs about 0.31 V across the integrator, where
the clamp (0.52 V there) already conducts. The redesign also left the
model bench without a DC operating point at ss_cold, and added 26 uA of
supply current, so the landed block keeps the design of Section 1 and the
leak stays on the pending list.

8. Open items
=============

The leak of Section 5 limits the effective gain of the integrator to about
5.6 / 0.009, or 56 dB, against the 80 dB that the DC figure meets. At 0.3 V on
the integrator it takes about 0.5 mV of input error to hold the null, far
above the 20 uV allowed for finite gain. Steering the currents at the
low-impedance folding nodes, so that XP and XN never change voltage between
windows, would remove it.

At ss_hot the ramp (3.97) lies just under 4 and the noise (29 nV/√Hz) above
25, because the weak-inversion gm falls with temperature. The spread of gm
over the corners (0.71 to 1.33 of tt) lies within the ×0.6 to ×1.5 that the
null-loop gain allows. More pair current would restore both at the cost of
about 10 uA.

The charge mismatch per edge, the aux offset cancellation over mismatch
samples, and the level-shifter edges are not yet run.
