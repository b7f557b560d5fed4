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
of 40u/2u runs in weak inversion at 5 uA a side from one NB unit. Its drains
fold into PMOS sources of 7.5 uA (FP, FN) whose common gate line PF is driven
by the common-mode loop, and 2.5 uA a side leaves through a PMOS cascode.
NMOS sinks of 2.5 uA (SP, SN) take the same current back through an NMOS
cascode. The folding sources and the sinks are therefore ahead of the
demodulator, and their mismatch is chopped with the pair.

The demodulator steers the currents at the folding and sink nodes, where the
voltage does not depend on the integrator. Each of FP, FN, SP and SN feeds
three cascodes through its own switch. The first cascode's drain is the
integrator node of its own side (XP for FP and SP), selected while DMA is
high, the second is the other side's node, selected while DMB is high, and
the third is the dump node, selected through two series switches while both
are low. Every cascode drain stays on one node, so no capacitance is moved
between the two integrator levels at a window edge. The dump is 1 pF that
nothing drives. The currents into it are those that the common-mode loop
balances on the integrator, the cascodes' output resistance pulls it toward
the integrator common mode, and the reset starts it there.

Each integrator node (XP, XN) carries 1.4 pF of cap_cmim to VSS. The
common-mode loop senses XP and XN on two small NMOS gates against VCM and
steers its 5 uA tail into the diode that sets PF. While EN is low, XP and XN
are shorted to each other and to the dump. A single NMOS between XP and XN
clamps the differential voltage. Its gate line comes from a follower on VCM
and a replica stack that set the clamp level (Section 3). A follower pair on each side (an NMOS follower of 2.5 uA, then a
PMOS follower of 10 uA in its own well with 1 pF on its output) drives the
null port from the integrator, so the port's sample-and-hold takes no charge
from Cint.

The ports are listed below. VCM is used, so it is the last port.

+---------+-----------------------------------------------------------------+
| Port    | Use                                                             |
+=========+=================================================================+
| INP INN | modulator outputs, gates of the pair                            |
+---------+-----------------------------------------------------------------+
| OUTP    | follower outputs, the integrator nodes XP and XN level-shifted  |
| OUTN    | back to within about 0.05 V, gain about 0.81                    |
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

The three chopper blocks each include an estimated wire-load netlist in
cells/wires, kit cparasitic elements to VSS of 1 to 20 fF, which stands until
the block is drawn. The virtual grounds carry 15 fF a side in the modulator,
the integrator nodes 8 fF, the follower outputs 10 fF and the level-shifter
outputs 20 fF.

2. Sizes
========

The sizes that are not routine are listed below with their reasons.

+-----------------------+-------------+------------------------------------------------+
| Device                | Size        | Reason                                         |
+=======================+=============+================================================+
| M1P, M1N              | 40u/2u      | weak inversion at 5 uA for the ramp and the    |
|                       |             | noise, 2u long for the drain resistance at the |
|                       |             | folding node                                   |
+-----------------------+-------------+------------------------------------------------+
| MFP, MFN              | 3u/4u       | low gm/Id, so the folding noise stays small    |
+-----------------------+-------------+------------------------------------------------+
| PMOS cascodes         | 4u/2u       | gain about 1000, which sets both the output    |
|                       |             | resistance and the charge moved at the         |
|                       |             | folding node by a window edge                  |
+-----------------------+-------------+------------------------------------------------+
| NMOS cascodes         | 4u/4u       | gain about 300, for the same reasons           |
+-----------------------+-------------+------------------------------------------------+
| MNC                   | 1u/12u      | sink Vds about 0.5 V, for its output           |
|                       |             | resistance                                     |
+-----------------------+-------------+------------------------------------------------+
| dump switches         | twice the   | the series pair drops what one window switch   |
|                       | window ones | drops, so the folding nodes keep their level   |
+-----------------------+-------------+------------------------------------------------+
| MQP, MQN, MRP, MRN    | 0.5u/2u     | strong inversion, so the sensed common mode    |
|                       |             | moves about 0.1 V at 0.4 V differential        |
+-----------------------+-------------+------------------------------------------------+
| MPC                   | 1u/6u       | folding node about 0.8 V below VDD, cascodes   |
|                       |             | saturated at ss, 3.0 V, 125 °C                 |
+-----------------------+-------------+------------------------------------------------+
| MLF                   | 1u/5u       | clamp onset above 0.35 V across the            |
|                       |             | integrator                                     |
+-----------------------+-------------+------------------------------------------------+
| XBPP, XBPN            | 16u/1.5u    | PMOS follower at 10 uA, whose Vsg restores the |
|                       |             | level lost in the NMOS follower                |
+-----------------------+-------------+------------------------------------------------+
| XCBP, XCBN            | 1 pF        | hold the follower output while the null        |
|                       |             | port's T-switch closes                         |
+-----------------------+-------------+------------------------------------------------+
| modulator dummies     | half switch | cancel the channel charge on the virtual       |
|                       |             | grounds                                        |
+-----------------------+-------------+------------------------------------------------+

3. Figures
==========

The figures below come from benches/blocks/aux.sp, run standalone in one
ngspice process with the slot table at 32 MHz (chop period 250 ns). The ramp is
the change of V(XP) − V(XN) from slot 7 of period 1 to slot 7 of period 5,
divided by four and by e. Gain, gm and bandwidth are taken from .ac in phase A
with the DMA window open, relative to V(IINP) − V(IINN), so the modulator is
included, and gm is referred to the 1.4 pF of each integrator node. The noise
is .noise in the same phase at 1 MHz with the 1 kohm source resistors
noiseless.

+----------------------------------+---------+---------+---------+-------------+
| Quantity                         | tt      | ss_hot  | ff_cold | Target (tt) |
+==================================+=========+=========+=========+=============+
| ramp per period over e, e = ±1mV | 7.76    | 5.56    | 10.21   |             |
+----------------------------------+---------+---------+---------+-------------+
| ramp with e = 0                  | < 1 nV  | < 1 nV  | < 1 nV  | near zero   |
+----------------------------------+---------+---------+---------+-------------+
| gm                               | 87 uS   | 62 uS   | 114 uS  |             |
+----------------------------------+---------+---------+---------+-------------+
| DC gain to Cint                  | 98.4 dB | 94.2 dB | 99.9 dB | ≥ 80 dB     |
+----------------------------------+---------+---------+---------+-------------+
| gm bandwidth                     | 54 MHz  | 39.9 MHz| 71 MHz  | ≥ 40 MHz    |
+----------------------------------+---------+---------+---------+-------------+
| input noise at 1 MHz             | 21.6 nV | 29.1 nV | 17.2 nV | ≤ 25 nV/√Hz |
+----------------------------------+---------+---------+---------+-------------+
| integrator common mode − VCM1    | −33 mV  | −38 mV  | −30 mV  | ±150 mV     |
+----------------------------------+---------+---------+---------+-------------+
| follower output common mode      | 1.639 V | 1.494 V | 1.771 V | 0.5·VDD     |
|                                  |         |         |         | ± 0.15 V    |
+----------------------------------+---------+---------+---------+-------------+
| follower gain                    | 0.812   | 0.791   | 0.828   |             |
+----------------------------------+---------+---------+---------+-------------+
| VDD current, modulator and aux   | 54.1 uA | 52.9 uA | 55.5 uA | ≤ 100 uA    |
+----------------------------------+---------+---------+---------+-------------+
| largest charge per edge, each    | 0.27 fC | 0.10 fC | 0.66 fC | ≤ 1.5 fC    |
| virtual ground                   |         |         |         |             |
+----------------------------------+---------+---------+---------+-------------+

The corners are tt (27 °C, 3.3 V), ss_hot (mos_ss, res_wcs, cap_wcs, 125 °C,
3.0 V) and ff_cold (mos_ff, res_bcs, cap_bcs, −40 °C, 3.6 V). The bandwidth
seen from the bench sources is lower, because the 1 kohm and 4 pF that stand
for the virtual ground form a pole at 40 MHz ahead of the modulator. The
charge into IINP and IINN is equal at every edge, because the schematic has
no mismatch, so the charge mismatch must come from a mismatch run.

The leak of the integrator was run by hand from copies of the bench, with
.ic on XP, XN and the dump, EN high and e = 0, over 16 periods (runs not
kept), before the last changes of Section 5. The table below gives the
decay a period.

+--------------------------------------------+-----------+-----------+
| Circuit, integrator started at             | 0.1 V     | 0.25 V    |
+============================================+===========+===========+
| first cut with its wire loads, tt          | 1.95 %    | 2.08 %    |
|                                            |           | (0.3 V)   |
+--------------------------------------------+-----------+-----------+
| attempt 1 of Section 5, tt                 | 0.015 %   |           |
+--------------------------------------------+-----------+-----------+
| attempt 1 of Section 5, ss_hot             | 0.037 %   |           |
+--------------------------------------------+-----------+-----------+
| attempt 2, tt, null port attached through  | 0.015 %   |           |
| the followers and sampled in slot 7        |           |           |
+--------------------------------------------+-----------+-----------+

With e = +30 mV and EN high the clamp holds 0.60 V at tt, 0.52 V at
ff_cold and 0.72 V at ss_hot (runs by hand, before the followers were
added).

4. Operating notes
==================

The bench sets .option rshunt=1e12, because the dump node and the cascode
sources behind open switches float at the operating point while EN is high
and no window is open, and the operating point did not converge without it.

The dump is held only by the cascodes' output resistance. In the null loop
at tt it rose from 1.68 to 1.83 V over 3 us with the first cut of the dump
switches, about 50 nA of imbalance on 1 pF, because the two series switches
dropped twice what one window switch drops and moved the folding nodes
between the windows and the blanking. The dump switches are now twice as
wide. Its drift has not been measured again, and a dump that runs to a
rail would move the folding nodes at every window edge (Section 7).

5. Design failures
==================

The first common-mode sense pair (1u/1u) ran in weak inversion. At 0.4 V
across the integrator the higher node took almost all of its tail, so the
loop settled the common mode 149 mV below VCM1. Longer sense devices in
strong inversion brought this to 114 mV.

The first clamp (onset about 50 nA at 0.44 V) drew about 25 nA at 0.29 V and
decayed the integrator by 3.1 % a period there. The follower MLF was made
longer (1u/3u), so the clamp held 0.48 V. At that level it still added
0.035 % a period at 0.2 V with the leak otherwise fixed, and 0.41 % at
0.3 V, so MLF is now 1u/5u.

With the folding node set by a 1u/8u diode, the PMOS cascodes left
saturation by 27 mV at ss, 3.0 V, 125 °C with 0.4 V across the integrator.
The diode was shortened to 1u/6u, which raised the folding node.

The integrator leaked. In the first cut the demodulator switched the
cascode drains XP and XN between the two integrator nodes and, while blanked,
a dump. Their capacitance was charged to the dump level in the blanked
slots and shared with Cint at every window, a leak of about 2·Cpar/Cint a
period (0.6 to 0.9 % before the wire loads, 1.95 % with them). In the
amplifier an error of 20 mV left 0.40 to 0.48 mV at the output, about 1/55
of the continuous output offset, and with the wire loads the nullstep run
at tt left 1050 uV after 10.2 uA a side, about 1/32 of its continuous shift
(31,473 points, 625 CPU s). The fix came in three recorded attempts, each a
``signoff sim signoff/ramsense.toml nullstep --corner tt`` run whose figure
is leak_residual_uv (at most 20 uV).

+---------------------------------------------+----------+----------+--------+
| Attempt                                     | Residual | Points   | CPU    |
+=============================================+==========+==========+========+
| 1. windows steered at the folding and sink  | 52.1 uV  | 31,425   | 617 s  |
| nodes, each cascode drain on one node;      |          |          |        |
| pair 40u/2u, cascodes 4u/2u and 4u/4u, MNC  |          |          |        |
| 1u/12u, MLF 1u/5u                           |          |          |        |
+---------------------------------------------+----------+----------+--------+
| 2. as 1, with a follower pair of 2.5 uA     | 25.0 uV  | 31,448   | 619 s  |
| driving the null port                       |          |          |        |
+---------------------------------------------+----------+----------+--------+
| 3. as 2, with the PMOS follower at 10 uA    | 6.66 uV  | 31,368   | 585 s  |
| and 1 pF on its output, and the dump        |          |          |        |
| switches twice as wide (kept)               |          |          |        |
+---------------------------------------------+----------+----------+--------+

Attempt 1 left about 1.8·10⁻³ a period of leak in the loop against
1.5·10⁻⁴ in the block. The rest came from the null port: each sample
connects its T-switch, whose middle node waits at the quiet level, to the
integrator, and that charge goes to the quiet level when SMP falls, so Cint
lost a part proportional to its voltage every period (Null port and
sample-and-hold, first cut, Section 7). Followers now drive the
port, and the block's leak did not change with the port attached to them.

Attempt 2 rang (1.9 % overshoot). A run by hand of its sign-off deck to
4.7 us with the aux and hold nodes saved (not kept) showed the T-switch
pulling the follower output 0.83 mV, 1.7 % of the held 48 mV, toward the
quiet level as it closed, and the 2.5 uA follower only partly back by the
end of slot 7. The port current then dipped in slot 7 of every period in
proportion to the null, so the mean input error over a period moved away
from its mean over the windows, which is what the loop nulls. The mean input
error over the period and over the windows differed by 4 uV more after a
6 mV step than before it. By hand calculation, a follower of 10 uA with
1 pF on its output shares the T-switch's charge down to about 0.3 % and
recovers in about 4 ns. Attempt 3 read no ringing.

6. The block in the null loop
=============================

The nullstep bench (``signoff sim signoff/ramsense.toml nullstep``) gives
the null loop's figures for this block. Its second step is set to 20 mV at
the input at every corner, from the input error V(IINP) − V(IINN) that its
first step made in the period after it, and leak_residual_uv is the change
of Vod that remains once the null has settled, scaled to exactly 20 mV by
the error that the steps made. Each step falls as SMP rises, so the period
after it ends before the next sample reaches the port.
The table below gives one run at each corner with the kept design.

+-------------------------+----------+----------+----------+----------+
| Figure                  | tt       | ss_hot   | ss_cold  | ff_cold  |
+=========================+==========+==========+==========+==========+
| leak_residual_uv        | 6.66     | 9.85     | 4.73     | 34.7     |
+-------------------------+----------+----------+----------+----------+
| leak_error_mv           | 19.98    | 19.98    | 19.98    | 19.98    |
+-------------------------+----------+----------+----------+----------+
| null_gain               | 0.702    | 0.601    | 0.779    | 0.742    |
+-------------------------+----------+----------+----------+----------+
| overshoot_pct           | 0.0007   | 0.0073   | 0.069    | 0.0001   |
+-------------------------+----------+----------+----------+----------+
| range_step_ua           | 7.29     | 5.06     | 6.78     | 10.35    |
+-------------------------+----------+----------+----------+----------+
| time points             | 31,368   | 30,464   | 31,651   | 32,900   |
+-------------------------+----------+----------+----------+----------+
| CPU                     | 585 s    | 552 s    | 564 s    | 513 s    |
+-------------------------+----------+----------+----------+----------+

The row null_leak_chopped (at most 20 uV) is met at tt, ss_hot and
ss_cold and missed at ff_cold. There the 20 mV step needs 10.35 uA a side,
by the null port's figures about 0.26 V at the port and, through the
followers' gain of 0.83, about
0.31 V across the integrator, where the clamp (holding 0.52 V at ff_cold)
already conducts, and the last window still drifted by 3.9 uV a period. A
longer MLF would move the clamp out. It was not run.

While EN is low, the pair gates INP and INN are held at VCM by minimum
transmission gates. With CHOP low and no clock the modulator leaves them
open for good, and the operating point of the whole amplifier did not
converge with them floating. The block bench's rshunt of Section 4 is not
used in the amplifier's benches.

7. Open items
=============

The leak row misses at ff_cold by the clamp's conduction (Section 6).

At ss_hot the gm bandwidth (39.9 MHz) lies just under the 40 MHz that
settling within a 25 ns slot asks, because the 40u pair and the longer
cascodes load the folding node, and the noise (29.1 nV/√Hz) lies above 25
as it did before, because the weak-inversion gm falls with temperature.

The dump has no driver. Its drift with the widened dump switches was not
measured, and a long run may take it to where a dump cascode leaves
saturation.

The clamp now holds 0.52 to 0.72 V across the integrator, 0.42 to 0.58 V at
the port after the followers, beyond the port's linear ±0.4 V, so recovery
from an error beyond the null range is slower than with the first clamp.

The modulator and aux draw about 54 uA from VDD, 26 uA more than the first
cut, for the followers.

The chopped rows other than nullstep and offset (tran, supply and input
tone, psrr, start-up, idle, clockstop) and the demodulator-swap fault were
not run with the wire loads and the present aux block. The charge mismatch
per edge, the aux offset cancellation over mismatch samples, and the
level-shifter edges are not yet run.
