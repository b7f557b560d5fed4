* ---------------------------------------------------------------------------
* chop_run.sp    Transient of a chopped bench from its operating point
* ---------------------------------------------------------------------------
* Runs inside .control. It expects run_stop. The transient fallback is off
* (see op_check.sp), and reltol is 1e-3, which gave the same figures as 1e-4
* in the recorded comparison of the design notes at about two thirds of the
* time points. KLU gives the same time points and figures as the default
* solver at about 0.8 times the CPU time. Under Gear at ngspice's default
* charge tolerance some runs stopped on a timestep too small at the board
* node at the first EN edge, and the trapezoidal rule ran them through with
* the same figures (design notes, section 7.1).

option klu reltol=1e-3 method=trap
optran 1 1 1 0 10u 0
tran 1n $&run_stop
let run_points = length(time)
echo "run_points = $&run_points"
