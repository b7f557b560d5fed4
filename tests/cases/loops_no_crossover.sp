loops test: loops without a crossover in the sweep give no margin
* ---------------------------------------------------------------------------
* loops_no_crossover.sp    Low gain, late crossover and wrong sign
* ---------------------------------------------------------------------------
* expect: pm_good_deg 73.93 0.1
* expect: fail pm_low_gain_deg pm_late_deg pm_wrong_sign_deg
*
* The good loop is the high-margin loop of loops_two_pole.sp (A0 = 10000,
* poles at 159.15 Hz and 5.3052 MHz, PM = 73.93 deg at 1.5293 MHz). It is
* measured first and last, so a failed measurement in between must not
* print its result again.
*   low gain    A0 = 0.5, below unity over the whole sweep
*   late        the good loop swept to 100 kHz only, still above unity
*   wrong sign  the good loop with its second stage reversed, so T = -A

* ---------------------------------------------------------------------------
* Good loop
* ---------------------------------------------------------------------------

G1G   ag 0  yg 0 1m
R1G   ag 0  1meg
C1G   ag 0  1n
G2G   0  xg ag 0 1m
R2G   xg 0  20k
C2G   xg 0  3p
vbreak_xg yg xg dc 0 ac 0
ibreak_xg 0  xg dc 0 ac 0
RLG   yg 0  20k

* ---------------------------------------------------------------------------
* Low-gain loop
* ---------------------------------------------------------------------------

G1L   al 0  yl 0 50u
R1L   al 0  1k
C1L   al 0  1n
G2L   0  xl al 0 1m
R2L   xl 0  20k
C2L   xl 0  3p
vbreak_xl yl xl dc 0 ac 0
ibreak_xl 0  xl dc 0 ac 0
RLL   yl 0  20k

* ---------------------------------------------------------------------------
* Positive-feedback loop
* ---------------------------------------------------------------------------

G1W   aw 0  yw 0 1m
R1W   aw 0  1meg
C1W   aw 0  1n
G2W   xw 0  aw 0 1m
R2W   xw 0  20k
C2W   xw 0  3p
vbreak_xw yw xw dc 0 ac 0
ibreak_xw 0  xw dc 0 ac 0
RLW   yw 0  20k

.control
set loop_fstart = 10
set loop_fstop  = 1g

set loop_figure = pm_good_deg
set loop_sides  = ( xg )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_low_gain_deg
set loop_sides  = ( xl )
.include $ROOT/benches/measure/loops.sp

set loop_fstop  = 100k
set loop_figure = pm_late_deg
set loop_sides  = ( xg )
.include $ROOT/benches/measure/loops.sp
set loop_fstop  = 1g

set loop_figure = pm_wrong_sign_deg
set loop_sides  = ( xw )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_good_deg
set loop_sides  = ( xg )
.include $ROOT/benches/measure/loops.sp
.endc
.end
