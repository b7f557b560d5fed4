plateau measure, a plateau after the end of the run must give no figure
* expect: fail vod_err_pct
.include $ROOT/tests/cases/toy_tia.inc
.param gp=109.09 gn=36.364 knee=0
.control
alter IMIR pwl = [ 0 50u 10u 50u 10.01u -50u ]
tran 10n 20u
let t1  = 9.9u
let t2  = 25u
let ip1 = 50u
let ip2 = -50u
.include $ROOT/benches/measure/plateau.sp
.endc
.end
