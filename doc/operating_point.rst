==========================================
Operating points reached through fallbacks
==========================================

1. Failure
==========

Sign-off noted that the supply_tone, input_tone and loops benches reached
their operating point only through ngspice's fallbacks at ff_cold and in
some mismatch samples. The benches of commit c8477be were rerun with the
ngspice log kept, and each case that fell back is listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Fallback taken
   * - input_tone, tt, sample 10
     - dynamic gmin, true gmin and source stepping all failed, and the
       transient operating point gave the start of the run
   * - supply_tone, ff_cold
     - dynamic gmin stepping
   * - loops, ff_cold
     - dynamic gmin stepping
   * - plain ``op`` on every deck above
     - gmin stepping on every run, source stepping on input_tone sample 10
   * - fault stage1_copies_threefold, loops, ff_cold (CI run of commit 2a0c365)
     - never left the transient operating point, and ran for more than
       15 CPU-minutes

A transient operating point is the state of a short power-up transient. It
can leave a node floating or a loop in any state, and on a circuit with an
unstable loop (the fault above) it never settles.

2. Cause
========

Every net of the deck starts Newton iteration at 0 V. Both stages are
cross-coupled class-AB cores inside three loops, and from 0 V the first
Newton steps drive the stage-2 core and its cascode lines far outside
their operating region, where the iteration wanders. gmin stepping rescues
most runs at about four times the cost of a direct solution, and a
mismatch sample that shifts stage 2 a little further defeats source
stepping too.

3. Fix
======

benches/measure/nodeset.sp seeds every internal net of the amplifier with
a guess read off the tt operating point, scaled with VDD where the net
follows it. The guesses only seed the first iterations, so the solution is
still the circuit's own, and Newton converges directly at every locked
corner and sample (about 1 s an operating point against about 4 s with gmin
stepping, tt).

benches/measure/op_check.sp switches the transient fallback off
(``optran 1 1 1 0 10u 0``), solves the operating point and checks it
before any analysis uses it. Both cores must be above half their design
current through the replicas, and the output common mode within 50 mV of
0.55·VDD. Otherwise the run ends with a plain message and gives no figure.
The dc, ac, psrr, noise, loops, supply_tone, input_tone and slew benches
start from it. The tran, idle, offset and startup benches start from a
supply ramp and read the cores in their own window. The test cases
op_check_*.sp in tests/cases hold known answers for the check, an output
common mode on each side of its window, a dead core and a missing replica.

The fault stage1_copies_threefold now reaches its operating point directly
at every corner and fails stability_differential on the loops bench
(−50° at ff_cold) in 19 CPU-seconds over the four corners.
