======================================
CMFB2 loop gain and output common mode
======================================

1. Failure
==========

With Icm = 40 uA and an 80 uA error-pair tail in CMFB2, the offset bench at tt
over 30 mismatch samples gave an output common-mode error from -49.4 mV to
+28.4 mV against 0.55·VDD. The bench fails a sample beyond 50 mV, so two
samples sat within 1 mV of failing.

2. Cause
========

The common-mode loop of stage 2 had little gain, about 23 dB at 1 kHz in the
loops bench at tt before the fix,
because each output is loaded by Rf and the mirror model (110 kohm) and by
the output devices. The loop transconductance is set by the steered
pull-down current at balance, P·(gm/I)/2, and not by the copy ratio. Mismatch
of the 180 uA stage-2 output mirrors leaves a few uA of common-mode current
per output, and the loop turned each uA into about 4 mV (the slope of
common-mode error against pull-down current over the same 30 samples).

3. Fix
======

Icm of stage 2 was doubled to 80 uA per output, the CMFB2 tail to 160 uA,
and the pull-downs copy 0.85 of the error-pair current, which centres the
error pair at tt. The return ratio at 1 kHz rose to 30.5 dB (loops bench log
at tt), and the same 30 samples of the offset bench gave -30.4 mV to
+14.6 mV (sigma 10.7 mV). The supply current at tt rose by about 160 uA to
1.23 mA (idle bench). The CMFB2 phase margin at tt fell from 90 to 76
degrees (loops bench).
