plateau measure, the second plateau worse than the first
* Ip = +50 uA: d = 36.364 * 50u, error 0.20 %
* Ip = -50 uA: d = -109.09 * 50u, error 0.60 %
* expect: vod_err_pct 0.60 0.01
* expect: err_first_pct 0.20 0.01
* expect: err_second_pct 0.60 0.01
.include $ROOT/tests/cases/toy_tia.inc
.param gp=36.364 gn=109.09 knee=0
.control
alter IMIR pwl = [ 0 50u 10u 50u 10.01u -50u ]
tran 10n 20u
let t1  = 9.9u
let t2  = 19.9u
let ip1 = 50u
let ip2 = -50u
.include $ROOT/benches/measure/plateau.sp
.endc
.end
