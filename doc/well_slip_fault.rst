=============================================
Stage-1 well slip as a planted fault
=============================================

1. Fault
========

The planted fault stage1_well_on_vdd ties the n-wells of the stage-1 core
PMOS (M4A, M4B) to VDD in place of their sources, in the layout script and
the schematic alike (tests/faults/stage1_well_on_vdd.patch, built by
``make layout``). With the patch applied, the drawn block still passes DRC,
and LVS matches the patched layout against the patched schematic. The
body effect then holds the stage-1 core at about 0.06 uA in place of
38.6 uA, so the amplifier keeps only the gain of stage 2.

2. Failure
==========

The first entry aims the slip at supply_current, a row that a dead core can
only lower. In the first sign-off fault run the idle bench stopped on the
core guard with an error message, which voids the run, and sign-off counts
a void run as no catch, so the entry stood on the pending list as a listed
miss. Since the changes of section 4 the idle run ends without an error and
withholds its figure on the dead core, and sign-off counts the row that
gets no value as failed, so the first entry is caught as well (CI run of
the drawn core). The slip never moves the supply current above its limit,
so that catch rests on the core guard alone.

3. Rows tried
=============

The slip was applied to a copy of the project with stage 1 drawn, the
layout rebuilt, and each short bench run once at tt with
``signoff sim signoff/ramsense.toml BENCH --corner tt``. The table below
gives what each run printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Figure with the slip
     - Verdict
   * - idle
     - supply_current
     - no value (core guard)
     - not measured
   * - dc
     - transimpedance
     - 1.13 %
     - missed (limit 1 %)
   * - loops
     - stability_differential
     - 78.0°, crossover 0.27 MHz
     - met
   * - startup
     - startup
     - 31 us (the run's length after 90 % supply)
     - missed (limit 10 us)
   * - ac
     - bandwidth
     - 0.354 MHz
     - missed (limit 5 MHz)

The loop margin improves, because the dead stage leaves a one-stage loop
with its crossover near 0.27 MHz. The dc error of 1.13 % lies close to its
limit, so a small change elsewhere could hide it. Start-up was chosen for
the second entry, stage1_well_on_vdd_startup, because a dead core can never
settle, so its figure stays at the run's length whatever else changes. The
CI run of the drawn core caught it at all four corners (31 us at each).

4. Fix
======

Before this work the startup bench printed no figure when the amplifier did
not settle, and the core guard's message began with "Error", which voids a
run. The bench now prints the time from 90 % supply to the end of the run
when the settled state is never reached and held, and the guard message no
longer voids the run. The settle_entry measure, which finds nothing on a
dead amplifier, is listed in the bench's may_fail. The test cases
startup_dead_core, startup_late and startup_wrong_target expect that run
length (11 us in their 20 us runs), and startup_missing_output still
expects no figure.
