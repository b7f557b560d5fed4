=======================================
Stage-2 output mirror common-mode error
=======================================

1. Failure
==========

In the first cut of stage 2 the NMOS output mirrors were plain 0.5 um
devices with a ratio of 3. Their diodes sit at one Vgs (about 0.8 V) while
the outputs sit at 0.55·VDD, so channel-length modulation made each NMOS
output sink about 15 uA more than its PMOS partner sourced (operating
point of that first cut at tt, a scratch run that was not kept). CMFB2 then had to
supply that difference on top of the 16.5 uA that each output sends into Rf and
the mirror model (1.815 V over 110 kohm, by hand), which used most of its pull-up range before any mismatch.

2. Cause
========

The PMOS and NMOS mirror outputs see different drain voltages from their
diodes. The short channel that keeps the mirror poles high makes that
difference a large current error.

3. Fix
======

The NMOS mirrors of stage 2 carry a low-voltage cascode (M13, M14) whose gate
line VNC is set by M15 and M16, so every NMOS mirror drain sits near 0.4 V and
both mirror halves match. Stage-2 Icm was also raised from 20 uA to 40 uA per
output with an 80 uA error-pair tail, so CMFB2 keeps range for mismatch
(design review record, case R8), and later to 80 uA (see the note on the
CMFB2 loop gain).
