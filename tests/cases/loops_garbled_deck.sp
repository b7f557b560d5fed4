loops test: a deck that ngspice cannot read gives no margin
* ---------------------------------------------------------------------------
* loops_garbled_deck.sp    Break source line cut short
* ---------------------------------------------------------------------------
* expect: fail
*
* The good loop of loops_no_crossover.sp with its break voltage source
* missing a node and its value.

G1G   ag 0  yg 0 1m
R1G   ag 0  1meg
C1G   ag 0  1n
G2G   0  xg ag 0 1m
R2G   xg 0  20k
C2G   xg 0  3p
vbreak_xg yg
ibreak_xg 0  xg dc 0 ac 0
RLG   yg 0  20k

.control
set loop_fstart = 10
set loop_fstop  = 1g
set loop_figure = pm_good_deg
set loop_sides  = ( xg )
.include $ROOT/benches/measure/loops.sp
.endc
.end
