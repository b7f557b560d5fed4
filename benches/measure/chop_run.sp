* ---------------------------------------------------------------------------
* chop_run.sp    Transient of a chopped bench from its operating point
* ---------------------------------------------------------------------------
* Runs inside .control. It expects run_stop. The transient fallback is off
* (see op_check.sp), and reltol is 1e-3, which gave the same figures as 1e-4
* in the recorded comparison of the design notes at about two thirds of the
* time points. With reltol alone at 1e-3, the full-scale tran run stopped on
* a timestep too small at the first EN edge, and a charge tolerance of
* 1e-16 lets it through.

option reltol=1e-3 chgtol=1e-16
optran 1 1 1 0 10u 0
tran 1n $&run_stop
let run_points = length(time)
echo "run_points = $&run_points"
