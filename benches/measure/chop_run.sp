* ---------------------------------------------------------------------------
* chop_run.sp    Transient of a chopped bench from its operating point
* ---------------------------------------------------------------------------
* Runs inside .control. It expects run_stop. The transient fallback is off
* (see op_check.sp), and reltol is 1e-3, which gave the same figures as 1e-4
* in the recorded comparison of the design notes at about two thirds of the
* time points. KLU gives the same time points and figures as the default
* solver at about 0.8 times the CPU time. At the first EN edge some runs
* stopped on a timestep too small at the board node, under Gear and under
* the trapezoidal rule at ngspice's default charge tolerance and under Gear
* at 1e-15. The trapezoidal rule at 1e-16 ran every such case, with fewer
* time points than Gear at 1e-16.

option klu reltol=1e-3 method=trap chgtol=1e-16
optran 1 1 1 0 10u 0
tran 1n $&run_stop
let run_points = length(time)
echo "run_points = $&run_points"
