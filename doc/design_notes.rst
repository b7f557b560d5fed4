=======================
ramsense design notes
=======================

1. Core current over corners
============================

The class-AB core current depends on the translinear loop of followers and
core, in which the NMOS core sits about 0.12 V above its follower in
threshold. The startup bench prints every core branch current after settling
at every corner, and the table below lists branch A of each stage from
``signoff run signoff/ramsense.toml`` (startup bench logs). The ratio to tt
must stay within 0.65 to 1.35.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1 (uA)
     - Ratio
     - Stage 2 (uA)
     - Ratio
   * - tt
     - 38.6
     - 1.00
     - 54.6
     - 1.00
   * - ss_hot
     - 31.4
     - 0.81
     - 45.7
     - 0.84
   * - ss_cold
     - 28.5
     - 0.74
     - 39.3
     - 0.72
   * - ff_cold
     - 51.6
     - 1.34
     - 70.1
     - 1.28

The tt values sit 3 % and 9 % under the design values of 40 and 60 uA,
because the bench current reaches the IBIAS diode through 1 Mohm to ground
and the strap. Stage 1 at ff_cold is at the edge of the 1.35 bound. The
replica half-stage that would servo the follower bias is not built.

2. Loop margins over corners
============================

The loops bench measures each loop by Tian's double injection. The table
below gives the margins and unity crossings of the same run (loops bench
logs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential
     - Crossover (MHz)
     - CMFB1
     - CMFB2
   * - tt
     - 71.2°
     - 26.4
     - 98.0°
     - 76.3°
   * - ss_hot
     - 68.0°
     - 17.3
     - 97.9°
     - 78.6°
   * - ss_cold
     - 74.3°
     - 23.5
     - 100.9°
     - 78.9°
   * - ff_cold
     - 73.5°
     - 40.5
     - 96.5°
     - 73.2°

The plan's term-by-term budget predicted 63° at a 24 MHz crossover at tt.
The measured crossover is 26.4 MHz and the margin is 8° better. The budget
has not been redone term by term for ss_cold and ff_cold, so the
differences per term at those corners are not known. The measured margins
at every corner are above the 60° target.

The low-frequency return ratio of the differential loop is 80 to 86 dB over
the corners, and those of the two common-mode loops are 25 to 32 dB. The
offset bench bounds the output common mode under mismatch.
