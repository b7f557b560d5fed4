loops test: two-pole loops of two margins, measured in both orders
* ---------------------------------------------------------------------------
* loops_two_pole.sp    Two known two-pole loops in one deck
* ---------------------------------------------------------------------------
* expect: pm_low_deg  38.68 0.1
* expect: pm_high_deg 73.93 0.1
* expect: fc_low_mhz  0.9944 0.002
* expect: fc_high_mhz 1.5293 0.003
*
* Each loop is two VCCS stages with an RC load each. The break sits between
* the second stage's R2 || C2 and the load RL, which is the first stage's
* input node, so the loop gain counts RL in parallel with R2:
*   T(s) = A0 / ((1 + s/w1) (1 + s/w2))
*   A0   = gm1 R1 gm2 (R2 || RL) = 1m * 1meg * 1m * 10k = 10000
*   f1   = 1 / (2 pi R1 C1)      = 159.15 Hz
*   f2   = 1 / (2 pi 10k C2)     = 795.77 kHz (C2 = 20 pF), 5.3052 MHz (3 pF)
* Solving |T| = 1 gives fc = 994.4 kHz and PM = 38.68 deg for the low loop,
* and fc = 1.5293 MHz and PM = 73.93 deg for the high loop. The voltage
* injection alone would read 84.8 deg on the high loop.
*
* The low loop is measured first and last, so a stale result from the
* other loop shows as a wrong value.

* ---------------------------------------------------------------------------
* Low-margin loop
* ---------------------------------------------------------------------------

G1L   al 0  yl 0 1m
R1L   al 0  1meg
C1L   al 0  1n
G2L   0  xl al 0 1m
R2L   xl 0  20k
C2L   xl 0  20p
vbreak_xl yl xl dc 0 ac 0
ibreak_xl 0  xl dc 0 ac 0
RLL   yl 0  20k

* ---------------------------------------------------------------------------
* High-margin loop
* ---------------------------------------------------------------------------

G1H   ah 0  yh 0 1m
R1H   ah 0  1meg
C1H   ah 0  1n
G2H   0  xh ah 0 1m
R2H   xh 0  20k
C2H   xh 0  3p
vbreak_xh yh xh dc 0 ac 0
ibreak_xh 0  xh dc 0 ac 0
RLH   yh 0  20k

.control
set loop_fstart = 10
set loop_fstop  = 1g

set loop_figure = pm_low_deg
set loop_fc_figure = fc_low_mhz
set loop_sides  = ( xl )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_high_deg
set loop_fc_figure = fc_high_mhz
set loop_sides  = ( xh )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_low_deg
set loop_fc_figure = fc_low_mhz
set loop_sides  = ( xl )
.include $ROOT/benches/measure/loops.sp
.endc
.end
