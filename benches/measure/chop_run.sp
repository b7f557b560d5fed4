* ---------------------------------------------------------------------------
* chop_run.sp    Transient of a chopped bench from its operating point
* ---------------------------------------------------------------------------
* Runs inside .control. It expects run_stop. The transient fallback is off
* (see op_check.sp), and reltol is 1e-3, which gave the same figures as 1e-4
* in the recorded comparison of the design notes at about two thirds of the
* time points. KLU gives the same time points and figures as the default
* solver at about 0.8 times the CPU time. With Gear at ngspice's default
* charge tolerance, runs stopped now and then on a timestep too small at the
* board node at the first EN edge, and 1e-15 did not cure it. The
* trapezoidal rule ran every such case at the default tolerance with the
* same figures, where 1e-16 under Gear costs about 1.5 times the points.

option klu reltol=1e-3 method=trap
optran 1 1 1 0 10u 0
tran 1n $&run_stop
let run_points = length(time)
echo "run_points = $&run_points"
