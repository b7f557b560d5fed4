===========================================
Null port and sample-and-hold, first cut
===========================================

1. Design
=========

ramsense_null passes the integrator voltage of the chopped auxiliary path to
stage 1 of the amplifier. Once a chop period, while SMP is high, two hold
capacitors track the integrator nodes INP and INN. While SMP is low they hold,
and a common-mode-neutral differential transconductor driven by the hold
nodes adds its current to the stage-1 outputs MIDP and MIDN (the ports OUTP
and OUTN). The principle and the loop budget are in the ramsense architecture,
Sections 11.1 and 11.4, and the reasons for a neutral port and for T-switches
in the design review of the plan, findings R15 and R17.

Each side of the sample-and-hold is a T of transmission gates. The input gate
XS1 joins INP to the middle node TEE, the output gate XS2 joins TEE to the
hold node, and a shunt gate XS3 holds TEE at a quiet level while the T is
open. Every gate conducts a mid-supply signal, so an open NMOS has its gate
about VDD/2 below its source and drain and an open PMOS about VDD/2 above
them, and neither leaks by subthreshold conduction. The shunts open early in
the rising SMP edge and close late in the falling one, while the series gates
close late and open early, so INP is never tied to the quiet level within an
edge. Half-size dummies are the textbook charge cancellation. Here dummies of
7/8 the size of XS2 sit on each hold node, because TEE floats at the same edge
and most of the charge of XS2 goes to the hold side. Each hold capacitor is
200 fF of cap_cmim with its bottom plate on VSS.

The quiet level QUIET is a stack of two NMOS diodes fed with 1 uA from the
switched PMOS gate line. It sits between 1.59 and 1.83 V over the corners
(Section 4).

The transconductor is an NMOS pair and a PMOS pair, both driven by the hold
nodes. Each pair has a split tail, one 7 uA half tail under each source, and a
20.7 kohm rppd resistor between the two sources. The degeneration sets the
linear range, so the port gives about 80 % of its full current at ±0.3 V of
hold voltage and 95 % at ±0.4 V, and it raises the output resistance of the
pair. The NMOS half tails are 0.7 of an
NB unit. The PMOS half tails are 2/3 of a PB unit, because a PB unit carries
about 5 % more than an NB unit in the bias block. The two tails are therefore
equal, so the PMOS pair pushes into each stage-1 output the current that the
NMOS pair pulls out of it. Only the differential current reaches stage 1. Each
PMOS sits in its own n-well tied to its source. No cascode is used, because
the input and output common modes are both near VDD/2 and leave no room for
one. The NMOS pair uses L = 2 um for its output resistance instead.

With EN low, XNOFF grounds the NMOS tail gates and XPOFF lifts the PMOS tail
gates and the quiet-level source to VDD. The port then draws no supply current
and puts no current into MIDP or MIDN other than leakage (Section 4).

A positive V(INP) − V(INN) steers the NMOS current onto OUTN and the PMOS
current onto OUTP. This acts as a positive input error of stage 1, so it
moves V(OUTP) − V(OUTN) of the whole amplifier up (+31.6 mV at +0.3 V, run
null.sp at tt).

2. Ports
========

The ports are listed in the order of the subcircuit line.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects to
     - Range
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - INP, INN
     - integrator nodes, gates of the input switches only
     - common mode 0.5·VDD ± 0.15 V, differential within ±0.4 V
   * - OUTP, OUTN
     - MIDP, MIDN
     - about 0.49·VDD
   * - SMP, SMPN
     - sample strobe and complement, 0 / VDD
     - high 31 ns once a chop period
   * - EN, ENN
     - enable and complement, 0 / VDD
     - low turns both tails off
   * - PB, NB
     - gate lines of the bias block
     - 10 uA units, 15u/2u PMOS and 5u/2u NMOS

3. Testbench
============

benches/blocks/null.sp is a plain ngspice deck that includes the kit's tt
models, the amplifier on its board with the six leaf blocks as schematics,
and the port. The port sits on xdut.xamp.midp and xdut.xamp.midn through a
0 V ammeter and 1 ohm each, and its hold inputs are driven at
0.5·VDD ± vd/2. SMP and EN come from 0/1 PWL selects scaled to VDD with their
complements, with 1 ns edges. The deck runs the following analyses in order.

#. An operating point with the links raised to 1 Tohm (no port), then one
   with EN low. The difference in Vod is the loading of the off port.
#. A 1 uA test current into MIDP and out of MIDN with EN low. Stage 1's
   differential transconductance is Gm1 = 1 uA / (ΔVod / 1.1), where 1.1 is
   the noise gain.
#. An operating point with EN high at vd = 0, for Vod, CMFB1's side current,
   the port's common-mode current and its supply current.
#. A replica port with the same inputs drives sources that copy MIDP and
   MIDN. It gives the port's output resistance (OUTP moved by 10 mV), its
   output capacitance and its input capacitance while sampling (AC at 1 MHz),
   and its differential current against vd.
#. A DC sweep of vd from −0.45 to +0.45 V. The input-referred null range is
   the smaller of abs(Vod(±0.4 V) − Vod(0)) / 1.1. Gm_null / Gm1 is
   (Vod(0.3) − Vod(−0.3)) / (1.1 × 0.6), and its small-signal value is taken
   over ±0.05 V.
#. Operating points at hold common modes of 0.5·VDD − 0.15, 0.5·VDD and
   0.5·VDD + 0.15 V, each at vd = −0.4, 0 and +0.4 V, with the smallest
   abs(Vds) − abs(Vdsat) over the port's bias and signal devices. The
   switches are left out, because they conduct in triode by design.
#. A 1.6 us transient with EN high. The hold samples vd = −0.3 V, vd steps to
   +0.3 V and is sampled in a 31 ns slot, then vd steps to −0.4 V and the hold
   is left open for 1 us. Tracking error is the hold voltage just before SMP
   falls against the input, over the 0.6 V step. Pedestal is the change from
   there to 13 ns after the edge, and droop the change over the next 1 us.

CMFB1's side current is read by a replica of one SIDE diode (XPS1) on
xdut.xamp.xc1.side with its drain held at the diode voltage, times two.

The corner runs use a copy of the deck in a run folder under build/ with the
.lib sections, .temp and vdd replaced (ff_cold: mos_ff, res_bcs, cap_bcs,
−40 °C, 3.6 V; ss_hot: mos_ss, res_wcs, cap_wcs, 125 °C, 3.0 V; ss_cold: as
ss_hot at −40 °C), the include paths made absolute, and ngspice run on one
thread. Each run takes about 8 s.

4. Results
==========

The table below gives the figures printed by null.sp at each corner, from the
schematic without mismatch and with IBIAS at 10 uA into the board (the board's
1 Mohm leaves about 9.1 uA, so each half tail runs at 6.3 uA).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
     - ss_hot
     - ss_cold
     - Target
   * - Gm1 (mS)
     - 0.355
     - 0.510
     - 0.242
     - 0.327
     -
   * - Gm_null (uS, replica, ±0.05 V)
     - 37.6
     - 43.5
     - 31.3
     - 38.0
     -
   * - Gm_null / Gm1, chord over ±0.3 V
     - 0.096
     - 0.075
     - 0.121
     - 0.105
     - about 0.1 at tt
   * - Gm_null / Gm1, small signal
     - 0.106
     - 0.085
     - 0.129
     - 0.116
     -
   * - Vod at vd = −0.4 / −0.3 / +0.3 / +0.4 V (mV)
     - −37.5 / −31.6 / 31.6 / 37.5
     - −27.7 / −24.6 / 24.6 / 27.7
     - −49.3 / −39.8 / 39.8 / 49.3
     - −40.7 / −34.8 / 34.8 / 40.7
     -
   * - Null range, input-referred (mV)
     - 34.1
     - 25.2
     - 44.8
     - 37.0
     - at least 20 at ff_cold
   * - Port current a side at ±0.4 V (uA)
     - 12.1
     - 12.8
     - 10.9
     - 12.1
     - at least Gm1 × 20 mV (10.2 at ff_cold)
   * - CMFB1 side current, no port (uA)
     - 6.58
     - 5.10
     - 7.55
     - 7.23
     -
   * - CMFB1 side current, EN low (uA)
     - 6.58
     - 5.10
     - 7.55
     - 7.23
     - 5 to 15
   * - CMFB1 side current, EN high, vd = 0 (uA)
     - 6.61
     - 5.18
     - 7.55
     - 7.26
     - 5 to 15
   * - CMFB1 side current, EN high, vd within ±0.45 V (uA)
     - 6.60 to 6.61
     - 5.16 to 5.18
     - 7.54 to 7.55
     - 7.25 to 7.26
     - 5 to 15
   * - Common-mode current into each output, EN high (uA)
     - 0.040
     - 0.086
     - 0.001
     - 0.036
     - none
   * - Vod shift, EN low against no port (uV)
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
     - a few
   * - Leakage into MIDP plus MIDN, EN low (pA)
     - 0.02
     - 0.04
     - 88
     - 0.001
     -
   * - Output resistance a side, EN high (Mohm)
     - 7.7
     - 6.6
     - 8.8
     - 8.1
     - at least 5
   * - Output capacitance a side (fF)
     - 12.8
     - 11.9
     - 14.4
     - 12.8
     - at most about 100
   * - Input capacitance a side while sampling (fF)
     - 264
     - 245
     - 283
     - 281
     -
   * - Tracking error in 31 ns (% of a 0.6 V step)
     - 0.001
     - 0.000
     - 0.35
     - 0.005
     - 1
   * - Pedestal at vd = 0.3 V (mV, differential)
     - 0.030
     - 0.140
     - 0.003
     - 0.103
     - below 1
   * - Droop over 1 us (mV, differential)
     - 0.026
     - 0.006
     - 0.060
     - 0.034
     - below 1
   * - Supply current, EN high (uA)
     - 13.8
     - 14.1
     - 13.5
     - 13.5
     - at most 50
   * - Supply current, EN low (pA)
     - 0.4
     - 1.2
     - 186
     - 0.003
     -
   * - QUIET (V)
     - 1.64
     - 1.61
     - 1.59
     - 1.83
     -
   * - Worst saturation margin (mV, device)
     - 331 (XMNTP)
     - 377 (XMP1)
     - 161 (XMNTP)
     - 161 (XMNTN)
     - every device saturated

Every device outside the switches stays saturated with at least 161 mV of
margin at ss, 3.0 V, at both −40 °C and 125 °C. The tightest is an NMOS half
tail at the lowest hold common mode. The side current of CMFB1 is 6.6 uA at
tt in the amplifier as it stands, not the 10 uA of the plan, and 5.1 uA at
ff_cold with or without the port. The port moves it by less than 0.1 uA in
either state of EN.

The input capacitance while sampling (245 to 283 fF) is the hold load that
enters the charge-sharing factor Cint / (Cint + Chold) of the loop gain per
sample, not the 200 fF of cap_cmim alone.

5. Design failures
==================

Differential pedestal from the switch charge. The first cut had plain
transmission gates (NMOS 1 um, PMOS 2 um). Its pedestal was 9.2 mV
differential at vd = ±0.4 V in a block-alone transient at tt, a 2.3 % gain
error of the hold. The NMOS and PMOS channel charges cancel only in common
mode, and their dependence on the held voltage has the same sign in both
devices, so it adds. Half-size dummies cut it to 3.6 mV. Dummies of 7/8 the
size of XS2, with XS2 cut to 0.8 um, bring it to 0.15 mV or less at every
corner.

Output resistance at ff_cold. With the NMOS pair at L = 1.5 um the output
resistance was 5.2 Mohm a side at ff_cold, just above the 5 Mohm limit,
because the hv NMOS has a large gds. L = 2 um with W = 10 um gives 6.6 Mohm,
with 1.5 fF more on each output and a larger gate load on each hold node.

Common-mode current from the PB unit. With the PMOS half tails at 0.7 of a PB
unit, like the NMOS ones, the port pushed 0.38 uA of common-mode current into
each output at tt (block alone with its outputs held). The PB unit carries
about 5 % more than the NB unit, because the bias block's NB copy that feeds
PB sits at Vds = PB. PMOS half tails of 2/3 of a unit bring the common-mode
current to 0.04 uA.

Quiet level too high. The first quiet stack of two 1u/4u NMOS diodes sat at
2.04 V at tt, closer to VDD than the signal. Diodes of 2u/2u put it at
1.64 V.

6. Change in the null loop
==========================

When the block went into the amplifier, the hold nodes floated at the
operating point while SMP and EN were low, and Newton iteration failed on
every continuous-mode bench. While EN is low the output gates XS2 and the
shunts XS3 now conduct and the input gates XS1 are open (XS2 on SMP or not
EN, XS1 on SMP and EN, XS3 on the complement of XS1), so each hold sits at
QUIET, whose source now stays on in both states of EN. The port then
starts from a zero null when EN rises. A first version closed the whole
T-switch on EN low, which tied the holds to an integrator that a stopped
clock had wound up while the port was still turning off, and the clockstop
bench read a 13 mV spike at the falling EN edge. The figures of Section 4
are from the block before these changes, which leave the hold with EN high
as it was.

With EN low the tails are off, and the pair sources NSP, NSN, PSP and PSN
were held only by the leakage of an off tail against a pair at zero drive.
Mismatch samples of the model bench at ss_cold found no operating point
with such nodes (doc/null_loop.rst, Section 5). Four minimum NMOS switches
on ENN (XSQ) now tie the sources to QUIET while EN is low, so both pairs
sit at zero gate drive with defined sources, and with EN high the switches
are off with about −1.5 V of gate drive.

7. Open items
=============

The following are not covered by this first cut.

* Mismatch. No mismatch run has been made. The offset of the port itself is
  inside the null loop, but mismatch of the two tails becomes common-mode
  current into stage 1.
* EN edges. The transient does not toggle EN. An EN edge charges the tail
  gates from NB and PB, and the quiet level starts from near VSS.
* Control skew. The order of the shunt and series gates relies on SMP and
  SMPN crossing near mid-supply together. It was not run with the level
  shifter's own skew of up to 1 ns.
* Charge taken from Cint. Each sample leaves part of the channel charge of
  XS1 and the charge of TEE, which then goes to QUIET, on the integrator. It
  depends on the held voltage and acts as a small leak of the integrator,
  which the loop budget of the integrator has to carry. It has not been
  measured with the integrator in place.
* CMFB1 side current at ff_cold is 5.1 uA in the amplifier without the port,
  close to the lower limit of 5 uA.
* Layout has not been drawn.
