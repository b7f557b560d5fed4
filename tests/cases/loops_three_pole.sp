loops test: three-pole loops, one stable and one unstable
* ---------------------------------------------------------------------------
* loops_three_pole.sp    Three equal poles, margins of +45 and -31.6 deg
* ---------------------------------------------------------------------------
* expect: pm_stable_deg    45.00 0.1
* expect: pm_unstable_deg -31.59 0.1
*
* Three inverting VCCS stages of gain gm R, each with R = 10k and C = 10p.
* The last stage drives 20k in parallel with the 20k load on the far side
* of the break. All three poles sit at fp = 1 / (2 pi 10k 10p) = 1.5915 MHz:
*   T(s) = A0 / (1 + s/wp)^3,  A0 = (gm R)^3
*   |T| = 1 at f/fp = sqrt(A0^(2/3) - 1),  PM = 180 - 3 atan(f/fp)
* gm = 141.42 uS gives A0 = 2.8284, f = fp and PM = 45.00 deg.
* gm = 300 uS gives A0 = 27, f = 2.8284 fp = 4.5016 MHz and PM = -31.59 deg.
* The unstable loop has its phase past -180 deg at crossover, so a margin
* taken from the principal phase would read +328.4 deg.

* ---------------------------------------------------------------------------
* Stable loop
* ---------------------------------------------------------------------------

G1S  a1s 0 ys  0 141.421356u
R1S  a1s 0 10k
C1S  a1s 0 10p
G2S  a2s 0 a1s 0 141.421356u
R2S  a2s 0 10k
C2S  a2s 0 10p
G3S  xs  0 a2s 0 141.421356u
R3S  xs  0 20k
C3S  xs  0 10p
vbreak_xs  ys  xs  dc 0 ac 0
ibreak_xs  0   xs  dc 0 ac 0
RLS  ys  0 20k

* ---------------------------------------------------------------------------
* Unstable loop
* ---------------------------------------------------------------------------

G1U  a1u 0 yu  0 300u
R1U  a1u 0 10k
C1U  a1u 0 10p
G2U  a2u 0 a1u 0 300u
R2U  a2u 0 10k
C2U  a2u 0 10p
G3U  xu  0 a2u 0 300u
R3U  xu  0 20k
C3U  xu  0 10p
vbreak_xu  yu  xu  dc 0 ac 0
ibreak_xu  0   xu  dc 0 ac 0
RLU  yu  0 20k

.control
set loop_fstart = 1k
set loop_fstop  = 10g

set loop_figure = pm_stable_deg
set loop_sides  = ( xs )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_unstable_deg
set loop_sides  = ( xu )
.include $ROOT/benches/measure/loops.sp
.endc
.end
