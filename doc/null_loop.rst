============================
Null loop and level shifters
============================

1. Design
=========

The null loop (ramsense_null_loop) is the last instance of the top level,
after the amplifier, the feedback network and the bias block, so every
mismatch sample draws the same values for those blocks as before the loop
was added, and the continuous offsets of the locked seeds are unchanged
(samples 1 and 2: 4.461 and 6.369 mV, against 4.461 and 6.369 mV at commit
cf39337). It contains six level shifters, the clock watchdog, the modulator,
the aux block and the null port (doc/aux.rst, doc/null.rst).

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - ramsense_levelup
     - VDDD to VDD shifter: an inverter on VDDD, wide sg13_hv pull-downs
       against a weak PMOS latch, and two output inverters on VDD
   * - ramsense_watchdog
     - two phase timers, each emptied while its phase is high and charged
       from a PB copy while it is low, a NAND of ENIN and both timers, and
       the modulator phases gated by EN
   * - ramsense_null_loop
     - level: level shifters, watchdog, modulator, aux and null port

The ports of the watchdog carry PB for the timer current and the four
gated modulator phases PHAG, PHAGN, PHBG and PHBGN beyond those of the
architecture's table, and the aux block carries VCM, tied to VCM1.

2. Level shifter
================

The pull-downs see about 1.08 V of gate drive at the slow corner, so they
are 4u/0.45u against latch PMOS of 0.5u/1u. OUT follows the pulled-down node
through one inverter and OUTN through two, so true and complement differ by
one inverter delay. A detector (XMV on VDDD, a long PMOS pull-up) drags the
latch to OUT low whenever VDDD is absent. Each shifter also carries 1.5 pF
of VDDD decoupling behind about 60 ohm and 3 pF of VDD decoupling behind
about 45 ohm (Section 5).

The table below gives the circuit of benches/blocks/levelup.sp with its
.lib lines and parameters set to each condition (100 fF on each output,
before the decoupling of Section 5 was added, runs not kept). The delay is
the worst of the four edges of OUT and OUTN.

.. list-table::
   :header-rows: 1

   * - Condition
     - Delay, worst edge (ns)
     - True against complement (ns)
   * - ss, 3.0 V, VDDD 1.08 V, −40 °C
     - 2.23
     - 0.57
   * - ss, 3.0 V, VDDD 1.08 V, 125 °C
     - 3.03
     - 0.76
   * - ss, 3.6 V, VDDD 1.08 V, −40 °C
     - 2.11
     - 0.50
   * - ss, 3.6 V, VDDD 1.08 V, 125 °C
     - 2.78
     - 0.65
   * - tt, 3.3 V, VDDD 1.2 V, 27 °C
     - 2.16
     - 0.59

Every case flips, within the 5 ns and 1 ns of the architecture's budget.
With VDDD at 0 V and VDD at 3.6 V the output sits at 0 V. Each shifter draws
about 2 uA from VDD with VDDD present and its input static (ss, 3.6 V,
−40 °C).

3. Watchdog
===========

Each timer is 1.2 pF charged by 0.67 uA (1/15 of a PB unit). The longest
time that either phase stays low is five slots, 1.67 us at DIV 3 and 24 MHz,
so the timeout must lie above that and well below the 5 us stop of the
clockstop bench. The block bench benches/blocks/watchdog.sp gave a timeout
of 2.51 us at tt, and 2.23 to 2.68 us at ss_hot, ss_cold and ff_cold with
the clock stopped in either phase (runs not kept, before the gated phases
were added). With a chop period of 2.667 us and no stop, EN never fell at
ss_hot or ff_cold. After the restart EN rises with the next edges of both
phases.

4. Loop gain
============

The gain a sample is g = 2 gm_aux Twindow (Gm_null / Gm1) / (Cint + Chold).
With gm_aux = 91 uS, Twindow = 62.5 ns, Gm_null / Gm1 = 0.106 (small signal,
doc/null.rst), Cint = 1.4 pF and Chold = 0.26 pF (the hold with its
switches), the hand figure is 0.73 at tt. The nullstep bench read 0.69 at tt and
0.59 to 0.76 over the corners, with overshoots below 0.005 % (clean-clone
CI run of commit 31d7c56, section 9 of the design notes). Over the
corners the block figures give gm_aux from 0.71 to 1.33 times tt and
Gm_null / Gm1 from 0.80 to 1.22 times tt, and their products 0.90 to 1.06,
so g lies within 0.62 to 0.77 at 32 MHz, 0.50 to 0.62 at 40 MHz and 0.83 to
1.03 at 24 MHz. The last figure is above 1.0 at the corner of highest g, a
small overshoot, and the crossings record at 24 and 40 MHz is not yet run.

5. Design failures
==================

Logic-supply ringing. The first chopped run took 98,222 time points for
2 us. Every edge of the lv input inverters rang the VDDD pin model (1 nH and
1 pF, 0.2 ohm, about 5 GHz with a Q above 100) for 15 ns. A damped
decoupling of 1.5 pF behind about 60 ohm in each shifter (9 pF behind
10 ohm for the six) brought the same run to 2,677 points for 0.6 us against
23,303 before. ngspice's XSPICE default of trtol = 1 added the rest
(1,790 points with xtrtol = 7, the analog default, which signoff/ramsense.toml
now sets).

Floating nodes at the operating point. With the loop attached and off, no
continuous bench found its operating point (gmin and source stepping
failed). The aux pair gates are left open by a modulator that never
switches, and the null holds are left open by an SMP that never rises. The
aux block now holds its inputs at VCM while EN is low, the null port holds
its holds at its quiet level while EN is low (doc/null.rst, Section 6), and
benches/measure/nodeset.sp seeds the loop's nodes. The dc bench then
converged by Newton alone.

A spike when the null is cut. The clockstop bench puts a stage-1 offset of
about 6.6 mV on the amplifier, so the null holds a real value when the
clock stops, and the continuous offset it leaves is 7.44 mV. Cut at once,
a held null steps a current into the stage-1 outputs, and the Miller
integrator of stage 2 lets Vod overshoot before the closed loop catches up.
Three attempts are recorded, each a ``signoff sim signoff/ramsense.toml
clockstop --corner tt`` run (runs not kept).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest abs(Vod)
     - Where
   * - holds joined to the integrator while EN is low
     - 13.05 mV
     - 4.81 us, 10 ns after EN fell (the holds collapse within 15 ns)
   * - holds put at the quiet level while EN is low (kept), so a wound
       integrator is never sampled
     - 13.60 mV
     - at the falling EN edge
   * - as above, with the tails ramped off by 0.5 pF on each tail gate
     - 15.48 mV
     - 7.32 us, at the rising EN edge, where the tail gate capacitors
       take their charge from the NB and PB lines of the whole amplifier

The ramp was taken out. A null that decays with the holds, slowly against
the loop's 13 ns, and tails that turn off only once it has decayed, are the
next attempt. The row clockstop_chopped stays pending with the best figure,
13.05 mV. Two later changes for other rows raised the kept design's figure
(``signoff sim`` at tt, runs not kept): the VDD decoupling of the level
shifters to 14.53 mV, and the switches that tie the null port's pair
sources to QUIET while EN is low to 15.02 mV.

Virtual grounds joined through VCM1. In the first clockstop run the
watchdog dropped EN while the stopped logic held PHA high, so the modulator
joined IINP and IINN to the aux inputs, which EN low holds at VCM1. The
modulator now takes its phases through EN (Section 1).

One analysis a process. Icarus in d_cosim runs once a process, so an op or
an AC run ahead of the chopped transient leaves the transient without its
logic. A chopped bench checks its operating point from the first point of
its transient (benches/measure/op_start.sp), and a tone bench builds its
deck without the logic (logic_live = 0) for the operating-point check and
the tone calibration, and with it (alterparam and reset) for the transient.

A .param line inside a false .if. ngspice applies every .param line,
whichever way its .if goes. The chopped step time and tone start were first
set that way, and the continuous runs took them too. They are now set by
conditional expressions.

Timestep too small at the first EN edge. With reltol at 1e-3 the
full-scale tran run stopped there on the node between the bias-tee choke and
the pin inductance. A charge tolerance of 1e-16 let it through
(benches/measure/chop_run.sp). With the VDD decoupling the chopped tran and
input_tone runs at ff_cold stopped there again, at 300.6 ns, in the
clean-clone CI of commit ceba140. The node had no capacitance of its own,
between two inductors. Runs by hand of those sign-off decks (not kept)
went through with 1 pF (25,013 points for the tran run, 0.00028 %) or
10 pF (25,046 points) from the node to ground, or with a charge tolerance
of 1e-18 (38,966 points). The board now carries 1 pF of pad capacitance
there (benches/board.sp).

The model bench without the loop's cells. The model bench's command names
its cells, and without the five new ones its open-loop deck stopped on an
unknown subcircuit (clean-clone CI run of commit 31d7c56). With them, its DC
transfer found no operating point at abstol 1e-15, because the off loop's
nodes are held by leakage alone; at the default 1e-12 it converged and read
the same transimpedance error as the dc bench (0.0281 % at tt).

A chopped start-up run that does not finish. At ss_cold the chopped
start-up run passed sign-off's 30 minutes in that CI run and set its wall
time alone, and 20 minutes in a run of its own. From a dead supply at
−40 °C the default sparse solver spent about twelve times as long a
factorisation as at tt (section 7.1 of the design notes). The start-up
bench now factorises with KLU, and the run read 4.18 us in about 8.5
minutes. A start-up run has 20 minutes.

Supply ringing at the chopper's edges. The chopped start-up row missed at
tt because the output common mode dipped 25 mV once a chop period. The
cause was VDD, not the loop: every edge of the level shifters' output
buffers rang the 1 nH supply pin against the die capacitance, and VDD
swung from 3.085 to 3.401 V. Runs of the tran bench's sign-off deck at tt,
chop = 1, with an ideal capacitor and resistor added from VDD to VSS in the
null loop, gave these swings between 1.5 and 2.75 us at 50 uA (runs by
hand, not kept).

.. list-table::
   :header-rows: 1

   * - VDD decoupling
     - VDD (V)
     - Output common mode against 0.55·3.3 V (mV)
     - Vod peak to peak (mV)
   * - none
     - 3.085 to 3.401
     - −24.3 to +5.3
     - 4.6
   * - 10 pF behind 10 ohm
     - 3.250 to 3.332
     - −9.0 to −3.0
     - 0.9
   * - 20 pF behind 7 ohm
     - 3.274 to 3.317
     - −7.3 to −4.5
     - 0.5
   * - 40 pF behind 5 ohm
     - 3.264 to 3.329
     - −6.9 to −3.4
     - 0.4

Each level shifter now carries 3 pF of cap_cmim behind about 45 ohm of
rppd from VDD to VSS, about 18 pF behind 8 ohm for the six, which matches
sqrt(1 nH / 18 pF). With it, ``signoff sim signoff/ramsense.toml startup
--corner tt --at chop=1`` read 2.81 us (met, 8 minutes 50 s of CPU), and
with KLU (below) 4.18 us at ss_cold, 2.90 us at ss_hot and 2.43 us at
ff_cold, so the row is met at every corner.

The model bench's offset samples at ss_cold. The landing CI of commit
4705dbe ended in SIGNOFF FAIL on the model row alone. Run again with
``signoff sim signoff/ramsense.toml model --corner ss_cold``, the DC
transfer found no operating point at reltol 1e-7, and with 1e-5 it did,
but mismatch samples 3, 9 and 10 still found none from the bench's own
guesses, scaled from tt. Taking the null port out let them converge, and
tightening or loosening the solver's tolerances, more iterations, gmin and
source steps or a transient operating point did not. Two changes were
made. The null port ties its four pair sources to QUIET while EN is low, so
none is left to leakage (doc/null.rst, Section 6), and the model bench
seeds every sample from the nominal operating point of its corner, written
by the DC transfer run. The model row then read 0.42 % at ss_cold.

6. Release of the null
======================

The plan releases the null as a ramp when EN falls (architecture, Section
11.7): the holds decay to QUIET with a time constant of at least 300 ns,
the tails stay on until they have, and EN rises again only once the port
is off. A first cut of that design was drawn up as schematics and is not
in the landed cells, because its operating points failed. Each hold
decayed to QUIET through a 1.29 Mohm rhigh resistor switched at its QUIET
end (434 ns at tt, 356 ns at ff_cold), a release timer in the watchdog
(two rhigh units and 0.86 pF) turned the tails off after 1.97 us at tt,
and EN became a latch of ENIN, both phase timers and the port's off state.
The clockstop bench gained a parameter event for the 5 us stop, a CHOP
fall, a two-cycle CHOP low pulse and a stop of the watchdog's timeout plus
0.1 us, each judged as the largest excursion of Vod past its continuous
value.

The table below gives the four attempts at tt (``signoff sim -j 1
signoff/ramsense.toml clockstop --corner tt --at chop=1 --at event=N``,
per-finger extraction, the solver and tolerances before section 7 of the
design notes; runs not kept).

.. list-table::
   :header-rows: 1

   * - Attempt
     - 5 us stop
     - CHOP fall
     - CHOP pulse
     - timeout stop
   * - 1, first cut
     - —
     - 2.94 mV
     - —
     - —
   * - 2, timer charged from VSS
     - 1.01 mV (vod_max_mv 8.45 mV)
     - 0.17 mV
     - 0.87 mV
     - 1.06 mV
   * - 3, slow tail gates
     - —
     - —
     - no figure, the null still drifting
     - —
   * - 4, kept cut
     - 1.12 mV (vod_max_mv 8.56 mV)
     - 0.11 mV
     - 1.00 mV
     - 1.01 mV

The CHOP fall met its 1 mV, and the other three cases passed it within
100 ns after EN rose again, where VDD rang from 3.10 to 3.53 V at about
20 MHz through the board's 10 uH choke as the port and the aux turned on,
and Vod followed. Merged with the solver of the design notes (KLU), the
chopped operating points of the clockstop, nullstep and offset benches
failed at tt, and the continuous dc, ac, loops and tone benches gave no
operating point at ss_cold. The release and its four rows therefore stay
on the pending list, and the next attempt must seed the release timer and
the enable latch for the operating point and soften the restart's supply
step.
