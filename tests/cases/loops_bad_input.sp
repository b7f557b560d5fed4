loops test: missing or garbled inputs give no margin
* ---------------------------------------------------------------------------
* loops_bad_input.sp    Unset, misnamed and incomplete loop inputs
* ---------------------------------------------------------------------------
* expect: pm_good_deg 73.93 0.1
* expect: fail pm_unset_deg pm_misnamed_deg pm_three_deg pm_half_deg pm_sweep_deg
*
* The good loop is the high-margin loop of loops_two_pole.sp (PM = 73.93
* deg) and is measured first and last.
*   unset       loop_sides not set again after the good loop
*   misnamed    a drive node with no break sources
*   three       three sides
*   half        a break with its voltage source but no current source
*   sweep       a start frequency that is not a number, so the runs fail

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
* Loop with half a break
* ---------------------------------------------------------------------------

G1H   ah 0  yh 0 1m
R1H   ah 0  1meg
C1H   ah 0  1n
G2H   0  xh ah 0 1m
R2H   xh 0  20k
C2H   xh 0  3p
vbreak_xh yh xh dc 0 ac 0
RLH   yh 0  20k

.control
set loop_fstart = 10
set loop_fstop  = 1g

set loop_figure = pm_good_deg
set loop_sides  = ( xg )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_unset_deg
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_misnamed_deg
set loop_sides  = ( xq )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_three_deg
set loop_sides  = ( xg xh xg )
.include $ROOT/benches/measure/loops.sp

set loop_figure = pm_half_deg
set loop_sides  = ( xh )
.include $ROOT/benches/measure/loops.sp

set loop_fstart = low
set loop_figure = pm_sweep_deg
set loop_sides  = ( xg )
.include $ROOT/benches/measure/loops.sp
set loop_fstart = 10

set loop_figure = pm_good_deg
set loop_sides  = ( xg )
.include $ROOT/benches/measure/loops.sp
.endc
.end
