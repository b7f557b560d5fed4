loops test: fully differential two-pole loop, both paths broken
* ---------------------------------------------------------------------------
* loops_differential.sp    Differential toy loop, one and both breaks
* ---------------------------------------------------------------------------
* expect: pm_both_deg 62.08 0.1
* expect: fail pm_single_deg
*
* Two balanced VCCS stages, non-inverting from inp to outp, with each output
* fed back to the opposite input as in the amplifier. In differential mode
* each output node sees R2 || RL = 10k and C2, so the loop gain is that of a
* two-pole loop:
*   T(s) = A0 / ((1 + s/w1) (1 + s/w2))
*   A0   = gm1 R1 gm2 (R2 || RL) = 1m * 1meg * 1m * 10k = 10000
*   f1   = 1 / (2 pi 1meg 1n)    = 159.15 Hz
*   f2   = 1 / (2 pi 10k 6p)     = 2.6526 MHz
* Solving |T| = 1 gives fc = 1.4062 MHz and PM = 62.08 deg.
*
* A break on outp alone leaves the outn path closed and reads
* (T/2) / (1 + T/2), whose magnitude peaks at 0.9998 here, so that reading
* must give no margin at all.

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------

* first stage, gm1 = 1 mS differential
G1P  0    ap   inp  inn  0.5m
G1N  0    an   inn  inp  0.5m
R1P  ap   0    1meg
R1N  an   0    1meg
C1P  ap   0    1n
C1N  an   0    1n

* second stage, gm2 = 1 mS differential
G2P  0    outp ap   an   0.5m
G2N  0    outn an   ap   0.5m
R2P  outp 0    20k
R2N  outn 0    20k
C2P  outp 0    6p
C2N  outn 0    6p

* ---------------------------------------------------------------------------
* Crossed feedback, both paths broken
* ---------------------------------------------------------------------------

vbreak_outp  inn   outp  dc 0 ac 0
ibreak_outp  0     outp  dc 0 ac 0
vbreak_outn  inp   outn  dc 0 ac 0
ibreak_outn  0     outn  dc 0 ac 0
RLP          inn   0     20k
RLN          inp   0     20k

.control
set loop_fstart = 10
set loop_fstop  = 1g

set loop_figure = pm_both_deg
set loop_sides  = ( outp outn )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_single_deg
set loop_sides  = ( outp )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_both_deg
set loop_sides  = ( outp outn )
.include $ROOT/benches/measure/loops.sp
.endc
.end
